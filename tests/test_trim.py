import csv
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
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


def test_nominal_sensor_on_the_ideal_chain_needs_about_the_nominal_code():
    code, _, _ = trim.search(chain_output(2.08, "nom", bias=5.0))
    assert 60 <= code <= 66


@pytest.mark.parametrize("extra", [-40e-15, 60e-15])
def test_two_point_solve_absorbs_a_fixed_capacitance(extra):
    vout = chain_output(2.5, "low", extra=extra)
    code, _, readings = trim.search(vout)
    assert code == best_code(vout)
    assert len(readings) <= 5


def test_extreme_sensors_reach_the_codes_in_the_plan():
    low, _, _ = trim.search(chain_output(1.66, "high", bias=make_cases.BIAS_V * 0.98))
    high, _, _ = trim.search(chain_output(2.50, "low", bias=make_cases.BIAS_V * 1.02))
    assert low < 12
    assert high > 115


@pytest.mark.parametrize("table, expected", [
    # guess 67 and steps up to a sign change at 70, where the later code is better, then the earlier
    ({63: 20.56, 67: 20.2, 68: 20.12, 69: 20.08, 70: 19.98}, 70),
    ({63: 20.56, 67: 20.2, 68: 20.12, 69: 20.08, 70: 19.90}, 69),
    # guess 59 and a step down to 58, where 59 is better, then 58
    ({63: 19.44, 59: 19.85, 58: 20.30}, 59),
    ({63: 19.44, 59: 19.85, 58: 20.05}, 58),
])
def test_better_of_the_last_two_in_both_directions(table, expected):
    code, value, readings = trim.search(lambda c: table[c])
    assert code == expected
    assert value == table[expected]
    assert set(readings) == set(table)


@pytest.mark.parametrize("table, expected", [
    # 59 is 0.05 mV low, inside its half step of 0.0714 mV
    ({63: 19.44, 59: 19.95}, 59),
    # 68 is 0.06 mV high, inside 0.0671 mV, so the search stops before the sign changes
    ({63: 20.56, 67: 20.2, 68: 20.06}, 68),
])
def test_search_stops_within_half_a_code_step(table, expected):
    code, _, readings = trim.search(lambda c: table[c])
    assert code == expected
    assert set(readings) == set(table)


def test_half_step_follows_the_code():
    assert trim.half_step_mv(63) == pytest.approx(10 / 144, rel=1e-12)
    assert trim.half_step_mv(0) == pytest.approx(10 / 81, rel=1e-12)
    assert trim.half_step_mv(63, 40.0) == pytest.approx(20 / 144, rel=1e-12)


def test_guess_near_the_nominal_code_skips_the_line():
    # a line through a second point 4 codes away would be mostly noise, so 67 is read, then 68
    table = {63: 20.56, 67: 20.2, 68: 20.12, 69: 20.08, 70: 19.98}
    _, _, readings = trim.search(lambda c: table[c])
    assert list(readings)[:3] == [63, 67, 68]


def test_line_from_a_distant_guess_sets_the_code():
    # guess 42 from 17.0 mV at 63, and the line through 63 and 42 reaches 20 mV at 39.25
    table = {63: 17.0, 42: 19.6, 39: 20.3, 40: 20.1, 41: 19.95}
    code, _, readings = trim.search(lambda c: table[c])
    assert list(readings) == [63, 42, 39, 40, 41]
    assert code == 41


def test_output_that_rises_with_code_fails():
    with pytest.raises(ValueError):
        trim.two_point_code(63, 20.0, 70, 21.0)


@pytest.mark.parametrize("reading", [0.0, -20.0, float("nan")])
def test_non_positive_or_garbled_reading_fails(reading):
    with pytest.raises(ValueError):
        trim.search(lambda code: reading)


def test_first_guess_scales_with_the_nominal_ratio():
    assert trim.first_guess(20.0) == 63
    assert trim.first_guess(22.0) == round(143 * 1.1 - 80)
    assert trim.first_guess(1000.0) == trim.CODE_MAX


