import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

from hazel import trim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "trim"
INDEX = json.loads((CASES / "cases.json").read_text())

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)
chain_output = make_cases.chain_output


def best_code(vout):
    return min(range(trim.CODE_MAX + 1), key=lambda code: abs(vout(code) - trim.TARGET_MV))


def run_procedure(readings, record):
    return trim.main(["procedure", "--readings", str(readings), "--record", str(record)])


# Search

def test_unit_cell_from_the_kit_formula():
    # 2.00 x 2.45^2, 2.23 x 2.545^2 and 1.78 x 2.355^2 fF
    assert make_cases.unit_cell("nom") == pytest.approx(12.005e-15, rel=1e-4)
    assert make_cases.unit_cell("high") == pytest.approx(14.4437e-15, rel=1e-4)
    assert make_cases.unit_cell("low") == pytest.approx(9.8720e-15, rel=1e-4)


@pytest.mark.parametrize("corner", ["nom", "high", "low"])
@pytest.mark.parametrize("sens", [1.66, 2.08, 2.50])
def test_search_finds_the_best_code(sens, corner):
    vout = chain_output(sens, corner)
    code, value, readings = trim.search(vout)
    assert code == best_code(vout)
    assert abs(value / trim.TARGET_MV - 1) < 0.01
    assert len(readings) <= 5


def test_nominal_sensor_at_nominal_cell_needs_about_code_53():
    code, _, _ = trim.search(chain_output(2.08, "nom"))
    assert 50 <= code <= 56


@pytest.mark.parametrize("extra", [-40e-15, 60e-15])
def test_two_point_solve_absorbs_a_fixed_capacitance(extra):
    vout = chain_output(2.5, "low", extra=extra)
    code, _, readings = trim.search(vout)
    assert code == best_code(vout)
    assert len(readings) <= 5


def test_extreme_sensors_reach_the_codes_in_the_plan():
    low, _, _ = trim.search(chain_output(1.66, "high", bias=4.9))
    high, _, _ = trim.search(chain_output(2.50, "low", bias=5.1))
    assert low < 10
    assert high > 115


@pytest.mark.parametrize("table, expected", [
    # stepping up: 53 -> 57 -> 59 -> 60; the later code is better, then the earlier
    ({53: 20.56, 57: 20.2, 59: 20.05, 60: 19.98}, 60),
    ({53: 20.56, 57: 20.2, 59: 20.05, 60: 19.90}, 59),
    # stepping down: 53 -> 49 -> 48 -> back to 49, which is better; then 48 is
    ({53: 19.44, 49: 19.90, 48: 20.30}, 49),
    ({53: 19.44, 49: 19.85, 48: 20.05}, 48),
])
def test_better_of_the_last_two_in_both_directions(table, expected):
    code, value, readings = trim.search(lambda c: table[c])
    assert code == expected
    assert value == table[expected]
    assert set(readings) == set(table)


def test_output_that_rises_with_code_fails():
    with pytest.raises(ValueError):
        trim.two_point_code(53, 20.0, 60, 21.0)


@pytest.mark.parametrize("reading", [0.0, -20.0, float("nan")])
def test_non_positive_or_garbled_reading_fails(reading):
    with pytest.raises(ValueError):
        trim.search(lambda code: reading)


def test_first_guess_scales_with_the_nominal_ratio():
    assert trim.first_guess(20.0) == 53
    assert trim.first_guess(22.0) == round(143 * 1.1 - 90)
    assert trim.first_guess(1000.0) == trim.CODE_MAX


def test_two_point_prediction_is_linear_in_the_inverse():
    # 1/vout goes 0.04, 0.05, so 0.06 at code 30; a line in vout would give 15 mV
    assert trim.two_point_output(10, 25.0, 20, 20.0, 30) == pytest.approx(50 / 3, rel=1e-12)
    assert trim.two_point_output(20, 20.0, 10, 25.0, 30) == pytest.approx(50 / 3, rel=1e-12)


# Sensitivity

