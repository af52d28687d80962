# Production trim

The chain's gain is set in production by the 7-bit MIM array in the charge amplifier's feedback. With
Cf = Cu (90 + code), code 0 to 127 on the pins trim0 to trim6 and Cu one 12 fF cap_mim_m3_1 cell,
the output falls as 1/(90 + code), so 1/vout is a straight line in the code. A part is trimmed to
20.0 mV of DC output per 100 deg/s and passes when the measured error is within plus or minus 1 %.

The search usually needs two to four measurements. The tester first measures at code 53, and a first guess
follows from the nominal ratio (90 + 53)/(90 + code). After a second measurement at that guess, the
straight line of 1/vout through both points gives the next code. From there the search steps one code
at a time until the error changes sign and keeps the better of the last two codes. The sensitivity
measured at the chosen code is then compared with what the two-point line predicts there, and both go
into a JSON record with a verdict.

The same procedure runs against two testers. Tester readings come from a CSV file. In sign-off, the
trim and drift benches run it against the chain in ngspice at 100 deg/s (see below).

## Running it on tester readings

```
python3 -m hazel.trim procedure --readings part.csv --record part.json
```

The command prints the code, the predicted and measured errors and the verdict, and writes the record.
An old file at the record's path is removed first, so a run that stops on bad readings never leaves an
earlier record behind.

| Exit code | Meaning |
|---|---|
| 0 | record written, verdict pass |
| 1 | no record, the readings (or a simulation) could not be used, one line on stderr |
| 2 | usage error |
| 3 | record written, verdict fail |

## Readings file

The file is CSV with a header row. Lines that start with `#` are comments, and extra columns are
ignored. Every row is checked when the file is read, including codes that the search will not ask
for.

| Column | Contents |
|---|---|
| code | trim code, an integer from 0 to 127 |
| rate_dps | rate input in deg/s, 0 for the offset reading |
| output_mv | DC output (outp - outn) in mV |

The sensitivity at a code is the output per 100 deg/s. A reading at rate 0 is subtracted as the
offset, and the slope is the least-squares line through the origin over every nonzero rate at that
code. With one nonzero rate and no rate-0 reading, the sensitivity is that reading scaled to
100 deg/s.

The run stops without a record on any of these:

| Input | Message (example) |
|---|---|
| no header or no rows | `empty, no header row` |
| header without code, rate_dps or output_mv | `missing column rate_dps` |
| text, NaN or inf in a number | `output_mv '19.93 mV' is not a number` |
| code outside 0 to 127 or not an integer | `code 128 is outside 0..127` |
| the same code and rate twice with different outputs | `read twice with different outputs` |
| a code the search needs is missing | `no reading at code 57` |
| no nonzero rate at a needed code | `no reading at a nonzero rate at code 53` |
| negative sensitivity | `wrong output polarity` |
| sensitivity below 1 mV per 100 deg/s | `the readings look like V instead of mV` |
| output that does not fall as the code rises | `output does not fall as the code rises` |

Identical duplicate rows are accepted.

## Record

| Field | Contents |
|---|---|
| source | the readings file as given, or `ngspice` |
| target_mv, limit_pct | 20.0 mV per 100 deg/s and 1 % |
| code | the chosen code |
| line_codes | the two codes of the two-point line (53 and the next code measured) |
| predicted_mv, predicted_error_pct | the line's sensitivity at the chosen code and its error |
| measured_mv, measured_error_pct | the measured sensitivity at the chosen code and its error |
| verdict | `pass` when the measured error is within plus or minus 1 %, else `fail` |
| sensitivities | every code measured, in order, with its sensitivity |
| readings | every reading used (code, rate_dps, output_mv) |

In our synthetic cases the first guess lands within a code of the target, so the chosen code is
often one of the two line codes, and there the prediction equals the measurement. They differ when the search steps past
both points. A large gap means that 1/vout is not straight in the code, for example with a stuck trim
bit.

## Example

`tests/cases/trim/high_208_noisy.csv` holds synthetic readings of a 2.08 aF/(deg/s) sensor with the
MIM at cap high, a 0.05 mV offset and 0.02 mV rms of reading noise, at rates 0 and 100 for all 128
codes. Without noise its best code is 29, at -0.31 %.

```
$ python3 -m hazel.trim procedure --readings tests/cases/trim/high_208_noisy.csv --record high_208.json
code = 29
predicted_err_pct = -0.2644
sens_err_pct = -0.2644
verdict = pass
$ echo $?
0
```

Code 53 read 16.60 mV, well below target because the cap-high cell is 14.4 fF. The first guess was 29,
where the line also puts the target, so the prediction is the measurement. Code 29 read 19.95 mV and
code 28 read 20.11 mV, the error changed sign, and 29 was kept as the nearer one. The record holds:

| Code | Rate 0 (mV) | Rate 100 (mV) | Sensitivity (mV) |
|---|---|---|---|
| 53 | 0.0827 | 16.6864 | 16.6037 |
| 29 | 0.0349 | 19.9820 | 19.9471 |
| 28 | 0.0716 | 20.1840 | 20.1124 |

## Sign-off benches

`python3 -m hazel.trim trim` and `... drift` are the sign-off tool's command benches. Both call the
same procedure with the chain in ngspice as the tester, one chain transient per code at 100 deg/s. The
trim bench prints `code` and `sens_err_pct` and writes `trim_record.json` in SIGNOFF_DIR. The drift
bench trims at 27 C and 1.8 V, holds the code at the corner's supply and temperature, prints `code`
and `sens_drift_pct` (the held output against the trimmed one) and writes `drift_record.json` with the
held output added. A failed simulation gives exit code 1. A fail verdict does not change the exit code
of a bench, because sign-off judges the printed figures itself.

## Test cases

`tests/cases/trim/make_cases.py` writes the synthetic readings and their index `cases.json`. The
outputs come from the kit's cap_mim_m3_1 formula as ngspice runs it, ca (w + dw)(l + dw), at cap
nominal, high and low, for sensors of 1.66, 2.08 and 2.50 aF/(deg/s), with 5 V on the proof mass, a gain stage of 52, a
demodulator gain of 2/pi and 8 fF of fixed extra feedback capacitance. Each case has a noise-free and
a noisy file, and the index gives its best code. The same script writes the garbled files that the
input checks must reject.
