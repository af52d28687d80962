import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import sweeps  # noqa: E402


def test_conditions_of_a_statistic():
    assert sweeps.conditions("ff_hot, sigma of 30 samples") == ("ff_hot", {"statistic": "sigma", "samples": "30"})
    with pytest.raises(sweeps.RunError):
        sweeps.conditions("ff_hot, sigma of thirty samples")


def test_conditions_of_a_run():
    assert sweeps.conditions("tt code=0 rate=100 sample 2") == ("tt", {"code": "0", "rate": "100",
                                                                      "sample": "2"})
    assert sweeps.conditions("ff_hot") == ("ff_hot", {})


@pytest.mark.parametrize("where", ["", "tt code", "tt sample"])
def test_garbled_condition_fails(where):
    with pytest.raises(sweeps.RunError):
        sweeps.conditions(where)


def run_folder(tmp_path, values, verdict="SIGNOFF FAIL"):
    spec = tmp_path / "spec"
    spec.mkdir()
    lines = ["row,where,value,unit,netlist"]
    lines += [f"trim_mc,tt temp=27 vdd=1.8 sample {sample},{value},%,extracted"
              for sample, value in values]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (tmp_path / "report.json").write_text(json.dumps({"verdict": verdict}))
    for sample, _ in values:
        folder = spec / "trim" / f"tt_temp_27_vdd_1.8_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "trim_record.json").write_text(json.dumps({"code": 40 + sample}))
    return tmp_path


def test_mc_record_counts_a_failure_in_either_direction(tmp_path, monkeypatch):
    run = run_folder(tmp_path, [(1, 0.2), (2, -1.3), (3, 0.4), (4, 1.2)])
    (tmp_path / "mc.commit").write_text("abc1234\n")
    monkeypatch.setattr(sweeps, "stamp", lambda name: tmp_path / f"{name}.commit")
    target = tmp_path / "mc.md"
    sweeps.mc_record(run, target)
    text = target.read_text()
    assert "| outside plus or minus 1 % | 2 |" in text
    assert "| least and greatest | -1.300 and +1.200 % |" in text
    assert "| 2 | 42 | -1.3 |" in text
    assert "SIGNOFF FAIL" in text
    assert "at commit abc1234." in text


def test_mc_record_without_its_stamp_fails(tmp_path, monkeypatch):
    run = run_folder(tmp_path, [(1, 0.2)])
    monkeypatch.setattr(sweeps, "stamp", lambda name: tmp_path / f"{name}.commit")
    with pytest.raises(sweeps.RunError):
        sweeps.mc_record(run, tmp_path / "mc.md")


def test_mc_record_without_values_fails(tmp_path):
    with pytest.raises(sweeps.RunError):
        sweeps.mc_record(tmp_path, tmp_path / "mc.md")


def test_corner_table_spans_each_corner(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "b.g"\nmin = 50\nunit = "dB"\nabout = "gain"\n')
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "gain,tt sample 1,52.5,dB,schematic\n"
                                     "gain,tt sample 2,51.0,dB,schematic\n"
                                     "gain,ff_hot,49.0,dB,schematic\n")
    config.write_text(config.read_text() + '[[spec]]\nname = "gain_stretch"\nfigure = "b.g"\nmin = 52\n'
                      'stretch = true\n')
    with open(spec / "values.csv", "a") as values:
        values.write("gain_stretch,tt sample 1,52.5,dB,schematic\ngain_stretch,tt sample 2,51.0,dB,schematic\n"
                     "gain_stretch,ff_hot,49.0,dB,schematic\n")
    table = sweeps.corner_table(tmp_path, config).splitlines()
    assert table[2] == "| gain | at least 50 | dB | 51 to 52.5 |  | 49 | extracted |"
    assert len(table) == 3


def test_corner_table_with_an_unknown_row_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text("")
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,1,dB,schematic\n")
    with pytest.raises(sweeps.RunError):
        sweeps.corner_table(tmp_path, config)


def overload_folders(tmp_path, skip=None):
    time = np.arange(0.0, 4.5e-3, 1e-6)
    shock = np.clip((time - 1.5e-3) / 20e-6, 0.0, 1.0) * 5.0
    vout = 0.02 - np.where(time > 1.5e-3, 0.02 * np.exp(-np.clip(time - 1.5e-3, 0, None) / 3e-4), 0.0)
    for bench in ("overload", "overload_open"):
        for charge in ("0.5", "5"):
            if (bench, charge) == skip:
                continue
            folder = tmp_path / "spec" / bench / f"tt_charge_pc_{charge}"
            folder.mkdir(parents=True)
            np.savetxt(folder / "overload.dat", np.column_stack([time, vout, time, shock]))


def test_overload_plot_is_written(tmp_path):
    overload_folders(tmp_path)
    sweeps.overload_plot(tmp_path, tmp_path / "overload.png")
    assert (tmp_path / "overload.png").read_bytes()[:4] == b"\x89PNG"


def test_overload_plot_without_a_run_fails(tmp_path):
    overload_folders(tmp_path, skip=("overload_open", "5"))
    with pytest.raises(sweeps.RunError):
        sweeps.overload_plot(tmp_path, tmp_path / "overload.png")
