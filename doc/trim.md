# Production trim

The chain's gain is set in production by the 7-bit MIM array in the charge amplifier's feedback. With
Cf = Cu (80 + code), code 0 to 127 on the pins trim0 to trim6 and Cu one 12 fF cap_mim_m3_1 cell,
the output falls as 1/(80 + code), so 1/vout is a straight line in the code. A part is trimmed to
20.0 mV of DC output per 100 deg/s and passes when the measured error is within plus or minus 1 %.
The nominal code 63 (Cf of 143 cells) sits in the middle of the array, and the synthetic parts of the
test cases, with sensors of 1.66 to 2.50 aF/(deg/s) at every MIM corner, need codes 10 to 118.

The tester first measures at code 63, and a first guess follows from the nominal ratio
(80 + 63)/(80 + code). When the guess is at least 8 codes away from 63, we measure there too and the
straight line of 1/vout through both points gives the next code. A guess closer to 63 is taken as it
stands, because a line through two nearby codes is mostly reading noise. From there the search steps
one code at a time until the error changes sign or comes within half a code step of the target, and
keeps the better of the last two codes. Half a code step is 0.5 x 20 mV / (81 + code), which is
0.069 mV at code 63 and 0.12 mV at code 0. Most parts need two or three codes.

The sensitivity measured at the chosen code is compared with a prediction and both go into a JSON
record with a verdict. The prediction comes from the two-point line, or from the nominal ratio to
code 63 when the search had no line. A large gap between the two means that 1/vout is not straight
in the code, for example with a stuck trim bit.

## Sensitivity and offset

Every code that the search uses must be read at the same set of rates as code 63, and that set must
hold 0 deg/s or two different rates. The sensitivity at a code is the least-squares slope of the
output against the rate, with an offset term, through every reading at that code, scaled to
100 deg/s. With readings at 0 and 100 deg/s it is simply their difference. Repeated readings of one
code and rate are averaged by the same fit.

We take the offset out at every code rather than carry one offset from code 63, because part of the
zero-rate output is quadrature that leaks through the demodulator, and that part scales with the
chain's gain and so with the code. A code read at one rate only has no offset of its own, and a
3 mV offset taken as signal would be a 15 % error, so such a file is refused. A file whose codes are
read at different rates is refused too, so that every sensitivity comes from the same fit.

For example, a 2.30 aF/(deg/s) part with a 3 mV offset is read at 0 and 100 deg/s at every code
(tests/cases/trim/offset_every_code.csv). Here code 63 is shown with a second reading at 100 deg/s
added:

```
code,rate_dps,output_mv
63,0,3.0000
63,100,23.9515
63,100,23.9875
70,0,3.0000
70,100,22.9952
```

Code 63 gives 23.9695 - 3.0000 = 20.9695 mV, which makes 70 the first guess. That is 7 codes away,
so it is taken without a line, and code 70 gives 19.9952 mV (-0.02 %). Had code 70 been read at
100 deg/s only, the run would stop with `code 70 is read at 100 deg/s only, so its offset is unknown`.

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

| Column | Contents | Accepted range |
|---|---|---|
| code | trim code | integer, 0 to 127 |
| rate_dps | rate input in deg/s | -1000 to 1000 |
| output_mv | DC output (outp - outn) in mV | -1900 to 1900 |

The output limit is what a differential output can reach from the highest supply of 1.9 V, so a value
beyond it is a unit or transfer error and not a part to scrap. The sensitivity at every code the
search uses must lie between 1 and 400 mV per 100 deg/s. The synthetic chain of the test cases gives
about 9 to 57 mV over the whole code range for sensors of 1.66 to 2.90 aF/(deg/s), and readings in V
or uV land a factor of 1000 outside. Repeated readings of one code and rate may differ by at most 0.5 mV.

The run stops without a record on any of these. Numbers in the messages carry four significant
digits.

