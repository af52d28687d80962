"""Production trim: the code search, its record and the trim and drift benches."""

import argparse
import csv
import json
import math
import os
import subprocess
import sys
from pathlib import Path

from . import measure
from .spicedata import SpiceDataError, read_wrdata

TARGET_MV = 20.0
LIMIT_PCT = 1.0
NOMINAL_CODE = 63
CF0_CELLS = 80
CODE_MAX = 127
MAX_STEPS = 6
LINE_SPAN = 8
HALF_STEP = 0.5
RATE_DPS = 100.0
CHAIN_RATES_DPS = (0.0, 100.0)
WINDOW_S = 0.5e-3
# The trim and drift benches run the chain bench as it stands, 1.5 ms read in
# its last window from 1.0 to 1.5 ms. Over the 45 trim and drift conditions of
# the sign-off run at 6ae0f5f (3 ms each), the sensitivity read from that
# window was within 0.005 % of the one read from 2.5 to 3.0 ms, and the
# zero-rate output within 0.2 uV. A chain bench of another length fails the
# bench rather than run unnoticed.
CHAIN_TRAN = "tran 0.2u 1.5m 0 0.5u"
COLUMNS = ("code", "rate_dps", "output_mv")

# plausible readings
SENSITIVITY_MV = (1.0, 400.0)
OUTPUT_LIMIT_MV = 1900.0
RATE_LIMIT_DPS = 1000.0
REPEAT_SPREAD_MV = 0.5

EXIT_PASS = 0
EXIT_NO_RECORD = 1
EXIT_FAIL = 3

EXIT_CODES = """exit codes:
  0  record written, verdict pass
  1  no record: readings or a simulation could not be used (one line on stderr)
  2  usage error
  3  record written, verdict fail (measured error outside plus or minus 1 %)

The trim and drift benches exit 0 with a fail verdict, because sign-off
judges their printed figures itself."""


class TrimInputError(ValueError):
    """Readings that the procedure cannot use."""


def clamp_code(code):
    return max(0, min(CODE_MAX, int(code)))


def half_step_mv(code, value=TARGET_MV):
    """Half the fall of the output from code to code + 1 with Cf = Cu (80 + code)."""
    return HALF_STEP * value / (CF0_CELLS + code + 1)


def first_guess(vout_nominal):
    """Code that meets the target if Cf is exactly Cu (80 + code)."""
    if not vout_nominal > 0:
        raise ValueError(f"output {vout_nominal:.4g} mV at the nominal code is not positive")
    return clamp_code(round((CF0_CELLS + NOMINAL_CODE) * vout_nominal / TARGET_MV - CF0_CELLS))


def line_slope(code_a, vout_a, code_b, vout_b):
    """Slope of 1/vout against the code through two readings."""
    if code_a == code_b:
        raise ValueError("two-point solve needs two different codes")
    if not (vout_a > 0 and vout_b > 0):
        raise ValueError("outputs must be positive")
    slope = (1.0 / vout_b - 1.0 / vout_a) / (code_b - code_a)
    if not slope > 0:
        raise ValueError(f"output does not fall as the code rises ({vout_a:.4g} mV at code {code_a}, "
                         f"{vout_b:.4g} mV at code {code_b})")
    return slope


def two_point_code(code_a, vout_a, code_b, vout_b):
    """Code where the line through (code, 1/vout) reaches 1/TARGET_MV."""
    slope = line_slope(code_a, vout_a, code_b, vout_b)
    return code_a + (1.0 / TARGET_MV - 1.0 / vout_a) / slope


def two_point_output(code_a, vout_a, code_b, vout_b, code):
    """Output that the line through (code, 1/vout) predicts at a code."""
    inverse = 1.0 / vout_a + line_slope(code_a, vout_a, code_b, vout_b) * (code - code_a)
    if not inverse > 0:
        raise ValueError(f"two-point line has no positive output at code {code}")
    return 1.0 / inverse


def ratio_output(vout_nominal, code):
    """Output at a code from the nominal code's with Cf exactly Cu (80 + code)."""
    return vout_nominal * (CF0_CELLS + NOMINAL_CODE) / (CF0_CELLS + code)