def test_two_point_prediction_is_linear_in_the_inverse():
    # 1/vout goes 0.04, 0.05, so 0.06 at code 30; a line in vout would give 15 mV
    assert trim.two_point_output(10, 25.0, 20, 20.0, 30) == pytest.approx(50 / 3, rel=1e-12)
    assert trim.two_point_output(20, 20.0, 10, 25.0, 30) == pytest.approx(50 / 3, rel=1e-12)


# Sensitivity

class TableTester(trim.Tester):
    """Readings from {code: {rate: output}} or {code: [(rate, output), ...]}."""

    source = "table"

    def __init__(self, table):
        self.table = table

    def readings(self, code):
        rows = self.table[code]
        return list(rows.items()) if isinstance(rows, dict) else list(rows)


def with_offset(table, offset=0.0):
    return {code: {0.0: offset, 100.0: value + offset} for code, value in table.items()}


def test_sensitivity_removes_the_offset_and_fits_every_rate():
    # least squares with an offset through (0, 0.5), (50, 10.4), (100, 20.6) and (200, 40.4)
    tester = TableTester({40: {0: 0.5, 50: 10.4, 100: 20.6, 200: 40.4}})
    value, readings = trim.sensitivity(tester, 40)
    assert value == pytest.approx(100 * 4368.75 / 21875, rel=1e-12)
    assert len(readings) == 4


def test_sensitivity_of_a_negative_rate_keeps_its_sign():
    tester = TableTester({40: {-100: -19.5, 0: 0.5}})
    value, _ = trim.sensitivity(tester, 40)
    assert value == pytest.approx(20.0, rel=1e-12)


def test_sensitivity_without_a_zero_rate_takes_the_offset_from_two_rates():
    tester = TableTester({40: {-100: -17.0, 100: 23.0}})
    value, _ = trim.sensitivity(tester, 40)
    assert value == pytest.approx(20.0, rel=1e-12)


def test_repeated_readings_are_averaged():
    tester = TableTester({40: [(0, 0.5), (0, 0.7), (100, 20.6), (100, 20.8), (100, 21.0)]})
    value, readings = trim.sensitivity(tester, 40)
    # offset 0.6 mV from two readings, 20.8 mV from three
    assert value == pytest.approx(20.2, rel=1e-12)
    assert len(readings) == 5


@pytest.mark.parametrize("rows, message", [
    ({100: 20.0}, "code 40 is read at 100 deg/s only, so its offset is unknown"),
    ({0: 0.1}, "no reading at a nonzero rate at code 40"),
])
def test_sensitivity_needs_the_offset_of_its_own_code(rows, message):
    with pytest.raises(trim.TrimInputError, match=message):
        trim.sensitivity(TableTester({40: rows}), 40)


def test_every_code_needs_the_rates_of_code_63():
    table = with_offset({63: 17.0, 42: 19.6})
    table[42] = {-100.0: -19.6, 100.0: 19.6}
    with pytest.raises(trim.TrimInputError, match="code 42 is read at -100 and 100 deg/s and code 63 "
                                                   "at 0 and 100 deg/s"):
        trim.procedure(TableTester(table))


@pytest.mark.parametrize("rise, refused", [(0.06, False), (0.08, True)])
def test_falling_check_allows_half_a_code_step(rise, refused):
    # half a step above 20 mV at code 63 is 0.0694 mV
    sensitivities = {63: 20.0, 64: 20.0 + rise}
    if refused:
        with pytest.raises(trim.TrimInputError, match="does not fall as the code rises"):
            trim.check_falling(sensitivities)
    else:
        trim.check_falling(sensitivities)


def test_falling_check_finds_the_rise_in_either_order_of_measurement():
    for sensitivities in ({63: 20.0, 39: 19.0}, {39: 19.0, 63: 20.0}):
        with pytest.raises(trim.TrimInputError, match="19 mV at code 39, 20 mV at code 63"):
            trim.check_falling(sensitivities)