| Input | Message (example) |
|---|---|
| empty file | `empty, no header row` |
| header without rows | `no readings after the header` |
| header without code, rate_dps or output_mv | `missing column rate_dps` |
| a column name twice in the header | `column output_mv appears more than once in the header` |
| text, NaN or inf in a number | `output_mv '19.93 mV' is not a number` |
| code outside 0 to 127 or not an integer | `code 128 is outside 0..127` |
| rate beyond plus or minus 1000 deg/s | `rate_dps 1e+300 is outside plus or minus 1000 deg/s` |
| output beyond plus or minus 1900 mV | `output_mv 3.56e+04 is outside plus or minus 1900 mV, the readings look like uV instead of mV` |
| repeats of one code and rate more than 0.5 mV apart | `code 63 at 100 deg/s read 2 times 2 mV apart` |
| a code the search needs is missing | `no reading at code 83` |
| no nonzero rate at a needed code | `no reading at a nonzero rate at code 63` |
| one rate only at a needed code | `code 63 is read at 100 deg/s only, so its offset is unknown` |
| a needed code read at other rates than code 63 | `code 70 is read at -100 and 100 deg/s and code 63 at 0 and 100 deg/s, every code needs the same rates` |
| negative sensitivity | `wrong output polarity` |
| sensitivity below 1 mV per 100 deg/s | `the readings look like V instead of mV` |
| sensitivity above 400 mV per 100 deg/s | `above 400 mV, more than this chain can give` (or `look like uV` when a thousandth of it fits) |
| a rise of more than half a code step from one measured code to the next | `output does not fall as the code rises` |

## Reading noise

A neighbouring code moves the output by only 0.5 to 1.2 %, so reading noise decides between
neighbours. The falling check and the step search allow half a code step, and the tester can average
repeated readings by writing them all into the file. We ran the procedure over 400 synthetic parts
drawn with a fixed seed, with sensors spread evenly from 1.66 to 2.50 aF/(deg/s), the MIM at its
nominal, high or low corner, and offsets spread evenly over plus or minus 3 mV. Every part is read at
0 and 100 deg/s with Gaussian noise on each reading. The true error is that of the noise-free output at
the chosen code.

| Noise a reading (rms) | Readings averaged | Within 1 % true error | Refused | Passed with a true error outside 1 % |
|---|---|---|---|---|
| 0.05 mV | 1 | 99.8 % | 0.2 % | 0 % |
| 0.10 mV | 1 | 87.0 % | 5.2 % | 7.2 % |
| 0.10 mV | 4 | 99.5 % | 0.5 % | 0 % |

The figures come from the synthetic chain of the test cases, not from a simulation, with
`python3 -m pytest -q -s tests/test_trim.py -k population_with` at commit d445e0b (numpy 2.4.6, whose
normal draws the shares depend on). At 0.1 mV a single reading is too noisy for the verdict, and about
one part in fourteen passes with a true error outside 1 %. The tester must therefore keep the noise of
what it writes for one code and rate at or below 0.05 mV rms, by averaging inside the tester or by
writing four readings of 0.1 mV each. The chip's own output noise of 9.0 uV/rtHz (model, estimate from
.noise, HAZEL datasheet, Main figures) gives about 20 uV rms in a reading averaged over 0.1 s.

## Record

| Field | Contents |
|---|---|
| source | the readings file as given, or `ngspice` |
| target_mv, limit_pct | 20.0 mV per 100 deg/s and 1 % |
| code | the chosen code |
| line_codes | 63 and the guess when the two-point line was solved, else 63 alone |
| predicted_mv, predicted_error_pct | the prediction at the chosen code and its error |
| measured_mv, measured_error_pct | the measured sensitivity at the chosen code and its error |
| verdict | `pass` when the measured error is within plus or minus 1 %, else `fail` |
| sensitivities | every code measured, in order, with its sensitivity |
| readings | every reading used (code, rate_dps, output_mv), repeats included |

## Example