def search(measure_mv):
    """Run the trim search with measure_mv(code) -> output in mV.

    We measure at the nominal code and guess with the nominal ratio. When the
    guess is at least LINE_SPAN codes away we measure it and solve the straight
    line through both points. From there we step one code at a time until the
    error changes sign or comes within half a code step, and keep the better of
    the last two. Returns (code, vout_mv, readings), readings mapping each
    measured code to its output in the order measured.
    """
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = float(measure_mv(code))
        return readings[code]

    read(NOMINAL_CODE)
    code = first_guess(readings[NOMINAL_CODE])

    # Two codes a few apart give a line that is mostly reading noise, so a
    # guess near the nominal code is taken as it stands.
    if abs(code - NOMINAL_CODE) >= LINE_SPAN:
        guess = code
        code = clamp_code(round(two_point_code(NOMINAL_CODE, readings[NOMINAL_CODE],
                                               guess, read(guess))))

    # step
    previous = None
    for _ in range(MAX_STEPS):
        error = read(code) - TARGET_MV
        if abs(error) <= half_step_mv(code):
            break
        following = clamp_code(code + (1 if error > 0 else -1))
        if following == code:
            break
        previous = code
        code = following
        after = read(code) - TARGET_MV
        if after * error <= 0 or abs(after) <= half_step_mv(code):
            break

    candidates = [code] if previous is None else [previous, code]
    best = min(candidates, key=lambda c: abs(readings[c] - TARGET_MV))
    return best, readings[best], readings


# Testers

class Tester:
    """Outputs of one part in mV at a trim code and a rate in deg/s."""

    source = ""

    def readings(self, code):
        """Every reading at a code as (rate_dps, output_mv), repeats included."""
        raise NotImplementedError


def shown(text, width=24):
    text = text.strip()
    return text if len(text) <= width else text[:width] + "..."