@pytest.mark.parametrize("scale, message", [
    (1e-3, "below 1 mV, the readings look like V instead of mV"),
    (1e3, "above 400 mV, the readings look like uV instead of mV"),
    (30, "above 400 mV, more than this chain can give"),
    (-1, "wrong output polarity"),
])
def test_implausible_sensitivity_is_refused(scale, message):
    # read at 5 deg/s, so that readings in uV stay inside the output limit
    tester = TableTester({63: {0.0: 0.0, 5.0: 1.0 * scale}})
    with pytest.raises(trim.TrimInputError, match=message):
        trim.procedure(tester)


def test_record_compares_the_chosen_code_with_the_first_line():
    # the line through 63 and 42 solves to 39, and the search steps up to 41
    table = {63: 17.0, 42: 19.6, 39: 20.3, 40: 20.1, 41: 19.95}
    record = trim.procedure(TableTester(with_offset(table, 0.4)))
    slope = (1 / 19.6 - 1 / 17.0) / (42 - 63)
    assert record["code"] == 41
    assert record["line_codes"] == [63, 42]
    assert record["predicted_mv"] == pytest.approx(1 / (1 / 17.0 + slope * (41 - 63)), abs=1e-6)
    assert record["measured_mv"] == pytest.approx(19.95, abs=1e-9)
    assert record["measured_error_pct"] == pytest.approx(-0.25, abs=1e-6)
    assert record["verdict"] == "pass"


def test_record_of_a_guess_near_63_predicts_with_the_nominal_ratio():
    table = {63: 20.56, 67: 20.2, 68: 20.12, 69: 20.08, 70: 19.98}
    record = trim.procedure(TableTester(with_offset(table)))
    assert record["line_codes"] == [63]
    assert record["predicted_mv"] == pytest.approx(20.56 * 143 / 150, abs=1e-6)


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
        # The ratio from code 63 alone misses the fixed 8 fF by a few hundredths of a percent.
        closeness = 1e-3 if len(record["line_codes"]) == 2 else 0.05
        assert record["predicted_error_pct"] == pytest.approx(case["best_error_pct"], abs=closeness)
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
    # 19.96 mV at code 63 makes 63 its own guess, so there is no line
    assert record["line_codes"] == [trim.NOMINAL_CODE]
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


@pytest.mark.parametrize("name", sorted(INDEX["accepted"]))
def test_repeated_rows_are_averaged(name, tmp_path):
    record_path = tmp_path / "record.json"
    assert run_procedure(CASES / name, record_path) == trim.EXIT_PASS
    record = json.loads(record_path.read_text())
    assert record["code"] == 63
    repeats = [row["output_mv"] for row in record["readings"] if (row["code"], row["rate_dps"]) == (63, 100)]
    assert len(repeats) == 2
    zero = next(row["output_mv"] for row in record["readings"] if (row["code"], row["rate_dps"]) == (63, 0))
    sensitivity = next(entry["sensitivity_mv"] for entry in record["sensitivities"] if entry["code"] == 63)
    assert sensitivity == pytest.approx(sum(repeats) / 2 - zero, abs=1e-6)


def test_committed_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), "--out", str(tmp_path)],
                   check=True, timeout=60)
    # The noisy files and the population are left out, because numpy does not
    # promise the same draws from a seeded Generator across releases.
    def drawn(name):
        return "noisy" in name or name == INDEX["population"]["file"]

    names = sorted(path.name for path in tmp_path.iterdir() if not drawn(path.name))
    assert names == sorted(path.name for path in CASES.iterdir()
                           if path.suffix in (".csv", ".json") and not drawn(path.name))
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
    ("duplicate_spread.csv", "code 63 at 100 deg/s read 2 times 2 mV apart"),
    ("no_rate.csv", "no reading at a nonzero rate at code 63"),
    ("missing_code.csv", "no reading at code 83"),
    ("does_not_exist.csv", "cannot read"),
    ("offset_some_codes.csv", "code 70 is read at 100 deg/s only, so its offset is unknown"),
    ("offset_mixed_rates.csv", "every code needs the same rates"),
    ("offset_no_zero.csv", "code 63 is read at 100 deg/s only, so its offset is unknown"),
    ("microvolts.csv", "outside plus or minus 1900 mV, the readings look like uV instead of mV"),
    ("absurd.csv", "above 400 mV, more than this chain can give"),
    ("huge_output.csv", "output_mv 1e+300 is outside plus or minus 1900 mV, more than the outputs can swing"),
    ("huge_rate.csv", "rate_dps 1e+300 is outside plus or minus 1000 deg/s"),
    ("repeated_column.csv", "column output_mv appears more than once in the header"),
]