`tests/cases/trim/high_208_noisy.csv` holds synthetic readings of a 2.08 aF/(deg/s) sensor with the
MIM at cap high, a 0.05 mV offset and 0.02 mV rms of reading noise, at rates 0 and 100 for all 128
codes. Without noise its best code is 33, at -0.29 %.

```
$ python3 -m hazel.trim procedure --readings tests/cases/trim/high_208_noisy.csv --record /tmp/high_208.json
code = 33
predicted_err_pct = -0.3695
sens_err_pct = -0.3695
verdict = pass
$ echo $?
0
```

Code 63 read 15.80 mV, well below target because the cap-high cell is 14.4 fF. The first guess was 33,
30 codes away, where the line also puts the target, so the prediction is the measurement. Code 33
read 19.93 mV, within its half step of 0.088 mV, and the search stopped there. The record holds:

| Code | Rate 0 (mV) | Rate 100 (mV) | Sensitivity (mV) |
|---|---|---|---|
| 63 | 0.0408 | 15.8425 | 15.8017 |
| 33 | 0.0505 | 19.9766 | 19.9261 |

## Sign-off benches

`python3 -m hazel.trim trim` and `... drift` are the sign-off tool's command benches. Both call the
same procedure with the chain in ngspice as the tester, one chain transient for each code and rate,
at 0 and 100 deg/s, so that the simulated part follows the same offset rule as a tested one. The trim
bench prints `code` and `sens_err_pct` and writes `trim_record.json` in SIGNOFF_DIR. The drift bench
trims at 27 C and 1.8 V, holds the code at the corner's supply and temperature, reads it at 0 and
100 deg/s, prints `code` and `sens_drift_pct` (the held sensitivity against the trimmed one) and
writes `drift_record.json` with the held sensitivity and its readings added. A failed simulation
gives exit code 1. A fail verdict does not change the exit code of a bench, because sign-off judges
the printed figures itself.

The trim bench's figures from the current sign-off are in the HAZEL datasheet, Results over corners.

## Test cases

`tests/cases/trim/make_cases.py` writes the synthetic readings, the population of parts and their
index `cases.json`. The outputs come from the kit's cap_mim_m3_1 formula as ngspice runs it,
ca (w + dw)(l + dw), at cap nominal, high and low, for sensors of 1.66, 2.08 and 2.50 aF/(deg/s), with
a detection bias VB of 4.75 V, a gain stage G of 52, a demodulator gain of 2/pi and 8 fF of fixed
extra feedback capacitance. The chip's VB is 5.00 V, but the signed-off chain gives about 5 % less than
VB x G x 2/pi, and with 4.75 V the extreme sensors need the codes that the chain's do. Each case has a
noise-free and a noisy file, and the index gives its best code. Most of the files that the input
checks must refuse, and the two with repeated rows that must be averaged, take a 2.08 aF/(deg/s) part
at VB = 5 V instead, because its best code is the nominal one. The script also writes these cases for
offsets and magnitudes:

| File | Readings | Outcome |
|---|---|---|
| offset_every_code.csv | 2.30 aF/(deg/s), 3 mV offset, 0 and 100 deg/s at every code | best code 70 |
| offset_two_rates.csv | the same part at -100 and 100 deg/s, no rate 0 | best code 70 |
| offset_some_codes.csv | 0.3 mV offset, rate 0 at code 63 only | refused at code 70 |
| offset_mixed_rates.csv | code 63 at 0 and 100 deg/s, the others at -100 and 100 deg/s | refused at code 70 |
| offset_no_zero.csv | 2.08 aF/(deg/s), 3 mV offset, 100 deg/s only | refused at code 63 |
| microvolts.csv, volts.csv | every output in uV or in V | refused |
| absurd.csv | every output 30 times too large | refused |
| huge_output.csv, huge_rate.csv | 1e300 as an output or as a rate | refused |
| repeated_column.csv | output_mv twice in the header | refused |

`population.csv` lists the 400 parts of the noise study with their best codes. The parts are drawn
once by the generator, and the test draws the reading noise from a fixed seed.
