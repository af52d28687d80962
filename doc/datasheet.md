# HAZEL datasheet

HAZEL reads the sense channel of a z-axis MEMS gyroscope. It takes the two sense electrodes of the
element, converts their differential capacitance change of 2.08 aF per deg/s on a 10 kHz carrier into
a demodulated differential DC voltage, and is trimmed in production to 20.0 mV per 100 deg/s. It is an
analog macro for SKY130 with no logic. It draws about 57 uA from 1.8 V, and 3 nA in power-down (extracted core, gain stage
and trim array, `signoff run signoff/hazel.toml`, Main figures).

The chain is a continuous-time charge amplifier (CSA) with a trimmed MIM feedback array and a MOS
resistive feedback held by a replica-biased generator, an AC-coupled gain stage of 52, a
transmission-gate demodulator clocked by the drive clock, and an RC low-pass.

Every figure below says where it comes from:

- **extracted**: a transistor run with the amplifier core, the gain stage and the trim array from
  their extracted layouts (Magic, capacitance only) and the bias, demodulator, low-pass and overload
  detector as schematics with junction areas and estimated wire loads. Runs named at a commit before
  fcafb78 had the core alone extracted, and `make mc` and `make sweeps` also had Cf0 of 90 cells.
- **schematic**: a transistor run with every block as a schematic, or a run of the low-pass alone,
  which is not drawn.
- **model**: the Python model of the chain (hazel/model.py), with its parameters from block runs at
  the same corner.

The runs are named by their command. `signoff run signoff/hazel.toml` is the run at commit fcafb78 (in `.ci/run` on a clean clone),
and `make mc` and `make sweeps` are the runs at the commits recorded under doc/sweeps/, with every
value they gave. The output low-pass figures come from the model bench inside that sign-off run.
Noise comes from ngspice's .noise. The
demodulator is a clocked circuit and ngspice has no periodic noise analysis, so every noise figure
after the demodulator is an estimate from .noise.

The model takes Cf, the gains and the poles from an .ac run of the whole chain at the same corner, and
the low-pass from a copy of hazel_lpf in the same deck. Its agreement with a chain transient (row
model_agreement) therefore checks the demodulator, which the .ac run does not exercise. It cannot see
a fault ahead of the demodulator, because the model's Cf and gain come from the chain's own .ac, which
moves with the fault. With the trim pins in reverse bit order, for example, the output at code 53
falls by 18 % and the model still agrees with the transient to 0.09 % at tt (`signoff sim
signoff/hazel.toml model --corner tt` by hand on a copy of commit cb6a465 patched with
tests/faults/trim_bits_reversed.patch). Such a fault must be caught by the DC output rows, as
func_level_tt catches this one in the sign-off.

## Main figures

Figures at tt, 1.8 V and 27 C with the nominal 2.08 aF per deg/s sensor, unless a row says
otherwise.

