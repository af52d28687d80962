# HAZEL datasheet

HAZEL reads the sense channel of a z-axis MEMS gyroscope. It takes the two sense electrodes of the
element, converts their differential capacitance change of 2.08 aF per deg/s on a 10 kHz carrier into
a demodulated differential DC voltage, and is trimmed in production to 20.0 mV per 100 deg/s. It is an
analog macro for SKY130 with no logic. It draws about 50 uA from 1.8 V.

The chain is a continuous-time charge amplifier (CSA) with a trimmed MIM feedback array and a MOS
resistive feedback held by a replica-biased generator, an AC-coupled gain stage of 52, a
transmission-gate demodulator clocked by the drive clock, and an RC low-pass.

Every figure below says where it comes from:

- **extracted**: a transistor run with the amplifier core from its extracted layout (Magic,
  capacitance only) and the other blocks as schematics with junction areas and estimated wire loads.
- **schematic**: a transistor run with every block as a schematic.
- **model**: the Python model of the chain (hazel/model.py), with its parameters from block runs at
  the same corner.

The runs are named by their command. `signoff run signoff/hazel.toml` is the run at commit 26a5939,
and `make mc` and `make sweeps` are the runs at commit fda8f6e recorded in doc/sweeps/, with every
value they gave. Noise comes from ngspice's .noise. The demodulator is a clocked circuit and ngspice
has no periodic noise analysis, so every noise figure after the demodulator is an estimate from
.noise.

## Main figures

Figures at tt, 1.8 V and 27 C with the nominal 2.08 aF per deg/s sensor, unless a row says
otherwise.

| Figure | Value | Source |
|---|---|---|
| Sensitivity after trim | 20.0 mV per 100 deg/s, within 0.35 % over 100 mismatch samples | extracted, `make mc` |
| Sensitivity before trim, code 53 | 19.28 mV per 100 deg/s | extracted, `signoff run signoff/hazel.toml` |
| Sensitivity change over 1.7 to 1.9 V and -20 to 70 C, code held, every process corner | within 0.6 % | extracted, `signoff run signoff/hazel.toml` |
| Input-referred noise at 10 kHz, CSA output | 0.056 aF/rtHz | extracted, .noise, `signoff run signoff/hazel.toml` |
| Input-referred noise at 10 kHz, gain-stage output | 0.081 aF/rtHz | extracted, .noise, `signoff run signoff/hazel.toml` |
| Output noise density at baseband | 11.1 uV/rtHz (0.058 deg/s/rtHz) | model, estimate from .noise, `make sweeps` |
| SNR in 40 Hz at 100 deg/s | 48.8 dB | model, `signoff run signoff/hazel.toml` |
| Phase at 10 kHz, CSA and gain stage | -0.85 deg | extracted, `signoff run signoff/hazel.toml` |
| Supply current, clock running, with the 1 uA reference | 50.4 uA | extracted, `signoff run signoff/hazel.toml` |
| Start-up from a supply ramp to within 1 % | 1.24 ms (1.72 ms at ss_cold) | extracted, `signoff run signoff/hazel.toml` |
| Core area (OTA, both MRC pairs, generator, Cf0) | 285 um x 224 um | drawn layout, `make gds` |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | sense electrodes, the CSA's summing nodes, held at vcm (0.75 V) |
| outp, outn | output | demodulated output, +20.0 mV per +100 deg/s after trim (outp minus outn), common mode near 0.75 V, 3.7 Mohm source resistance a side |
| clk | input | 10 kHz drive clock, CMOS levels, high while the Coriolis force is positive |
| ibias | input | 1.00 uA reference current into the pin |
| trim0 to trim6 | input | gain trim code, static CMOS levels, trim6 is the MSB |

## Operating conditions