def parse_number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise TrimInputError(f"{where}: {name} {shown(text)!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimInputError(f"{where}: {name} is {shown(text)!r}, not a finite number")
    return value


def parse_code(text, where):
    value = parse_number(text, "code", where)
    if not value.is_integer():
        raise TrimInputError(f"{where}: code {shown(text)} is not an integer")
    if not 0 <= value <= CODE_MAX:
        raise TrimInputError(f"{where}: code {shown(text)} is outside 0..{CODE_MAX}")
    return int(value)


def parse_rate(text, where):
    value = parse_number(text, "rate_dps", where)
    if abs(value) > RATE_LIMIT_DPS:
        raise TrimInputError(f"{where}: rate_dps {value:.4g} is outside plus or minus "
                             f"{RATE_LIMIT_DPS:g} deg/s")
    return value


def parse_output(text, where):
    value = parse_number(text, "output_mv", where)
    if abs(value) > OUTPUT_LIMIT_MV:
        if abs(value) / 1e3 <= OUTPUT_LIMIT_MV:
            hint = "the readings look like uV instead of mV"
        else:
            hint = "more than the outputs can swing"
        raise TrimInputError(f"{where}: output_mv {value:.4g} is outside plus or minus "
                             f"{OUTPUT_LIMIT_MV:g} mV, {hint}")
    return value


def read_readings(path):
    """Table {code: [(rate_dps, output_mv), ...]} of a tester CSV file, every row checked."""
    try:
        text = Path(path).read_text(encoding="utf-8-sig")
    except OSError as error:
        raise TrimInputError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise TrimInputError(f"{path}: cannot read, not UTF-8 text") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise TrimInputError(f"{path}: empty, no header row")

    # header
    number, line = lines[0]
    header = [name.strip() for name in next(csv.reader([line]))]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TrimInputError(f"{path}:{number}: missing column {', '.join(missing)} "
                             f"in header {shown(line, 60)!r}")
    repeated = sorted({name for name in header if name and header.count(name) > 1})
    if repeated:
        raise TrimInputError(f"{path}:{number}: column {', '.join(repeated)} appears more than "
                             "once in the header")
    if len(lines) == 1:
        raise TrimInputError(f"{path}: no readings after the header")
    where_is = {name: header.index(name) for name in COLUMNS}

    # rows
    table = {}
    for number, line in lines[1:]:
        where = f"{path}:{number}"
        fields = [field.strip() for field in next(csv.reader([line]))]
        if len(fields) != len(header):
            raise TrimInputError(f"{where}: {len(fields)} fields, the header has {len(header)}")
        code = parse_code(fields[where_is["code"]], where)
        rate = parse_rate(fields[where_is["rate_dps"]], where)
        output = parse_output(fields[where_is["output_mv"]], where)
        table.setdefault(code, []).append((rate, output))

    # repeats
    for code, rows in table.items():
        for rate in sorted({rate for rate, _ in rows}):
            outputs = [output for other, output in rows if other == rate]
            spread = max(outputs) - min(outputs)
            if spread > REPEAT_SPREAD_MV:
                raise TrimInputError(f"{path}: code {code} at {rate:g} deg/s read {len(outputs)} times "
                                     f"{spread:.3g} mV apart, more than the {REPEAT_SPREAD_MV:g} mV "
                                     "that reading noise explains")
    return table


class ReadingsFile(Tester):
    """Tester readings from a CSV file with columns code, rate_dps and output_mv."""

    def __init__(self, path):
        self.source = str(path)
        self.table = read_readings(path)

    def readings(self, code):
        if code not in self.table:
            raise TrimInputError(f"no reading at code {code}")
        return sorted(self.table[code])


def sensitivity(tester, code):
    """Output per 100 deg/s at a code, and the readings it came from.

    The slope is the least-squares line with an offset through every reading
    at the code, so repeats are averaged and the offset is the code's own.
    """
    rows = [(float(rate), float(output)) for rate, output in tester.readings(code)]
    rates = sorted({rate for rate, _ in rows})
    if not any(rates):
        raise TrimInputError(f"no reading at a nonzero rate at code {code}")
    if len(rates) < 2:
        raise TrimInputError(f"code {code} is read at {rates[0]:g} deg/s only, so its offset is "
                             "unknown (read it at 0 deg/s as well)")
    rate_mean = sum(rate for rate, _ in rows) / len(rows)
    output_mean = sum(output for _, output in rows) / len(rows)
    squares = sum((rate - rate_mean) ** 2 for rate, _ in rows)
    slope = sum((rate - rate_mean) * (output - output_mean) for rate, output in rows) / squares
    readings = [{"code": code, "rate_dps": rate, "output_mv": output} for rate, output in rows]
    return slope * RATE_DPS, readings


# Procedure

def error_pct(value):
    return (value / TARGET_MV - 1.0) * 100


def check_plausible(value, code):
    """Refuse a sensitivity of the wrong sign or one that this chain cannot give."""
    low, high = SENSITIVITY_MV
    where = f"{value:.4g} mV per 100 deg/s at code {code}"
    if not math.isfinite(value):
        raise TrimInputError(f"sensitivity {where} is not a number")
    if value <= 0:
        raise TrimInputError(f"wrong output polarity, {where}")
    if value < low:
        raise TrimInputError(f"{where} is below {low:g} mV, the readings look like V instead of mV")
    if value > high:
        if low <= value / 1e3 <= high:
            hint = "the readings look like uV instead of mV"
        else:
            hint = "more than this chain can give"
        raise TrimInputError(f"{where} is above {high:g} mV, {hint}")


def check_falling(sensitivities):
    """Refuse a rise from one measured code to the next of more than half a code step."""
    codes = sorted(sensitivities)
    for lower, higher in zip(codes, codes[1:]):
        if sensitivities[higher] > sensitivities[lower] + half_step_mv(lower, sensitivities[lower]):
            raise TrimInputError(f"output does not fall as the code rises ({sensitivities[lower]:.4g} mV "
                                 f"at code {lower}, {sensitivities[higher]:.4g} mV at code {higher})")


def rate_list(rates):
    return " and ".join(f"{rate:g}" for rate in rates) + " deg/s"


def procedure(tester):
    """Trim one part with a tester and check the code against the first line.

    Returns the record. Raises ValueError (a SpiceDataError for a failed
    simulation) when the readings cannot be used.
    """
    readings = []
    rates_at = {}

    def measure_code(code):
        value, rows = sensitivity(tester, code)
        readings.extend(rows)

        # Every code must be read at the rates of the nominal code, so that each
        # sensitivity has its own offset taken out in the same way.
        rates = sorted({row["rate_dps"] for row in rows})
        rates_at[code] = rates
        if rates != rates_at[NOMINAL_CODE]:
            raise TrimInputError(f"code {code} is read at {rate_list(rates)} and code {NOMINAL_CODE} "
                                 f"at {rate_list(rates_at[NOMINAL_CODE])}, every code needs the same rates")

        check_plausible(value, code)
        return value

    try:
        code, measured, sensitivities = search(measure_code)
        check_falling(sensitivities)
        line_codes = list(sensitivities)[:2]
        if len(line_codes) == 2 and abs(line_codes[1] - line_codes[0]) >= LINE_SPAN:
            predicted = two_point_output(line_codes[0], sensitivities[line_codes[0]],
                                         line_codes[1], sensitivities[line_codes[1]], code)
        else:
            line_codes = line_codes[:1]
            predicted = ratio_output(sensitivities[NOMINAL_CODE], code)
    except SpiceDataError:
        raise
    except ValueError as error:
        raise TrimInputError(f"{tester.source}: {error}") from None

    measured_error = error_pct(measured)
    return {
        "source": tester.source,
        "target_mv": TARGET_MV,
        "limit_pct": LIMIT_PCT,
        "code": code,
        "line_codes": line_codes,
        "predicted_mv": round(predicted, 6),
        "predicted_error_pct": round(error_pct(predicted), 6),
        "measured_mv": round(measured, 6),
        "measured_error_pct": round(measured_error, 6),
        "verdict": "pass" if abs(measured_error) <= LIMIT_PCT else "fail",
        "sensitivities": [{"code": key, "sensitivity_mv": round(value, 6)}
                          for key, value in sensitivities.items()],
        "readings": readings,
    }


def write_record(record, path):
    """Write the record whole: a partial file is renamed into place only once complete."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    partial.write_text(json.dumps(record, indent=2) + "\n")
    os.replace(partial, path)


def procedure_command(readings_path, record_path):
    if Path(record_path).resolve() == Path(readings_path).resolve():
        raise TrimInputError(f"{record_path}: the record would overwrite the readings")

    # Remove an old record first, so that a run that stops on bad readings never
    # leaves an earlier pass behind at the same path.
    Path(record_path).unlink(missing_ok=True)

    record = procedure(ReadingsFile(readings_path))
    write_record(record, record_path)
    print(f"code = {record['code']}")
    print(f"predicted_err_pct = {record['predicted_error_pct']:.4f}")
    print(f"sens_err_pct = {record['measured_error_pct']:.4f}")
    print(f"verdict = {record['verdict']}")
    return EXIT_PASS if record["verdict"] == "pass" else EXIT_FAIL


# Chain in ngspice

def chain_deck(body, header, netlist, code, sens, extra="", rate=RATE_DPS):
    """A chain deck at one code and rate: the project's chain bench with signoff's models and cells."""
    lines = body.splitlines()
    if lines.count(CHAIN_TRAN) != 1:
        raise SpiceDataError(f"the chain bench has no single '{CHAIN_TRAN}' line")
    kept = [line for line in lines[1:]
            if not line.lower().startswith(".end") or line.lower().startswith(".endc")]
    return "\n".join([
        "HAZEL trim run",
        f".include {header}",
        f".include {netlist}",
        *kept,
        extra,
        f".param code={code}",
        f".param rate={rate:g}",
        f".param sens={sens:g}",
        ".end",
        "",
    ])


def expand_root(text, root):
    return text.replace("$ROOT", str(root))


class ChainRunner(Tester):
    """The chain bench at one condition, at 0 and 100 deg/s, one deck a code and rate in its own folder."""

    source = "ngspice"

    def __init__(self, folder, root, header, netlist, sens, tag, extra=""):
        self.folder = Path(folder)
        self.root = Path(root)
        self.header = header
        self.netlist = netlist
        self.sens = sens
        self.tag = tag
        self.extra = extra
        self.body = expand_root((self.root / "benches" / "chain.spice").read_text(), self.root)

    def readings(self, code):
        return [(rate, self.output_mv(code, rate)) for rate in CHAIN_RATES_DPS]

    def output_mv(self, code, rate_dps):
        work = self.folder / f"{self.tag}_code{code}_rate{rate_dps:g}"
        work.mkdir(parents=True, exist_ok=True)
        deck = work / "run.sp"
        deck.write_text(chain_deck(self.body, self.header, self.netlist, code, self.sens, self.extra,
                                   rate_dps))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True,
                                text=True, timeout=900)
        (work / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SpiceDataError(f"ngspice failed in {work} (exit {result.returncode})")
        for line in (result.stdout + result.stderr).splitlines():
            if line.lower().startswith("error"):
                raise SpiceDataError(f"ngspice error in {work}: {line}")
        time, (vout,) = read_wrdata(work / "chain.dat", 1)
        value = measure.window_means(time, vout, WINDOW_S)[-1] * 1e3
        print(f"# {self.tag} code {code} at {rate_dps:g} deg/s: {value:.4f} mV", flush=True)
        return value


def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise SpiceDataError(f"{key} is not set")
        values[key] = os.environ[key]
    values["sens"] = float(os.environ.get("SIGNOFF_SENS", "2.08"))
    return values


def trim_bench(root):
    env = environment()
    runner = ChainRunner(env["SIGNOFF_DIR"], root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                         env["sens"], "trim")
    record = procedure(runner)
    write_record(record, Path(env["SIGNOFF_DIR"]) / "trim_record.json")
    print(f"code = {record['code']}")
    print(f"sens_err_pct = {record['measured_error_pct']:.4f}")
    print(f"# codes: {len(record['sensitivities'])}, runs: {len(record['readings'])}")
    print(f"# verdict: {record['verdict']}")


def drift_bench(root):
    env = environment()
    nominal = ".temp 27\n.param vdd=1.8"
    trimmer = ChainRunner(env["SIGNOFF_DIR"], root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                          env["sens"], "trim27", nominal)
    record = procedure(trimmer)
    held = ChainRunner(env["SIGNOFF_DIR"], root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                       env["sens"], "held")
    sens_held, rows = sensitivity(held, record["code"])
    drift = (sens_held / record["measured_mv"] - 1.0) * 100
    record["held"] = {"sensitivity_mv": sens_held, "drift_pct": drift, "readings": rows}
    write_record(record, Path(env["SIGNOFF_DIR"]) / "drift_record.json")
    print(f"code = {record['code']}")
    print(f"sens_drift_pct = {drift:.4f}")
    print(f"# verdict at 27 C and 1.8 V: {record['verdict']}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hazel.trim", description="HAZEL production trim",
                                     epilog=EXIT_CODES, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("procedure", help="trim one part from tester readings",
                              epilog=EXIT_CODES, formatter_class=argparse.RawDescriptionHelpFormatter)
    run.add_argument("--readings", required=True, type=Path,
                     help="tester CSV with the columns code, rate_dps and output_mv")
    run.add_argument("--record", required=True, type=Path, help="JSON record to write")
    commands.add_parser("trim", help="sign-off bench: trim the chain in ngspice")
    commands.add_parser("drift", help="sign-off bench: trim at 27 C and 1.8 V, then hold the code")
    args = parser.parse_args(argv)

    root = Path(__file__).resolve().parent.parent
    try:
        if args.command == "procedure":
            return procedure_command(args.readings, args.record)
        if args.command == "trim":
            trim_bench(root)
        else:
            drift_bench(root)
    except (ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return EXIT_NO_RECORD
    return EXIT_PASS


if __name__ == "__main__":
    sys.exit(main())