| Figure | Value | Source |
|---|---|---|
| Sensitivity after trim | 20.0 mV per 100 deg/s, within 0.36 % over 100 mismatch samples | extracted core, `make mc` at 75aa393 |
| Sensitivity before trim, code 63 | 18.95 mV per 100 deg/s | extracted, `signoff run signoff/hazel.toml` |
| Sensitivity change over 1.7 to 1.9 V and -20 to 70 C, code held, every process corner | within 0.50 % | extracted, `signoff run signoff/hazel.toml` |
| Input-referred noise at 10 kHz, CSA output | 0.056 aF/rtHz | extracted, .noise, `signoff run signoff/hazel.toml` |
| Input-referred noise at 10 kHz, gain-stage output | 0.061 aF/rtHz | extracted, .noise, `signoff run signoff/hazel.toml` |
| Output noise density at baseband | 9.0 uV/rtHz (0.047 deg/s/rtHz at code 53 of Cf0 of 90 cells) | model, estimate from .noise, `make sweeps` at 75aa393 |
| SNR in 40 Hz at 100 deg/s | 51.2 dB (50.6 dB at ff_hot) | model, `signoff run signoff/hazel.toml` |
| Phase at 10 kHz, CSA and gain stage | -1.68 deg | extracted, `signoff run signoff/hazel.toml` |
| Supply current, clock running, with the 1 uA reference | 57.0 uA | extracted, `signoff run signoff/hazel.toml` |
| Current into vdd with pd high | 0.0026 uA (0.21 uA at ff_hot) | extracted, `signoff run signoff/hazel.toml` |
| Wake-up from pd falling to within 1 % | 1.13 to 1.69 ms over the corners | extracted, `signoff run signoff/hazel.toml` |
| Recovery from a differential 0.5 or 5 pC event (into inp, out of inn) to within 1 %, no host action | 0.35 to 0.58 ms over the corners | extracted, `signoff run signoff/hazel.toml` |
| Start-up from a supply ramp to within 1 % | 0.72 to 1.67 ms over the corners | extracted, `signoff run signoff/hazel.toml` |
| Core area (OTA, both MRC pairs, generator, Cf0, Miller capacitors, hold and reset switches) | 294 um x 246 um | drawn layout, `make gds` |
| Gain stage area | 372 um x 245 um | drawn layout, `make gds` |
| Trim array area | 99 um x 129 um | drawn layout, `make gds` |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | sense electrodes, the CSA's summing nodes, held at vcm (0.70 V at tt) |
| outp, outn | output | demodulated output, +20.0 mV per +100 deg/s after trim (outp minus outn), common mode near 0.70 V, one low-pass leg a side (Output low-pass) |
| clk | input | 10 kHz drive clock, CMOS levels, high while the Coriolis force is positive |
| ibias | input | 1.00 uA reference current into the pin, also in power-down |
| trim0 to trim6 | input | gain trim code, static CMOS levels, trim6 is the MSB |
| pd | input | power-down, static CMOS level, high turns the macro off (Power-down and overload recovery) |

## Operating conditions

| Condition | Range | Tested with |
|---|---|---|
| Supply | 1.7 to 1.9 V, ripple at the drive frequency up to 10 mV peak | corners at 1.7, 1.8 and 1.9 V, 10 mV peak of 10 kHz |
| Temperature | -20 to 70 C | corners at -20, 27 and 70 C |
| Reference current | 1.00 uA into ibias, within plus or minus 10 % | 0.9, 1.0 and 1.1 uA from a source with 100 Mohm across it |
| Clock | 10 kHz, 49 to 51 % duty, CMOS levels | 49, 50 and 51 % from a 1 kohm source, 10 ns edges |
| Sensor | 6.20 pF static a side, 1.66 to 2.50 aF per deg/s, 12 kHz sense resonance | Q = 200 |
| Proof-mass bias | 5.00 V below the nominal vcm (-4.30 V) | 10 kohm and 100 nF |
| Pads | | 1.5 pF and ESD junctions a side |
| Output load | high impedance, at most a few pF | 1 pF a side |

## Output low-pass

The demodulator's outputs reach outp and outn through a res_high_po leg each, with MIM across the
outputs (hazel_lpf). The low-pass is not drawn, so every figure below comes from the schematic
low-pass at the corner's temperature and res and cap corner. The model bench measures it on a copy
of hazel_lpf in its block deck. An operating point with 5 mV on each output gives each leg, and a
1 kHz .ac gives the capacitance across the outputs, which holds the MIM and the legs' own share to the
substrate. The same deck gives the corner of the chain's own low-pass, which agreed with the copy's
within 0.2 % at every corner.

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Leg resistance, each side | 3.99 Mohm | 4.30 Mohm | 3.60 Mohm | schematic |
| Differential source resistance, both legs | 7.97 Mohm | 8.60 Mohm | 7.20 Mohm | schematic |
| Capacitance across the outputs | 9.59 pF | 10.78 pF | 8.46 pF | schematic |
| Corner, no load | 2.08 kHz | 1.72 kHz | 2.61 kHz | schematic |
| Corner with 1 pF on each output | 1.98 kHz | 1.64 kHz | 2.46 kHz | schematic |
| 20 kHz ripple at 100 deg/s, code 53, 1 pF on each output | 2.51 mV p-p | 1.76 mV p-p | 3.70 mV p-p | model, schematic low-pass |
| The same from the chain transient | 2.50 mV p-p | 1.76 mV p-p | 3.69 mV p-p | extracted core, schematic low-pass |

Every figure is from the model bench of `signoff run signoff/hazel.toml` at commit 173b915, one run a
corner. The model's ripple is the second harmonic of the demodulated carrier, 4 / (3 pi) of its
amplitude, through the first-order low-pass. The transient's is the 20 kHz component of outp - outn
over the last 0.5 ms of the same bench's chain transient. The ripple scales with the signal, so a
trimmed part shows 2.2 to 3.3 mV p-p at 100 deg/s over the corners (scaled by hand from the same runs).