| Condition | Range | Tested with |
|---|---|---|
| Supply | 1.7 to 1.9 V | corners at 1.7, 1.8 and 1.9 V |
| Temperature | -20 to 70 C | corners at -20, 27 and 70 C |
| Reference current | 1.00 uA into ibias | 1 uA source with 100 Mohm across it |
| Clock | 10 kHz, 50 % duty, CMOS levels | 1 kohm source, 10 ns edges |
| Sensor | 6.20 pF static a side, 1.66 to 2.50 aF per deg/s, 12 kHz sense resonance | Q = 200 |
| Proof-mass bias | 5.00 V below vcm (-4.25 V) | 10 kohm and 100 nF |
| Pads | | 1.5 pF and ESD junctions a side |
| Output load | high impedance, at most a few pF | 1 pF a side |

The output is the low-pass capacitor behind two 3.7 Mohm legs. A resistive load R across the outputs
divides the output by R / (R + 7.4 Mohm), so it must be read by a high-impedance input such as a
sampling ADC or a buffer.

## Connecting the sensor

```
                 +--------- inp  (C(inp) = 6.20 pF + dC/2)
 proof mass -----+
 vcm - 5.00 V    +--------- inn  (C(inn) = 6.20 pF - dC/2)

 drive clock --------------- clk  (high while the Coriolis force is positive)
```