class TableTester(trim.Tester):
    source = "table"

    def __init__(self, table):
        self.table = table

    def rates_dps(self, code):
        return sorted(self.table[code])

    def output_mv(self, code, rate_dps):
        return self.table[code][rate_dps]


def test_sensitivity_removes_the_offset_and_fits_every_rate():
    # offset 0.5 mV; least squares through (50, 9.9), (100, 20.1), (200, 39.9)
    tester = TableTester({40: {0: 0.5, 50: 10.4, 100: 20.6, 200: 40.4}})
    value, readings = trim.sensitivity(tester, 40)
    assert value == pytest.approx(100 * 10485 / 52500, rel=1e-12)
    assert len(readings) == 4


def test_sensitivity_of_a_negative_rate_keeps_its_sign():
    tester = TableTester({40: {-100: -19.5, 0: 0.5}})
    value, _ = trim.sensitivity(tester, 40)
    assert value == pytest.approx(20.0, rel=1e-12)


def test_record_compares_the_chosen_code_with_the_first_line():
    # steps past the line's two codes, 53 and 57, to 60
    table = {53: 20.56, 57: 20.2, 59: 20.05, 60: 19.98}
    record = trim.procedure(TableTester({code: {100.0: value} for code, value in table.items()}))
    slope = (1 / 20.2 - 1 / 20.56) / 4
    assert record["code"] == 60
    assert record["line_codes"] == [53, 57]
    assert record["predicted_mv"] == pytest.approx(1 / (1 / 20.56 + 7 * slope), abs=1e-6)
    assert record["predicted_error_pct"] == pytest.approx(-0.30917, abs=1e-5)
    assert record["measured_error_pct"] == pytest.approx(-0.1, abs=1e-6)
    assert record["verdict"] == "pass"


# Synthetic tester readings

SYNTHETIC = [pytest.param(case, id=case["file"]) for case in INDEX["cases"]]


def noise_free_error(case, code):
    value, _ = trim.sensitivity(trim.ReadingsFile(CASES / case["clean"]), code)
    return trim.error_pct(value)


@pytest.mark.parametrize("case", SYNTHETIC)
def test_procedure_on_synthetic_readings(case, tmp_path):
    record_path = tmp_path / "record.json"
    status = run_procedure(CASES / case["file"], record_path)
    record = json.loads(record_path.read_text())
    assert record["source"] == str(CASES / case["file"])

    if case["noise_mv"] == 0:
        assert record["code"] == case["best_code"]
        assert record["predicted_error_pct"] == pytest.approx(case["best_error_pct"], abs=1e-3)
        assert record["measured_error_pct"] == pytest.approx(case["best_error_pct"], abs=1e-3)
    else:
        assert abs(record["code"] - case["best_code"]) <= 1
        assert abs(noise_free_error(case, record["code"])) <= trim.LIMIT_PCT

    within = abs(record["measured_error_pct"]) <= trim.LIMIT_PCT
    assert record["verdict"] == ("pass" if within else "fail")
    assert status == (trim.EXIT_PASS if within else trim.EXIT_FAIL)


def test_record_lists_every_reading_used(tmp_path):
    record_path = tmp_path / "record.json"
    assert run_procedure(CASES / "nom_208_clean.csv", record_path) == trim.EXIT_PASS
    record = json.loads(record_path.read_text())
    codes = [entry["code"] for entry in record["sensitivities"]]
    assert codes[0] == trim.NOMINAL_CODE
    assert record["line_codes"] == codes[:2]
    assert record["code"] in codes
    assert sorted((row["code"], row["rate_dps"]) for row in record["readings"]) == \
        sorted((code, rate) for code in codes for rate in (0.0, 100.0))
    assert record["readings"][0]["output_mv"] == pytest.approx(make_cases.OFFSET_MV, abs=1e-6)