A capacitive load C_L on each output moves the corner to 1 / (2 pi Rs (C + C_L / 2)), with Rs the
differential source resistance and C the capacitance across the outputs. A resistive load R across
the outputs divides the output by R / (R + Rs), so the output must be read by a high-impedance input
such as a sampling ADC or a buffer.

## Connecting the sensor

```
                 +--------- inp  (C(inp) = 6.20 pF + dC/2)
 proof mass -----+
 vcm - 5.00 V    +--------- inn  (C(inn) = 6.20 pF - dC/2)

 drive clock --------------- clk  (high while the Coriolis force is positive)
```

The sense electrodes connect straight to inp and inn. The CSA holds both at vcm, 0.70 V at tt. vcm is
the 1 uA reference through a res_high_po resistor, so it follows the poly's temperature coefficient,
about plus or minus 16 mV over the temperature range (by hand from the kit's tc1). The proof mass is
biased 5.00 V below the nominal vcm from a low-impedance source. The detection bias VB (vcm minus the proof mass)
sets the gain directly, so a 1 % error in it is a 1 % gain error before trim, and its drift after trim
adds to the sensitivity drift one for one.

For a positive rate the capacitance at inp rises while clk is high, that is
C(inp) - C(inn) = S x rate x cos(wt) with clk high for cos(wt) > 0, and outp - outn is positive. The
clock's phase against the Coriolis signal matters twice. An error of p degrees scales the output by
cos(p), and it lets the quadrature signal through as sin(p) of its amplitude. The chain's own phase at
10 kHz (Main figures) stays within 1 deg of its typical value over the corners and mismatch
(extracted, `make sweeps`).

## Clock, supply and reference tolerance

The demodulator multiplies the gain stage's output by the clock's sign. At exactly 50 % duty a DC
offset at its input averages out, and at a duty d it leaves (2 d - 1) of itself at the output. That
offset is four times the gain OTA's input offset and the MRC strings' leakage drop, because of the
divider that feeds the MRC, so the gain OTA has a 1280 um2 input pair and large loads. Its spread
over 30 mismatch samples is held to 3.3 mV rms at every corner (row demod_offset), which keeps
3 sigma of the output at 1 % off duty inside 0.2 mV. The table gives what a wearable's clock, supply
and reference do to the output, from `signoff run signoff/hazel.toml` (extracted).

| Condition | Output | Row |
|---|---|---|
| Clock at 49 and 51 % duty, zero rate, 5 mismatch samples at each corner | -0.088 to +0.088 mV (limit plus or minus 0.2 mV) | duty_zero |
| Clock stopped high, zero rate, 5 mismatch samples at each corner | -4.4 to +0.4 mV, the offset at the demodulator's input | clock_stopped (printed) |
| The same over 30 mismatch samples at each corner | 1.85 mV rms at tt, 1.86 at ss_cold, 2.06 at ff_hot (limit 3.3 mV) | demod_offset |
| 10 mV peak of 10 kHz on vdd at 0 and 90 deg from the clock, zero rate | 0.018 mV at tt, 0.030 mV at ss_cold, 0.019 mV at ff_hot, at most 0.036 mV over 5 samples at tt (limit 0.05 mV, root sum of squares of both phases) | psrr_dc, psrr_dc_mc |
| ibias at 0.9 and 1.1 uA, +100 deg/s, code 63 | -1.70 to +1.53 % against 1.00 uA (limit plus or minus 3 %) | ibias_range |

Over the draw of `--seed 31`, which no bench uses (`signoff sim signoff/hazel.toml clock_stopped
gainstage psrr --seed 31` at the three corners, fcafb78), the offset at the demodulator was 1.98 mV
rms at ss_cold and 2.90 mV rms at ff_hot. At tt 2 of its 30 operating points fell back to a
transient that ended with the reset high and gave no figure (Design review of the plan, MD-12).
On the draw of `--seed 23` it had been 6.9 to 8.2 mV rms at a1adce9 and 2.3 to 2.9 mV rms at
173b915, after the gain stage's divider went from 8 to 4 with C1 and C2 doubled (Design failures,
Gain stage). The supply row's in-phase part comes mostly from ripple on vcm, which the CSA's outputs
carry in common mode and every imbalance between the two halves turns into a differential signal.
With the gain stage and trim array drawn it reached 0.131 mV at ss_cold, until the bias block's pass
switch from the ibias pin was made an lvt device: barely on at ss_cold, it had let the pin, and with
it the reference current, follow the supply (Design failures, Drawn gain stage and trim array). A
stopped clock shows up as a zero-rate output of a few millivolts, not as silence. The
reference current sets vcm and so the detection bias VB, which is why the output follows it by about
a seventh. The trim takes out the part present at test, and a later change of the reference current
moves the sensitivity by that seventh of its own change. With 1.1 uA at ss_cold, where vcm is highest
and the supply lowest, every biased transistor keeps at least 52.6 mV between vds and vdsat (row
sat_margin, the least at the CSA's fold sinks). The lower units of the self-cascodes, the triode feet
of the OTA's cascode-bias stacks and the sinks of its cascode-bias branches work in triode by design
and are not counted.

## Power-down and overload recovery

### Power-down

A high level on pd turns the macro off. Every bias current stops, and the demodulator's clock buffer
holds its phase, so nothing toggles while clk keeps running. The reference current stays connected:
in power-down the ibias pin is switched from the reference mirror into the vcm resistor string, so
the pin never floats and vcm stays at its running value. Switches then hold the CSA's summing nodes,
its outputs, the MRC control voltage vc, the generator's string and replica and the whole gain-stage
network at vcm, and every current source's gate off. On waking, nothing has to come back through the
slow start-up of the CSA's input common mode.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| Current into the vdd pin with pd high | 0.0026 uA | 0.0031 uA | 0.21 uA | idd_pd (0.1 uA at tt), idd_pd_corners (1 uA) |
| Reference current in power-down | 1 uA into ibias, to vss through the vcm string | | | |
| Wake-up from pd falling to the output within 1 % at +100 deg/s | 1.38 ms | 1.69 ms | 1.13 ms | wake_up (3 ms) |
| Start-up with the reference current 2 ms after the supply ramp, from the ramp | 3.15 ms | 3.64 ms | 2.69 ms | startup_late_ibias (10 ms) |

Figures from `signoff run signoff/hazel.toml` (extracted).

pd is a static CMOS level. The hold timer keeps the reset asserted for about 60 us after pd falls,
while the bias comes up, and the output then settles through the low-pass. The wake-up bench starts
from every node voltage of a run that powers down from the running state, with the tails of the
generator's two amplifiers, the only nodes that set a current and are not held, at vss and at vdd in
turn. The figures are the worse of the two. A supply ramp with pd low starts the same way: the timer
holds the reset until the reference current has charged it, so a late reference current only delays
the start.

### Overload recovery

A detector on the gain stage's outputs trips when they are more than about 0.7 V apart, twice the
largest swing in the linear range. A trip asserts a reset that turns the CSA into a unity-gain
follower, which takes up the charge of the event, and shorts the gain stage's MRCs, so that its
input and feedback capacitors recharge through the output divider in about 4 us. The reset
is held for about 60 us after the outputs are back in range, and the output then settles through the
low-pass. No action from the host is needed.

| Event at +100 deg/s, into inp and out of inn within 20 us | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| 0.5 pC, output back within 1 % of its value before | 0.47 ms | 0.57 ms | 0.35 ms | overload (3 ms) |
| 5 pC | 0.47 ms | 0.58 ms | 0.44 ms | overload (3 ms) |
| 0.5 pC with the detector blind, error 10.5 ms after the event | +0.71 %, back within 1 % after 9.1 ms (its largest excursion 79 mV) | | | overload_open (printed) |
| 5 pC with the detector blind | -5.9 %, not back within 1 % (its largest excursion 255 mV) | | | overload_open (printed) |

Figures from `signoff run signoff/hazel.toml` (extracted). The 60 us hold and the 0.7 V threshold are the detector's design figures (a 5 nA source
recharging a 1 pF hold node; the pair's degeneration against its tail current), not rows.

![Overload recovery](overload.png)

Output after the two events at tt, with the detector and with its inputs tied to vcm
(`python3 tools/sweeps.py overload` from the sign-off run's overload and overload_open benches).

The detector leaves the linear range alone. At +300 deg/s with ten times full-scale quadrature, the
largest swing the chain is specified for, it did not trip at any corner (row overload_false), and the
output's change from zero rate is three times that at +100 deg/s within 0.08 % (row quad_rate_linear,
limit 1 %). The threshold follows the reference current and the poly, about 0.7 V differential at tt.
A trip needs one side of the detector cut off while the other conducts, so both outputs high together,
which the gain stage can reach only with its summing nodes above its input range, is not a trip. A
common-mode charge event (the same charge into both inputs) is not detected, and a 5 pC one can take
longer than 3 ms to come back within 1 % (extracted blocks at tt and ss_cold, top-level decks outside the
sign-off, Design failures). At tt and ss_cold the gain stage does not leave the state with
both outputs high by itself, and a pd pulse brings it back.

## Trim procedure

The part is trimmed at 27 C and 1.8 V with a known rate. The feedback capacitance is
Cf = Cu (80 + code) with Cu one 12 fF cell, so 1/vout is a straight line in the code. The procedure
measures at the nominal code 63, the middle of the array, guesses a code from the nominal ratio,
measures there, solves the straight line through both points, and steps one code at a time until the
error is within half a code step or changes sign. Every code it uses is read at the same rates as
code 63, which include 0 deg/s or two rates, so the offset comes out at each code. Each reading must
carry at most 0.05 mV rms of noise, for example the mean of four readings of the chip's 70 uV rms in
40 Hz. It usually needs two to four codes. The command is
`python3 -m hazel.trim procedure --readings part.csv --record part.json`. Production trim describes
the readings file, the record and every check on the readings, and works through an example
(Production trim, Example).

The sign-off's trim and drift benches run the same procedure with the chain in ngspice as the tester.
Their figures are the rows on the sensitivity after trim and with the code held in Results over
corners.

## Results over corners

Every row of the specification and the project's own rows, from `signoff run signoff/hazel.toml` at
commit fcafb78, which ended in SIGNOFF PASS with every row met. The amplifier core, the gain stage and
the trim array are their extracted layouts, the other blocks are schematics, and the model rows come
from the model bench at each corner. Where a row runs over mismatch samples or conditions, the cell
gives the range. A second row on the same figure with the same values (a stretch bar, the other side
of a spread) is not repeated. The table was written by `python3 tools/sweeps.py corners` from that
run's spec/values.csv.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| DC output (outp - outn) at +100 deg/s, nominal code, transistors | at least 18, at most 22 | mV | 18.95 |  |  | extracted |
| DC output at zero rate over mismatch, nominal code, transistors | at least -0.2, at most 0.2 | mV | -0.0001022 to 2.959e-05 |  |  | extracted |
| DC output at +100 deg/s before trim, every corner, transistors | at least 14, at most 26 | mV | 18.95 | 16.05 | 22.48 | extracted |
| DC output at zero rate, every corner, transistors | at least -0.2, at most 0.2 | mV | 7.438e-07 | -5.679e-06 | 1.727e-06 | extracted |
| sensitivity error after trim at 27 C and 1.8 V, every process corner over mismatch, transistors | at least -1, at most 1 | % | -0.2876 to 0.2859 | -0.4127 to 0.2382 | -0.2807 to 0.0661 | extracted |
| sensitivity error after trim for a sensor of 1.66 and 2.50 aF/(deg/s), transistors | at least -1, at most 1 | % | -0.2798 to 0.2546 | -0.4333 to 0.2819 | -0.1925 to 0.3526 | extracted |
| sensitivity change with the code found at 27 C and 1.8 V held, over supply and temperature, transistors | at least -3, at most 3 | % | -0.3274 to 0.4742 | -0.3562 to 0.5003 | -0.2636 to 0.3875 | extracted |
| phase at 10 kHz at the typical corner, extracted core, gain stage schematic | printed | deg | -1.68 |  |  | extracted |
| largest phase at 10 kHz over the corners; judged by the goal phase_above_typ | at most 180 (stretch) | deg | -1.68 | -1.834 | -1.667 | extracted |
| input-referred noise at 10 kHz, extracted core, worst corner | at most 0.1 | aF/rtHz | 0.05573 | 0.04992 | 0.06051 | extracted |
| mean supply current from a transient, clock running, transistors | at most 60 | uA | 56.99 |  |  | extracted |
| SNR in 40 Hz at a 100 deg/s input, model | at least 43 | dB | 51.2 | 51.95 | 50.64 | model |
| model sensitivity against the transistor chain at the same corner and code | at least -2, at most 2 | % | 0.1083 | 0.0944 | -0.0566 | model |
| phase margin of the charge amplifier's differential loop | at least 45 | deg | 104.7 | 107.2 | 102.6 | extracted |
| phase margin of the charge amplifier's common-mode loop | at least 45 | deg | 70.97 | 68.92 | 79.83 | extracted |
| phase margin of the gain stage's differential loop | at least 45 | deg | 96.71 | 101.7 | 92.89 | extracted |
| phase margin of the gain stage's common-mode loop | at least 45 | deg | 64.02 | 69.12 | 56.21 | extracted |
| phase margin of the MRC control generator's replica loop | at least 45 | deg | 63.23 | 58.35 | 68.08 | extracted |
| time from the supply ramp until the output at +100 deg/s stays within 1% of its final value | at most 10 | ms | 1.187 | 1.669 | 0.715 | extracted |
| trim code found for a sensor of 1.66 and 2.50 aF/(deg/s) at 27 C and 1.8 V, over mismatch | at least 6, at most 121 |  | 27 to 84 | 11 to 59 | 47 to 115 | extracted |
| start-up as the locked row, with the reference current arriving 2 ms after the supply ramp | at most 10 | ms | 3.152 | 3.636 | 2.69 | extracted |
| output error 10.5 ms after the event with the overload detector blind (printed) | printed | % | -5.917 to 0.7057 |  |  | extracted |
| detector events at +300 deg/s with 10 times full-scale quadrature | at most 0 |  | 0 | 0 | 0 | extracted |
| output change from zero rate at +300 deg/s against three times that at +100 deg/s, all with 10 times full-scale quadrature | at least -1, at most 1 | % | 0.015 | 0.07592 | 0.01222 | extracted |
| root sum of squares of the zero-rate output's changes with 10 mV of 10 kHz on vdd at 0 and 90 deg | at most 0.05 | mV | 0.01812 | 0.03023 | 0.01846 | extracted |
| as psrr_dc, over mismatch at the typical corner | at most 0.05 | mV | 0.01614 to 0.0355 |  |  | extracted |
| time from a charge event into inp and out of inn until the output is back within 1 % of its value before | at most 3 | ms | 0.474 to 0.4744 | 0.5718 to 0.577 | 0.348 to 0.4406 | extracted |
| time from pd falling until the output at +100 deg/s stays within 1 % of its final value | at most 3 | ms | 1.378 to 1.384 | 1.685 to 1.686 | 1.128 to 1.132 | extracted |
| DC output at +100 deg/s and code 63 with ibias at 0.9 and 1.1 uA against 1.00 uA | at least -3, at most 3 | % | -1.501 to 1.466 | -1.552 to 1.525 | -1.704 to 1.462 | extracted |
| DC output with a quadrature input of 10 times full scale and no rate | at least -10.5, at most 10.5 | mV | -5.208 | -4.976 | -6.057 | extracted |
| DC output with a quadrature input of full scale and no rate, 3 deg as at 10 times | at least -1.05, at most 1.05 | mV | -0.5475 | -0.5111 | -0.6437 | extracted |
| DC output at zero rate with the clock at 49 and 51 % duty, over mismatch | at least -0.2, at most 0.2 | mV | -0.07166 to 0.07166 | -0.07011 to 0.07174 | -0.08765 to 0.08753 | extracted |
| second swing of the CSA outputs' common mode after a 20 nA step, over the first | printed |  | 0.002603 | 0.02192 | 0.004751 | extracted |
| phase margin of the control generator's vcm buffer | at least 45 | deg | 62.74 | 69.31 | 57.1 | extracted |
| change of the sensor's demodulated amplitude from the first to the last 0.5 ms window | at most 0.05 | % | 4.203e-06 |  |  | sensor model alone |
| input-referred noise at 10 kHz from .noise at the gain stage's output | at most 0.1 (stretch) | aF/rtHz | 0.06056 | 0.05557 | 0.06454 | extracted |
| closed-loop gain at 10 kHz of the gain stage loaded by the demodulator and low-pass | at least 51.5, at most 52.5 |  | 51.82 | 51.83 | 51.66 | extracted |
| high-pass corner of the gain stage, 3 dB below its gain at 10 kHz, over mismatch | at most 100 | Hz | 21.41 to 42.4 | 13.59 to 31.19 | 33.11 to 60.01 | extracted |
| largest voltage across an MRC device at the operating point | at most 5 | mV | 0.04414 | 0.01777 | 2.601 | extracted |
| least vds - vdsat of a biased transistor at the operating point, ss_cold with ibias 1.1 uA | at least 50 | mV |  | 52.63 |  | extracted |
| current into the macro's vdd pin with pd high, from a transient | at most 0.1 | uA | 0.002633 |  |  | extracted |
| current into the macro's vdd pin with pd high, every corner | at most 1 | uA | 0.002633 | 0.003129 | 0.2101 | extracted |
| DC output at zero rate with the clock stopped high, over mismatch (printed) | printed | mV | -3.581 to -0.494 | -3.539 to -0.5159 | -4.376 to 0.3676 | extracted |
| standard deviation over 30 mismatch samples of the DC output with the clock stopped high | at most 3.3 | mV | 1.854 | 1.857 | 2.063 | extracted |

The phase at 10 kHz spreads +0.01 and -0.15 deg about its typical value over the corners (limit plus
or minus 3 deg). The same run applied the three planted circuit faults to copies and saw each
caught: trim pins in reverse bit order fail the typical DC output, a demodulator switch on the
wrong clock phase fails the model's agreement with the transistors, and the overload detector's
comparators drawn with the whole tail current as their reference fail overload_false.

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

- **Output ripple.** The demodulated signal leaves a 20 kHz ripple at the output (Output low-pass).
  The gain stage's output offset, four times the OTA's own because of the divider that feeds its
  MRC, is chopped by the demodulator into a 10 kHz ripple. For the largest offset of the
  clock_stopped row (5.9 mV) the model's expression for it, 2 (4 / pi) V |H(10 kHz)|, gives about
  3 mV peak to peak at tt (scaled by hand from the model bench's 2.3 mV for 4.6 mV at d03ff5c). The DC output is not affected at 50 % duty. A reading circuit must average
  over whole clock periods or filter further.
- **Quadrature.** Quadrature of ten times the full-scale signal leaks into the DC output well within
  the 10.5 mV that 3 deg of phase error would give (Results over corners).
- **Noise.** The gain stage adds 0.022 to 0.024 aF/rtHz of its own against the CSA's 0.050 to
  0.061 (model bench of `signoff run signoff/hazel.toml`), little because its input pair is large. The specification's noise row is
  taken at the CSA's output. The SNR is computed from the gain stage's output.
- **Start-up.** The CSA's input common mode is reached through the MRC, which turns on exponentially
  while the input is low, so the output settles within 1 % well inside the 10 ms limit (Main figures).
- **Overload.** After a charge event that trips the detector, the output is near zero while the
  reset is held and comes back through the low-pass, within 1 % in 0.38 to 0.58 ms (Overload
  recovery). The macro gives no flag for that time, so a host that must not use such readings has to
  recognise them itself, for example by a jump of the output towards zero.
- **Power-down.** The reset is also held for about 60 us after pd falls, so the output is near zero
  at first and reaches its value within 1.2 to 1.7 ms (Power-down). The trim pins and the clock may
  stay driven in power-down.
- **Extraction.** Magic's extraction adds about 0.35 fF across each MIM cell of Cf0, which lowers the
  untrimmed sensitivity by 3.4 % against the schematic at tt (the runs recorded in Design failures,
  Drawn core). The trim absorbs it.

## Layout

![Amplifier core layout](core_layout.png)

![Gain stage layout](gain_layout.png)

![Trim array layout](trim_layout.png)

| Block | Contents | Size |
|---|---|---|
| hazel_core | OTA, both MRC pairs, control generator, Cf0, the CSA's hold and reset switches | 294 um x 246 um |
| hazel_gain | C1 and C2 in one common-centroid array, the two-stage OTA with its CMFB, the output divider, the reset and power-down switches | 372 um x 245 um |
| hazel_trimcap | the seven bits in one array with each bit centred, the bit switches and inverters | 99 um x 129 um |

Every port is labelled on metal 3. The bias, demodulator, low-pass and overload detector are not
drawn yet, and every run simulates them as schematics with estimated wire loads. The coupling of
each drawn block into its summing nodes is listed against the plan's budgets in the Layout record.