The sense electrodes connect straight to inp and inn. The CSA holds both at vcm, 0.75 V at tt. vcm is
the 1 uA reference through a res_high_po resistor, so it follows the poly's temperature coefficient,
about plus or minus 17 mV over the temperature range (by hand from the kit's tc1). The proof mass is
biased 5.00 V below the nominal vcm from a low-impedance source. The detection bias VB (vcm minus the proof mass)
sets the gain directly, so a 1 % error in it is a 1 % gain error before trim, and its drift after trim
adds to the sensitivity drift one for one.

For a positive rate the capacitance at inp rises while clk is high, that is
C(inp) - C(inn) = S x rate x cos(wt) with clk high for cos(wt) > 0, and outp - outn is positive. The
clock's phase against the Coriolis signal matters twice. An error of p degrees scales the output by
cos(p), and it lets the quadrature signal through as sin(p) of its amplitude. The chain's own phase at
10 kHz is -0.85 deg at tt and stays within 1 deg of it over the corners and mismatch (extracted,
`make sweeps`).

## Trim procedure

The part is trimmed at 27 C and 1.8 V with a known rate. The feedback capacitance is
Cf = Cu (90 + code) with Cu one 12 fF cell, so 1/vout is a straight line in the code. The procedure
measures at code 53, guesses a code from the nominal ratio, measures there, solves the straight line
through both points, and steps one code at a time until the error changes sign, keeping the better of
the last two codes. It usually needs two to four measurements. The sensitivity at a code is the output
per 100 deg/s, with a reading at rate 0 subtracted as the offset where there is one.

The tester's readings are a CSV file with the columns code, rate_dps and output_mv:

```
code,rate_dps,output_mv
53,0,0.0827
53,100,16.6864
29,0,0.0349
29,100,19.9820
28,0,0.0716
28,100,20.1840
```

```
$ python3 -m hazel.trim procedure --readings part.csv --record part.json
code = 29
predicted_err_pct = -0.2644
sens_err_pct = -0.2644
verdict = pass
```

In this example (a synthetic part with the MIM at its high corner, from
tests/cases/trim/high_208_noisy.csv) code 53 reads 16.60 mV. The first guess is 29, code 29 reads
19.95 mV and code 28 reads 20.11 mV, so the error changes sign and 29 is kept. The record (JSON) holds
the code, the predicted and measured errors, every reading and the verdict, which passes within
plus or minus 1 %. The command exits 0 on a pass, 3 on a fail with the record written, and 1 with no
record when the readings cannot be used (a missing column, text or NaN in a number, readings in V,
the wrong polarity, readings that do not fall with the code, codes outside 0 to 127, or one code and
rate read twice with different results). doc/trim.md describes the file, the record and every check.

The sign-off's trim and drift benches run the same procedure with the chain in ngspice as the tester.
Over 100 mismatch samples at tt the chosen codes were 47 to 49 and every error was within 0.35 %
(extracted, `make mc`).

## Results over corners

Every row of the specification and the project's own rows, from `signoff run signoff/hazel.toml` at
commit 26a5939, which ended in SIGNOFF PASS. The amplifier core is the extracted layout, the other
blocks are schematics, and the model rows come from the model bench at each corner. Where a row runs
over mismatch samples or conditions, the cell gives the range. A second row on the same figure with
the same values (a stretch bar, the other side of a spread) is not repeated. The table was written by
`python3 tools/sweeps.py corners` from that run's spec/values.csv.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| DC output (outp - outn) at +100 deg/s, nominal code, transistors | at least 18, at most 22 | mV | 19.28 |  |  | extracted |
| DC output at zero rate over mismatch, nominal code, transistors | at least -0.2, at most 0.2 | mV | -0.001806 to 0.004106 |  |  | extracted |
| DC output at +100 deg/s before trim, every corner, transistors | at least 14, at most 26 | mV | 19.28 | 16.29 | 22.96 | extracted |
| DC output at zero rate, every corner, transistors | at least -0.2, at most 0.2 | mV | -7.91e-07 | 7.677e-07 | 1.09e-06 | extracted |
| sensitivity error after trim at 27 C and 1.8 V, every process corner over mismatch, transistors | at least -1, at most 1 | % | -0.1624 to 0.2341 | -0.232 to 0.3121 | -0.1125 to 0.2925 | extracted |
| sensitivity error after trim for a sensor of 1.66 and 2.50 aF/(deg/s), transistors | at least -1, at most 1 | % | -0.4002 to 0.2562 | -0.3447 to 0.3129 | -0.0848 to 0.3317 | extracted |
| sensitivity change with the code found at 27 C and 1.8 V held, over supply and temperature, transistors | at least -3, at most 3 | % | -0.3739 to 0.5271 | -0.4273 to 0.551 | -0.3419 to 0.4972 | extracted |
| phase at 10 kHz at the typical corner, extracted core, gain stage schematic | printed | deg | -0.8526 |  |  | extracted |
| largest phase at 10 kHz over the corners; judged by the goal phase_above_typ | at most 180 (stretch) | deg | -0.8526 | -1.057 | -0.4888 | extracted |
| input-referred noise at 10 kHz, extracted core, worst corner | at most 0.1 | aF/rtHz | 0.05605 | 0.0508 | 0.06172 | extracted |
| mean supply current from a transient, clock running, transistors | at most 60 | uA | 50.42 |  |  | extracted |
| SNR in 40 Hz at a 100 deg/s input, model | at least 43 | dB | 48.75 | 48.54 | 48.84 | model |
| model sensitivity against the transistor chain at the same corner and code | at least -2, at most 2 | % | 0.1105 | 0.082 | -0.0585 | model |
| phase margin of the charge amplifier's differential loop | at least 45 | deg | 119.7 | 117.6 | 118.7 | extracted |
| phase margin of the charge amplifier's common-mode loop | at least 45 | deg | 135.9 | 137.5 | 135 | extracted |
| phase margin of the gain stage's differential loop | at least 45 | deg | 122.1 | 121.9 | 120.2 | extracted |
| phase margin of the gain stage's common-mode loop | at least 45 | deg | 77.07 | 82.43 | 70.23 | extracted |
| phase margin of the MRC control generator's replica loop | at least 45 | deg | 63.06 | 58.13 | 67.92 | extracted |
| time from the supply ramp until the output at +100 deg/s stays within 1% of its final value | at most 10 | ms | 1.24 | 1.72 | 0.7876 | extracted |
| change of the sensor's demodulated amplitude from the first to the last 0.5 ms window | at most 0.05 | % | 4.198e-06 |  |  | sensor model alone |
| closed-loop gain at 10 kHz of the gain stage loaded by the demodulator and low-pass | at least 51.5, at most 52.5 |  | 51.71 | 51.73 | 51.64 | extracted |
| high-pass corner of the gain stage, 3 dB below its gain at 10 kHz, over mismatch | at most 100 | Hz | 13.24 to 38.02 | 12.33 to 41.94 | 19.99 to 49.13 | extracted |
| largest voltage across an MRC device at the operating point | at most 5 | mV | 0.03355 | 0.007489 | 2.283 | extracted |
| input-referred noise at 10 kHz from .noise at the gain stage's output | at most 0.1 (stretch) | aF/rtHz | 0.08103 | 0.08331 | 0.07994 | extracted |
| phase margin of the control generator's vcm buffer | at least 45 | deg | 63.02 | 69.64 | 57.34 | extracted |
| DC output with a quadrature input of 10 times full scale and no rate | at least -10.5, at most 10.5 | mV | -2.697 | -2.903 | -1.783 | extracted |
| DC output with a quadrature input of full scale and no rate, 3 deg as at 10 times | at least -1.05, at most 1.05 | mV | -0.2825 | -0.2961 | -0.1909 | extracted |

The phase at 10 kHz spreads +0.36 and -0.20 deg about its typical -0.85 deg over the corners (limit
plus or minus 3 deg). The same run applied the two planted circuit faults to copies and saw both
caught: trim pins in reverse bit order fail the typical DC output, and a demodulator switch on the
wrong clock phase fails the model's agreement with the transistors.

## Curves

![Sensitivity against code](sens_code.png)

Sensitivity against the trim code at tt. The points are transistor runs (extracted), the line is the
model with Cf's step a code taken from block runs at codes 53 and 0 (`make sweeps`).

![Noise density](noise.png)

Left, the input-referred noise density at the CSA's output and at the gain stage's output, at each
corner (extracted, .noise, referred through the model's gain). Right, the model's output noise density
at baseband, the gain stage's output noise folded from the odd harmonics of the clock and shaped by
the low-pass (model, estimate from .noise, `make sweeps`).

![Phase over corners](phase.png)

Phase at 10 kHz through the CSA and gain stage at each corner over five mismatch samples (extracted,
`make sweeps`), with the model's phase at each corner.

![Linearity](linearity.png)

DC output against rate at code 53 and tt. The points are transistor runs at -300, 0, 100 and
300 deg/s (extracted), the line is the model (`make sweeps`). The points lie within 0.005 % of full
scale of a straight line, because the sensor model is linear and the largest swing, about 95 mV
differential peak at the gain stage's outputs, is small.

![Quadrature](quadrature.png)

DC output at zero rate against the quadrature amplitude, in multiples of the full-scale signal
(208 aF), at tt (extracted, `make sweeps`). The dashed lines are the leak of a 3 deg phase error.

## Behaviour to note

- **Output ripple.** The low-pass corner is 2.1 kHz. At 100 deg/s the demodulated signal leaves about
  2.7 mV peak to peak at 20 kHz (model bench at tt, `make sweeps`). The gain stage's output offset, ten times the OTA's own
  because of the T-network that feeds its MRC, is chopped by the demodulator into a 10 kHz ripple of 4
  to 35 mV peak to peak over mismatch (schematic, 40 samples at tt, the run recorded under RV-2 in
  doc/design_review.rst). The DC output is not affected. A
  reading circuit must average over whole clock periods or filter further.
- **Quadrature.** Quadrature of ten times the full-scale signal gives at most -2.9 mV at zero rate
  (extracted, ss_cold, `signoff run signoff/hazel.toml`), within the 3 deg equivalent of 10.5 mV.
- **Noise.** The gain stage adds noise comparable to the CSA's own, mostly flicker noise of its load
  mirror at its input. The specification's noise row is taken at the CSA's output. The SNR is computed
  from the gain stage's output.
- **Start-up.** The CSA's input common mode is reached through the MRC, which turns on exponentially
  while the input is low. The output is within 1 % of its final value 1.72 ms after the supply ramp at
  the slowest corner (extracted, `signoff run signoff/hazel.toml`).
- **Extraction.** Magic's extraction adds about 0.35 fF across each MIM cell of Cf0, which lowers the
  untrimmed sensitivity by 3.4 % against the schematic (19.28 against 19.95 mV at tt, the runs
  recorded in doc/failures.md). The trim absorbs it.

## Layout

![Amplifier core layout](core_layout.png)

The amplifier core (OTA, both MRC pairs, control generator and Cf0) measures 285 um by 224 um. Every
port is labelled on metal 3 at the bottom edge, which faces the pads. The trim array, gain stage,
demodulator, low-pass and bias are not drawn, and every run simulates them as schematics.