def test_unreachable_sensor_writes_a_fail_record(tmp_path):
    record_path = tmp_path / "record.json"
    result = subprocess.run([sys.executable, "-m", "hazel.trim", "procedure",
                             "--readings", str(CASES / "low_290_clean.csv"), "--record", str(record_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == trim.EXIT_FAIL
    assert "verdict = fail" in result.stdout
    record = json.loads(record_path.read_text())
    assert record["verdict"] == "fail"
    assert record["code"] == trim.CODE_MAX
    assert record["measured_error_pct"] > trim.LIMIT_PCT


def test_identical_duplicate_rows_pass(tmp_path):
    record_path = tmp_path / "record.json"
    assert run_procedure(CASES / "duplicate_same.csv", record_path) == trim.EXIT_PASS
    assert json.loads(record_path.read_text())["code"] == 53


def test_committed_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), "--out", str(tmp_path)],
                   check=True, timeout=60)
    # The noisy files are left out, because numpy does not promise the same normal
    # draws from a seeded Generator across releases.
    names = sorted(path.name for path in tmp_path.iterdir() if "noisy" not in path.name)
    assert names == sorted(path.name for path in CASES.iterdir()
                           if path.suffix in (".csv", ".json") and "noisy" not in path.name)
    for name in names:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# Garbled readings

GARBLED = [
    ("empty.csv", "empty, no header row"),
    ("header_only.csv", "no readings after the header"),
    ("missing_column.csv", "missing column rate_dps"),
    ("text_in_number.csv", "'19.93 mV' is not a number"),
    ("nan.csv", "'nan', not a finite number"),
    ("inf.csv", "'inf', not a finite number"),
    ("volts.csv", "look like V instead of mV"),
    ("polarity.csv", "wrong output polarity"),
    ("rising.csv", "does not fall as the code rises"),
    ("code_range.csv", "code 128 is outside 0..127"),
    ("code_fraction.csv", "code 64.5 is not an integer"),
    ("duplicate.csv", "read twice with different outputs"),
    ("no_rate.csv", "no reading at a nonzero rate at code 53"),
    ("missing_code.csv", "no reading at code 82"),
    ("does_not_exist.csv", "cannot read"),
]


@pytest.mark.parametrize("name, message", GARBLED)
def test_garbled_readings_fail_without_a_record(name, message, tmp_path, capsys):
    record_path = tmp_path / "record.json"
    record_path.write_text("{}\n")
    assert run_procedure(CASES / name, record_path) == trim.EXIT_NO_RECORD
    error = capsys.readouterr().err
    assert message in error
    assert error.count("\n") == 1
    assert not record_path.exists()
    assert list(tmp_path.iterdir()) == []


def test_every_garbled_file_is_tested():
    tested = {name for name, _ in GARBLED}
    assert set(INDEX["garbled"]) - {"duplicate_same.csv"} <= tested


def test_record_never_overwrites_the_readings(tmp_path, capsys):
    readings = tmp_path / "readings.csv"
    readings.write_text((CASES / "nom_208_clean.csv").read_text())
    assert run_procedure(readings, readings) == trim.EXIT_NO_RECORD
    assert readings.read_text() == (CASES / "nom_208_clean.csv").read_text()


# Benches, with a stand-in for the chain

class FakeChain(trim.Tester):
    source = "ngspice"

    def __init__(self, folder, root, header, netlist, sens, tag, extra=""):
        self.vout = chain_output(sens, "nom", extra=make_cases.EXTRA_F)
        self.scale = 1.02 if tag == "held" else 1.0

    def rates_dps(self, code):
        return [trim.RATE_DPS]

    def output_mv(self, code, rate_dps):
        return self.vout(code) * self.scale


@pytest.mark.parametrize("bench, record_name, figure, value", [
    ("trim", "trim_record.json", "sens_err_pct", -0.1911),
    ("drift", "drift_record.json", "sens_drift_pct", 2.0),
])
def test_benches_print_their_figures_and_write_the_record(bench, record_name, figure, value,
                                                          tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim, "ChainRunner", FakeChain)
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(key, str(tmp_path))
    assert trim.main([bench]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["code"] == "53"
    assert float(printed[figure]) == pytest.approx(value, abs=1e-4)
    record = json.loads((tmp_path / record_name).read_text())
    assert record["source"] == "ngspice"
    assert record["code"] == 53


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main(["trim"]) == trim.EXIT_NO_RECORD
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