@pytest.mark.parametrize("name, message", GARBLED)
def test_garbled_readings_fail_without_a_record(name, message, tmp_path, capsys):
    record_path = tmp_path / "record.json"
    record_path.write_text("{}\n")
    assert run_procedure(CASES / name, record_path) == trim.EXIT_NO_RECORD
    error = capsys.readouterr().err
    assert message in error
    assert error.count("\n") == 1
    assert len(error) < 200 + len(str(CASES))
    assert not record_path.exists()
    assert list(tmp_path.iterdir()) == []


def test_every_garbled_file_is_tested():
    tested = {name for name, _ in GARBLED}
    assert set(INDEX["garbled"]) <= tested


def test_record_never_overwrites_the_readings(tmp_path, capsys):
    readings = tmp_path / "readings.csv"
    readings.write_text((CASES / "nom_208_clean.csv").read_text())
    assert run_procedure(readings, readings) == trim.EXIT_NO_RECORD
    assert readings.read_text() == (CASES / "nom_208_clean.csv").read_text()


# Population of synthetic parts with reading noise

POPULATION = INDEX["population"]

# Least share within 1 % and most share refused for each noise and number of
# readings averaged. The procedure reached 0.995 and 0.002 at 0.05 mV, 0.880 and
# 0.072 at 0.1 mV, and 0.998 and 0 at 0.1 mV with four readings averaged.
SHARE_FLOORS = {
    (0.05, 1): (0.97, 0.02),
    (0.10, 1): (0.80, 0.12),
    (0.10, 4): (0.97, 0.02),
}


class NoisyPart(trim.Tester):
    """One part read at 0 and 100 deg/s at every code, with Gaussian reading noise."""

    source = "population"

    def __init__(self, vout, offset_mv, noise_mv, repeats, rng):
        self.vout = vout
        self.offset_mv = offset_mv
        self.noise = rng.normal(0.0, noise_mv, size=(trim.CODE_MAX + 1, len(POPULATION["rates_dps"]), repeats))

    def readings(self, code):
        rows = []
        for column, rate in enumerate(POPULATION["rates_dps"]):
            value = self.offset_mv + self.vout(code) * rate / 100
            rows += [(float(rate), value + noise) for noise in self.noise[code, column]]
        return rows


def population_parts():
    lines = [line for line in (CASES / POPULATION["file"]).read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def population_shares(noise_mv, repeats):
    """Counts of parts trimmed to within 1 % true error, refused, and passed outside 1 %."""
    parts = population_parts()
    within = refused = passed_outside = 0
    for number, part in enumerate(parts):
        rng = np.random.default_rng([POPULATION["seed"], number, round(noise_mv * 1000), repeats])
        vout = chain_output(float(part["sens"]), part["corner"], extra=make_cases.EXTRA_F)
        try:
            record = trim.procedure(NoisyPart(vout, float(part["offset_mv"]), noise_mv, repeats, rng))
        except trim.TrimInputError:
            refused += 1
            continue
        true_error = trim.error_pct(vout(record["code"]))
        within += abs(true_error) <= trim.LIMIT_PCT
        passed_outside += record["verdict"] == "pass" and abs(true_error) > trim.LIMIT_PCT
    return {"parts": len(parts), "within": within, "refused": refused, "passed_outside": passed_outside}


def test_population_is_the_stated_one():
    parts = population_parts()
    assert len(parts) == make_cases.PARTS
    sens = [float(part["sens"]) for part in parts]
    assert make_cases.PART_SENS[0] <= min(sens) and max(sens) <= make_cases.PART_SENS[1]
    assert {part["corner"] for part in parts} == set(make_cases.MIM_CORNERS)
    assert max(abs(float(part["offset_mv"])) for part in parts) <= make_cases.PART_OFFSET_MV
    for part in parts[:20]:
        vout = chain_output(float(part["sens"]), part["corner"], extra=make_cases.EXTRA_F)
        assert best_code(vout) == int(part["best_code"])


@pytest.mark.parametrize("noise_mv, repeats", sorted(SHARE_FLOORS))
def test_population_with_reading_noise(noise_mv, repeats):
    counts = population_shares(noise_mv, repeats)
    parts = counts["parts"]
    shares = {name: counts[name] / parts for name in ("within", "refused", "passed_outside")}
    print(f"\n{parts} parts, {noise_mv:g} mV rms, {repeats} reading(s) averaged: "
          f"within 1 % {100 * shares['within']:.1f} %, refused {100 * shares['refused']:.1f} %, "
          f"passed outside 1 % {100 * shares['passed_outside']:.1f} %")
    assert parts == make_cases.PARTS
    assert counts["within"] + counts["refused"] + counts["passed_outside"] <= parts
    least_within, most_refused = SHARE_FLOORS[(noise_mv, repeats)]
    assert shares["within"] >= least_within
    assert shares["refused"] <= most_refused


# Benches, with a stand-in for the chain

class FakeChain(trim.ChainRunner):
    """The bench's runner with ngspice replaced by the ideal chain at VB = 5 V, the held part 2 % higher."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.runs = []

    def output_mv(self, code, rate_dps):
        held = self.tag == "held"
        scale = 1.02 if held else 1.0
        offset = 0.25 if held else 0.05
        self.runs.append((code, rate_dps))
        return offset + chain_output(self.sens, "nom", bias=5.0, extra=make_cases.EXTRA_F)(code) * scale * rate_dps / 100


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
    assert printed["code"] == "63"
    assert float(printed[figure]) == pytest.approx(value, abs=1e-4)
    record = json.loads((tmp_path / record_name).read_text())
    assert record["source"] == "ngspice"
    assert record["code"] == 63
    assert sorted((row["code"], row["rate_dps"]) for row in record["readings"]) == [(63, 0.0), (63, 100.0)]


def test_chain_is_read_at_zero_and_full_rate():
    runner = FakeChain("unused", ROOT, "header", "netlist", 2.08, "trim")
    assert [rate for rate, _ in runner.readings(40)] == [0.0, 100.0]
    assert runner.runs == [(40, 0.0), (40, 100.0)]


def test_chain_deck_sets_code_and_rate():
    body = (ROOT / "benches" / "chain.spice").read_text()
    deck = trim.chain_deck(body, "models.spice", "cells.spice", 48, 2.08, rate=0.0).splitlines()
    assert deck[-5:] == ["", ".param code=48", ".param rate=0", ".param sens=2.08", ".end"]


def test_chain_deck_runs_the_chain_bench_for_1p5_ms():
    body = (ROOT / "benches" / "chain.spice").read_text()
    deck = trim.chain_deck(body, "models.spice", "cells.spice", 48, 2.08).splitlines()
    assert deck.count("tran 0.2u 1.5m 0 0.5u") == 1
    assert not any(line.startswith("tran 0.2u 3m") for line in deck)


def test_chain_deck_without_its_tran_line_fails():
    body = (ROOT / "benches" / "chain.spice").read_text().replace("tran 0.2u 1.5m 0 0.5u", "tran 0.2u 2m 0 0.5u")
    with pytest.raises(trim.SpiceDataError):
        trim.chain_deck(body, "models.spice", "cells.spice", 48, 2.08)


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main(["trim"]) == trim.EXIT_NO_RECORD
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
