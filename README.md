# HAZEL

HAZEL is a production-trimmed capacitive readout for the sense channel of a z-axis MEMS gyroscope, on
SKY130 at about 103 uW from 1.8 V (57.0 uA at tt, extracted, `signoff run signoff/hazel.toml` at
fcafb78). It turns the sensor's 2.08 aF per deg/s sense capacitance into a
demodulated differential DC voltage of 20.0 mV per 100 deg/s. A continuous-time charge amplifier (CSA)
converts charge to voltage. Its gigaohm DC feedback is a MOS resistive circuit (MRC) whose gate voltage
comes from a replica-biased generator, so the resistance tracks a res_high_po resistor and the CSA's
high-pass pole stays near 300 Hz over temperature. A 7-bit MIM array in the CSA feedback sets the gain in
production, an AC-coupled gain stage of 52 follows, and a transmission-gate demodulator drives an RC
low-pass. A pin pd powers the macro down to nanoamps with its nodes held, and a detector on the gain
stage's outputs resets both stages after a differential overload (charge into one input and out of the
other), with no action from the host. A common-mode charge event is not detected.

```
          C(inp), C(inn)               Cf0 + trim, MRC          C1 = 104 Cu, C2 = 2 Cu, MRC from tap
 pm --||--+-- inp --+   +------------+                 +-------------+   +---------+   +-----+
          |         +-->| CSA OTA    |--- csp/csn ---->| gain stage  |-->| TG      |-->| RC  |--> outp
 pm --||--+-- inn --+   | folded     |                 | two-stage   |   | demod   |   | LPF |--> outn
                        | cascode    |                 | Miller      |   | (clk)   |   +-----+
                        +------------+                 +-------------+   +---------+
                 vc <-- MRC control generator <-- ibias, vcm = I x res_high_po
                 rst <-- overload detector on the gain stage's outputs, hold timer <-- pd
```

## Blocks

| Block | Contents |
|---|---|
| hazel_bias | 1 uA reference mirror, self-cascoded 1 uA sinks for the other blocks, vcm = I x res_high_po (0.70 V at tt) with a 5 pF filter, and the power-down switches: the reference current into the vcm string, every block's bias net to vdd, vc to vcm |
| hazel_ota | CSA amplifier: folded cascode, lvt PMOS input pair at 9 uA a side, CMFB that weighs the input common mode two thirds and the output one third, 0.4 pF Miller capacitors from the outputs to the CMFB's diode node, sink gates on their own port |
| hazel_cf0 | Cf0, 80 cells of 12 fF a side |
| hazel_trimcap | 7-bit array a side, bit k is 2^k cells of 12 fF, transmission gates to the CSA output, off bits to vss; layout/trim.py draws it |
| hazel_mrc | CSA MRC pair, one NMOS a side on the substrate, 0.30 Gohm at vcm |
| hazel_mrc_gain | gain-stage MRC pair, two NMOS in series a side from the output divider's tap, about 5.6 Gohm (22 Gohm of feedback) |
| hazel_mrcgen | replica of 12 MRC units between vcm + 8 mV and vcm - 8 mV, res_high_po string held at vcm by a buffer, two-stage loop amplifier driving vc; in power-down its string and replica are held at vcm and its output stages off |
| hazel_hold | the CSA's hold and reset switches: summing nodes to vcm in power-down, each summing node to its output on a reset |
| hazel_core | OTA, Cf0, both MRC pairs, generator, hold switches; layout/core.py draws it |
| hazel_gain | reset switches across its MRCs, drivers off in power-down, C1 = 104 and C2 = 2 cells of 100 fF, two-stage Miller OTA with class-A output, a 1280 um2 lvt input pair on a 6 uA tail, loads split into a fixed two thirds and a CMFB-steered third under cascodes biased over 0.3 Mohm of poly, 2 Mohm output divider of 4 a side whose tap feeds the MRC and whose centre the CMFB senses; layout/gain.py draws it |
| hazel_demod | clock buffer, whose input stage is a NOR with pd, and four transmission gates |
| hazel_lpf | 4 Mohm res_high_po legs and 9.6 pF of MIM across the outputs |
| hazel_guard | overload detector on the gain stage's outputs (a degenerated pair that trips near 0.7 V differential), the hold timer that keeps rst high for about 60 us after the outputs return or pd falls, and the gain-stage outputs' switches to vcm in power-down |
| hazel_wires | estimated wire loads of the top-level nets between the blocks |
| hazel | the chain, with the pins of the plan |

The gain-stage MRC is its own cell, because the sign-off tool takes one subcircuit a file. The MRC
devices are short (L = 0.25) and small in area, because the kit's BSIM4 charge model gives a large MRC
a negative capacitance across its ends (Design failures, Chain and benches).

The gain stage's MRC sits on a tap that carries a quarter of the output swing, so that the feedback
resistance stays linear with ten times full-scale quadrature at the input (315 mV differential peak at
the outputs). The feedback resistance is four times the MRC's, and with C2 of two cells that keeps
the high-pass corner near 35 Hz. The same divider's centre is the output common mode that the gain
stage's CMFB senses. The gain OTA's offset and the MRC strings' leakage drop appear four times at its
outputs, and the demodulator cancels them only at exactly 50 % clock duty. With a divider of 8 and
one C2 cell they reached 7 to 8 mV rms over 30 mismatch samples, so the divider was halved, C1 and C2
doubled, and the pair and loads made larger. Row demod_offset holds the spread of that offset to
3.3 mV rms at every corner (HAZEL datasheet, Clock, supply and reference tolerance).

## Results

`.ci/run` on a clean clone at commit fcafb78 ended with SIGNOFF PASS for all four configurations:
the chain (signoff/hazel.toml, every row met and the three planted circuit faults caught), the
amplifier core, the gain stage and the trim array (signoff/core.toml, gain.toml and trim.toml, each
with zero DRC errors, an LVS match and its own row on its extracted layout). The chain runs on the
extracted core, gain stage and trim array (Magic, capacitance only, parallel fingers merged). The
bias, demodulator, low-pass and overload detector are schematics with junction areas and estimated
wire loads. The headline figures of that run are below, and the datasheet's table (HAZEL datasheet,
Results over corners) gives every row at each corner with its source.

| Figure | Limit | Worst | Source |
|---|---|---|---|
| DC output at +100 deg/s before trim, code 63 | 14 to 26 mV | 16.05 mV (ss_cold) | extracted |
| Sensitivity error after trim, 5 mismatch samples a corner | -1 to 1 % | -0.41 % (ss_cold) | extracted |
| Trim code for a 1.66 and a 2.50 aF/(deg/s) sensor, 3 samples a corner | 6 to 121 | 11 (ss_cold), 115 (ff_hot) | extracted |
| Sensitivity drift, code held, 1.7 to 1.9 V, -20 to 70 C | -3 to 3 % | 0.50 % (ss_cold) | extracted |
| Input-referred noise at 10 kHz | 0.10 aF/rtHz | 0.061 aF/rtHz (ff_hot) | extracted, .noise |
| SNR in 40 Hz at 100 deg/s | 43 dB | 50.6 dB (ff_hot) | model, noise estimate from .noise |
| Model against transistors, code 63 | -2 to 2 % | 0.11 % (tt) | model against extracted |
| Supply current, clock running, tt | 60 uA | 57.0 uA | extracted |
| Zero-rate output at 49 and 51 % clock duty, 5 samples a corner | -0.2 to 0.2 mV | 0.088 mV (ff_hot) | extracted |
| Offset at the demodulator's input, clock stopped, 30 samples a corner | 3.3 mV rms | 2.06 mV rms (ff_hot) | extracted |
| Zero-rate output change, 10 mV of 10 kHz on vdd at 0 and 90 deg | 0.05 mV | 0.030 mV (ss_cold) | extracted |
| Output at ibias 0.9 and 1.1 uA against 1.0 uA | -3 to 3 % | -1.70 % (ff_hot, 0.9 uA) | extracted |
| Gain stage's loaded gain at 10 kHz | 51.5 to 52.5 | 51.66 (ff_hot) | extracted |
| Gain-stage common-mode phase margin | 45 deg | 56.2 deg (ff_hot) | extracted |
| Current into vdd with pd high | 0.1 uA at tt, 1 uA at every corner | 0.0026 uA (tt), 0.21 uA (ff_hot) | extracted |
| Wake-up from pd falling to within 1 % | 3 ms | 1.69 ms (ss_cold) | extracted |
| Start-up with the reference current 2 ms late | 10 ms | 3.64 ms (ss_cold) | extracted |
| Recovery from 0.5 and 5 pC to within 1 % | 3 ms | 0.58 ms (ss_cold, 5 pC) | extracted |
| Detector events at +300 deg/s with 10 times full-scale quadrature | 0 | 0 | extracted |
| Output at +300 deg/s against three times that at +100 deg/s | -1 to 1 % | 0.076 % (ss_cold) | extracted |

The drawn blocks' own rows, in the same run:

| Configuration | Row | Limit | Worst |
|---|---|---|---|
| signoff/core.toml | core_noise, input-referred noise with Cf0 as the only feedback, the real bias, trim array and gain stage around it | 0.10 aF/rtHz | 0.061 aF/rtHz (ff_hot) |
| signoff/gain.toml | gain_block_loaded, the gain stage alone with its demodulator, low-pass and MRC | 51.5 to 52.5 | 51.68 (ff_hot) |
| signoff/trim.toml | trim_step, the largest step between adjacent codes over Cf, 10 samples a corner | 1.3 % | 1.256 % (ff_hot) |

Noise is input-referred from .noise at the charge amplifier's output, which is not clocked.

The core's planted layout fault, half of the replica row drawn at L = 0.30 um, is caught by LVS. The
gain stage and the trim array have no planted fault of their own yet. One budget of the plan is not
met, and signoff/pending lists it: three nets still reach the core's summing nodes inp and inn with
more than 0.1 fF, through the devices' own drawn geometry (Layout record).

Corners are those of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, res and cap high)
and ff_hot (ff, 1.9 V, 70 C, res and cap low). The crossings that the specification's ranges allow
and two other mismatch draws were run outside CI at commit 75aa393, before the power-down and
overload circuits, and are recorded in Crossed corners and other mismatch draws; they were not rerun
since. The crossings meet every row but one (the whole-stack MRC drop at
ss with hot and high poly, 5.39 mV against 5 mV), and the other draws miss duty_zero (0.253 mV, seed
11) and psrr_dc_mc (0.052 mV, seed 7), which the default seeds meet.
The trim over 100 mismatch samples at tt (`make mc`) is recorded in Trim
over 100 mismatch samples at tt, under doc/sweeps/, from a run at 75aa393 with Cf0 of 90 cells and
the core alone drawn; it was not rerun since.

## Model

`hazel/model.py` is the chain as equations. The CSA gives VB dC / Cf with a high-pass pole from the MRC
and Cf and a first-order closed-loop pole. The gain stage gives its loaded mid-band gain with its own
MRC pole and closed-loop pole. The demodulator gives 2/pi of the amplitude times the cosine of the
phase, and the low-pass is first order. The noise is the MRC's 8kT / (VB^2 R w^2), the OTA's
en Ctot / VB, the gain stage's own noise and the low-pass legs, and the commutator folds the noise of
every odd harmonic of the clock down to baseband with 8 / (pi k)^2.

The model bench (`python3 -m hazel.modelbench`, a command bench) takes the parameters from block runs
at the same corner and mismatch sample. The block runs are an .ac sweep of the whole chain with 1 fF
injected a side, read at the CSA's and the gain stage's outputs, with the clock held high so that the
demodulator and low-pass load the gain stage as in use, .noise at the same two outputs, and a second
.ac sweep at code 0 for Cf's step a code. The low-pass comes from a copy of hazel_lpf in the same deck,
with the benches' 1 pF loads. An operating point with 5 mV on each output gives each leg's resistance,
and a 1 kHz .ac the capacitance across the outputs and the load on each, at the corner's temperature
and res and cap corner. The bench stops with an error when the copy's corner and that of the chain's
own low-pass (from the demodulator's outputs to outp and outn in the first .ac sweep) differ by more
than 2 %. It then runs one chain transient at code 53 and prints `sens_agree_pct`, the model's
sensitivity against that transient, and `snr_db`, the SNR in 40 Hz at 100 deg/s from the folded
noise. The comment lines it prints hold the low-pass and the 20 kHz ripple, from the model and from
the transient. The datasheet gives them per corner (HAZEL datasheet, Output low-pass).

`sens_agree_pct` catches a fault from the demodulator on. The planted fault
`tests/faults/demod_pmos_phase.patch` gives one demodulator switch the wrong clock phase, which the
.ac runs with the clock held high do not see, and the model then disagrees with the transient by
16.9 % at tt (a run by hand of the model bench on a patched copy). It cannot see a fault ahead of the
demodulator, because the model's Cf and gain come from the chain's own .ac, which moves with the
fault. For example, with the trim pins in reverse bit order (`tests/faults/trim_bits_reversed.patch`)
the output at code 53 falls by 18 %, and the model still agrees with the transient to 0.09 % at tt
(`signoff sim signoff/hazel.toml model --corner tt` by hand on a patched copy of commit cb6a465).
Such a fault must be caught by the DC output rows, as `func_level_tt` catches this one in the
sign-off.

The production trim procedure (`python3 -m hazel.trim procedure`) reads tester readings, computes and
verifies a code, and writes a record. The trim and drift benches run the same procedure with the
chain in ngspice as the tester. Production trim describes it, and the HAZEL datasheet is written for
the engineer who integrates the macro.

## Layout

Three blocks are drawn: the amplifier core, the gain stage and the trim array. Each has a short
klayout.db script under layout/ that places rows of devices inside guard rings and joins them with
straight tracks, using the shapes, vias, device rows and rings in layout/draw.py, and each has its
own sign-off configuration (signoff/core.toml, gain.toml, trim.toml) that holds it to zero DRC
errors in the kit's KLayout deck and Magic's rules, an LVS match with its schematic, a
capacitance-only extraction and one row on the extracted block alone. `make gds` writes the GDS
under build/gds (never committed) and `make extract` the merged netlists that the chain benches
simulate. The bias, demodulator, low-pass and overload detector are not drawn yet. The coupling into
the summing nodes of the drawn blocks is listed against the plan's budgets in the Layout record.

### Amplifier core

![hazel_core layout](doc/core_layout.png)

`layout/core.py` draws hazel_core with klayout.db into build/gds/hazel_core.gds (`make gds`; the GDS is
not committed). It places rows of devices inside guard rings in two stacks, with the charge
amplifier's OTA and both MRC pairs on the left, the control generator on the right and Cf0 with the
generator's two MIM capacitors and the CSA's two common-mode Miller capacitors between them. Each row has its own M2 tracks, each stack a channel of M3
columns, and every port is labelled on M3 at the bottom edge, which faces the pads. The core measures
294 um by 246 um (72 447 um2). `signoff run signoff/core.toml` holds it to zero DRC errors in the
kit's KLayout deck and Magic's rules, an LVS match with spice/hazel_core.spice and its five leaf cells,
a capacitance-only extraction, and the core-alone noise row. `layout/plot.py` writes the picture.

Matching follows the devices' roles. The input pair is split into 15 um fingers in ABBA and BAAB rows,
which is common-centroid in both directions, with dummies tied to the tail at the row ends and its own
guard ring. The twelve CMFB units alternate sense and reference, mirrored between the inp and inn
sides, and the 22 sink units alternate between the two folds over two rows with the diode unit in the
middle. The two CSA MRC devices sit in the middle of the generator's twelve replica units, all the same
two-finger island, with a dummy at each end of the row, so the replica tracks the devices it copies.
The gain-stage MRC stacks sit side by side between dummies. Cf0 is 12 rows of 15 places in ABBA row
order inside a full ring of dummy cells tied to vss, with ten places a side at the row ends left
as dummies, so that each side keeps 80 cells with its centroid at the array's centre. The CSA's four hold and reset switches take one
row in their own guard ring under the MRC row, mirrored about its centre (inp's reset and hold
switches, then inn's hold and reset switches, between vss-tied dummies), so both summing nodes see
the same switch junctions. The generator's power-down pull-ups on x and xb sit beside their loads,
and its clamps on bm and n inside the pair's ring.

The left channel is ordered by hand (LEFT_ORDER in the script). The CSA nets run csn, cgp, inp, vss,
inn, cgn, csp, mirrored about a vss column with each OTA gate beside its summing node, so the strap
that joins them at the top level is about 1 um. The gain stage's summing nodes lie between vss
columns, away from the divider taps and from ib_ota, which follows vdd. The tracks under the MRC row
run n, p, csn, inp, vss, inn, csp. Extracted, the two halves' feedback parasitics differ by 1.0 fF
(Design review of the plan, PR-4).
The ports and bridges of vdd, ib_ota, cmfg and cmfb sit at the top edge, so their columns never
cross the summing-node tracks, an M3 plate on vss takes the place of any other column where it
crosses them, and bare vss tracks keep vcm from the OTA gates above the CMFB row. That keeps every
bias and supply net under 0.1 fF at gsp and gsn and leaves only the devices' own couplings at inp and
inn (Layout record).

### Gain stage

![hazel_gain layout](doc/gain_layout.png)

`layout/gain.py` draws hazel_gain, 372 um by 245 um (91 334 um2). C1 and C2 of both sides share one
array of 18 by 12 places of the 6.92 um cell inside a ring of dummy cells tied to vss. The rows
alternate between sp over ip and sn over in in a common-centroid order, C2 takes the four centre
places with each side on a diagonal, and the four spare places at the ends of the centre rows are
dummies. The gaps between rows carry either summing-node tracks or bottom-plate tracks, never both,
and C2's own tracks run between vss strips. Each C2 cell's top-plate connection leaves on the side
away from its bottom tab. The summing nodes leave the array to the right into their own channel
between vss columns, with sp beside gp and sn beside gn, so the level above joins each pair with a
short strap. The input pair is a quad of 20 um fingers in ABBA and BAAB rows with tied dummies. The
fixed loads are placed A B diode B A, each unit as two 16 um halves in two rows, the steered loads
and the CMFB diodes in mirror order with dummies, and the 23 PMOS 12/4 mirror units with the
reference at the centre. The divider is eight units of six 90 um strips, interleaved p1 n1 p2 p1 n1
n2 p1 n1, so both sides' R1 and R2 are drawn from the same units. The CMFB sense capacitors and the
Miller capacitors are single plates beside the array.

### Trim array

![hazel_trimcap layout](doc/trim_layout.png)

`layout/trim.py` draws hazel_trimcap, 99 um by 129 um (12 789 um2). Its 254 cells of 12 fF sit in 16
rows of 16 inside a ring of dummy cells, each row one side, in the order a b b a. In one half of
each side the bits take their places in a nested checkerboard, each level every other free place,
and the other half is its mirror through the centre, so every bit from 1 to 6 has its centroid at
the array's centre; bit 0 sits at the centre and its mirror place is a dummy. The top plates are
joined by an M4 strap along each row to the ina and inb columns on the left. Each cell's bottom plate
drops to an M1 track under its row, with a vss track under the strap's edge, and the tracks run right
to the channel, beside which the switch rows sit on the output side.

The chain benches simulate the extracted blocks. `make extract` takes Magic's netlists from `signoff
extract` and `tools/merge_parallel.py` merges the parallel fingers, strips and cells into instances
with m = N (and the kit's mult = N, so each merged device draws its mismatch as N separate ones would
on average), drops the shorted dummies and keeps every parasitic capacitor. For the core the merged
netlist gave the same chain output as Magic's own to five digits at tt, and one chain transient took
a third of the time.

## Running it

Two commands do all the set-up on a fresh machine; both install the Python packages of
`requirements.txt` first, and the klayout module for the layout script where `$PYTHON_EXE` lacks it.

```
make demo     # the chain at tt: DC output at 0 and +100 deg/s
make check    # pytest, then signoff run on each configuration in signoff/, side by side (what .ci/run calls)
```

Two longer runs are kept out of CI and recorded under doc/sweeps/ with their commit and verdict.
`make mc` trims 100 mismatch samples at tt (tools/mc.toml, about 15 minutes on 8 cores), and
`make sweeps` runs the datasheet's curves (tools/sweeps.toml: sensitivity against code, linearity,
phase over corners and mismatch, quadrature, and the model at every corner) and writes the plots in
doc/.

The project needs `signoff`, the sign-off tool of this workplace, with ngspice, Magic and Netgen, and
the SKY130 kit under `$PDK_ROOT`. `signoff run` holds every figure to the locked rows in `signoff/hazel.limits.toml` and ends
with one verdict line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`. While designing, `signoff sim signoff/hazel.toml BENCH --corner tt`
runs one bench at one corner.

## Benches

Every chain-level bench feeds the inputs through the sensor model (`benches/sensor.spice`: 6.20 pF a
side, the dynamic capacitance through a 12 kHz sense resonance with Q = 200, started on its 10 kHz
steady state, an optional quadrature input 90 deg from the Coriolis signal, the proof mass 5 V below the
nominal vcm through 10 kohm and 100 nF) and a pad model of 1.5 pF with ESD junctions. The sensor's
capacitance change is brought in over the first drive period by a raised cosine, because the operating
point holds no signal charge. The clock comes through 1 kohm with 10 ns edges, ibias from a 1 uA source
with 100 Mohm across it, and each output drives 1 pF. DC figures are means over whole 0.5 ms windows,
and every run uses gmin = 1e-15. The chain bench, and with it the trim, drift and ibias benches,
runs 1.5 ms and reads the window from 1.0 to 1.5 ms. Run to 3 ms, the output at a rate read from that
window was within 0.005 % of the one read from 2.5 to 3.0 ms over the 45 trim and drift conditions of
the sign-off at 6ae0f5f, and within 0.003 % over the 41 chain runs of the sign-off at d03ff5c, whose
zero-rate outputs moved by at most 0.6 uV and whose ibias figure by at most 0.003 percentage points
(extracted core, worked from the runs' saved outputs). The quadrature and supply benches run 1.5 ms
as well. From the saved 3 ms runs of the clean-clone sign-off at 55cfee5, the window from 1.0 to
1.5 ms gave every psrr_dc figure within 0.2 uV of the last window, every quadrature leak within
0.008 mV and every rate_err_pct within 0.011 percentage points. The start-up bench runs 11 ms, so
that a part that settles by the row's 10 ms is still seen, with its final value read from 10.5 to
11 ms; cut at 10 ms, the same runs moved t_ready by at most 0.008 ms.

Every bench but the noise benches and the wake-up run solves with KLU (`.option klu` in the deck).
On the extracted blocks it took about a fifth less CPU than Sparse 1.3 for a chain transient at tt
and gave the same output to 4 nV (ngspice by hand on the signed-off tt deck of 4e00d35), and
`signoff sim` of the start-up, overload, wake-up and trim benches at tt gave the same figures as the
sign-off run at 4e00d35. It also found the operating point of one mismatch sample at tt for which
Sparse 1.3 fell back to a transient that ended with the reset still high. KLU is not used for .noise,
which it breaks, nor for the wake-up run, whose .ic of every node it refuses.

| Bench | Kind | Figures | CPU at one corner |
|---|---|---|---|
| chain | transient, 1.5 ms | vout_mv | half a T |
| trim | command: measure at code 53, guess, measure, solve, step, at 0 and 100 deg/s, each a run of the chain bench | sens_err_pct, code | 4 to 6 runs of about half a T |
| drift | command: trim at 27 C and 1.8 V, hold, measure, runs as in trim | sens_drift_pct | 6 to 8 runs of about half a T |
| quadrature | transient, 1.5 ms, quadrature of 1 or 10 times full scale; with a rate, again at a third of it and at zero; a detector event ends the run and is the only figure printed | quad_leak_mv, gain_dc_mv, trips, rate_err_pct | about 22 s a run, half the 44 s timed at 3 ms |
| phase | .ac | phase_deg | 2 s |
| noise | .noise | noise_af, noise_chain_af | 4 s |
| idd | transient, 1.5 ms, the supply and the macro's own vdd pin | idd_ua, idd_macro_ua | 18 s |
| loops | .ac, Tian's two injections at each break, and a 20 nA common-mode step at the CSA outputs | pm_*_deg, cm_step_ratio | 16 s |
| startup | supply ramp, 11 ms transient, the reference current at once or 2 ms later | t_ready_ms | about 90 s, 11/15 of the 123 s timed at 15 ms |
| wakeup | command: a powered-down run from the running state, then a wake-up run from its node voltages with the generator amplifiers' tails at either rail, pd falling at 0.1 ms, 3.6 ms | t_wake_ms | about 1.3 T |
| overload | transient, 4.5 ms, 0.5 or 5 pC into inp and out of inn in 20 us at 1.5 ms | t_recover_ms | about 1.5 T |
| overload_open | as overload with the detector's inputs on vcm, 12 ms | dev_end_pct, t_recover_ms | about 4 T |
| gainstage | .ac in the chain | gain_cl, hp_pole_hz | 3 s |
| mrc_drop | operating point, ngspice's device listing | mrc_drop_mv, input_cm_mv, sat_margin_mv | 3 s |
| psrr | three 1.5 ms transients at zero rate: ripple at 0 deg, at 90 deg, none | psrr_dc_mv | 3 T |
| ibias | two 1.5 ms transients at +100 deg/s: ibias at 0.9 or 1.1 uA, and at 1.0 uA | ibias_dev_pct | 1 T |
| clock_stopped | operating point with the clock held high | vout_stopped_mv | 3 s |
| sensor_steady | the sensor model alone, 3 ms | ring_pct | 2 s |
| model | command: block runs at codes 53 and 0, one chain transient | snr_db, sens_agree_pct | 30 s |
| core_noise (signoff/core.toml) | .noise of the core alone | noise_af | 4 s |
| gain_block (signoff/gain.toml) | .ac of the gain stage alone, with the bias, MRC, demodulator, low-pass and detector schematics around it | gain_cl | 10 s |
| trim_steps (signoff/trim.toml) | .ac at 10 kHz of the trim array alone at each of the 128 codes; the effective capacitance from each output to its summing node | step_pct, bitN_err_ff | 6 s |

The CPU column is ngspice's user time for the tt deck of the clean-clone run at 1d577d6, one thread a
run. The gain_block and trim_steps figures are the user time of `signoff sim CONFIG BENCH --corner tt
-j 1` for each at d445e0b, signoff's own work included. T, one chain transient on the extracted core, took 29 s alone on an idle machine, against 16 s for
the all-schematic chain of the first cut. The other decks were timed together, eight at once on the
8 cores, so they read a little high; sensor_steady is from the first cut, and model from `signoff sim signoff/hazel.toml model --corner tt` at fda8f6e on an idle machine. The trim count in T is from `signoff sim signoff/hazel.toml trim --corner tt` at ae5dc4b; the drift
count is an estimate from it, because the drift bench was not timed alone. psrr and ibias are counted
in chain transients by construction. `.ci/run` in a clean clone took
925 s of wall time on 8 cores at 1d577d6, 421 s at 3fe1326 and 543 s at 6d0f336, with the layout, its
sign-off and the chain sign-off (the last two on an otherwise idle machine). The power-down and
overload circuits made T about 20 % longer alone and about 50 % longer with eight runs at once (26 to
31 s alone and 39 s with eight at once at d03ff5c, against 21.7 s and 25 s for the deck of b5c3598,
ngspice on the sign-off's saved tt deck). `signoff run signoff/hazel.toml` at d03ff5c took 41 minutes
on 8 cores, and `.ci/run` in a clean clone at 3f57d19 38 minutes, over the 30 that CI is allowed.
Three changes brought it down. The chain bench, and with it the trim, drift and ibias benches, runs
1.5 ms (Benches). A detector event ends a quadrature run, so the planted detector fault is caught in
seconds where it ran three 3 ms transients a corner, and the faults took 106 s instead of 418 s. The
project's rows come longest run first, so the short runs fill the end and all 8 cores stay busy to
the last minute. `.ci/run` in a clean clone at 173b915, with an empty HOME and nothing else on the
machine, took 1754 s of wall time on 8 cores (29 minutes) and ended green with SIGNOFF PASS for both
configurations: the chain's rows took 1582 s, 12 560 s of ngspice runs, a third of them in the trim
bench and a sixth in the drift bench, and its faults 106 s. The same run at 05b7645, which changed
only comments, documents and signoff/pending, took 1689 s and gave the same figures.
With the gain stage and trim array drawn, `.ci/run` in a clean clone at 55cfee5 took 1892 s: the
chain's rows 1730 s, its faults 117 s, and 13 700 s of CPU in all, with the four configurations run
side by side. The drawn blocks add about 6 % of circuit equations to a chain transient, and every
transient and operating-point bench then moved to KLU (Benches). Running the supply and quadrature
benches for 1.5 ms and the start-up bench for 11 ms took the run at fcafb78, with an empty HOME and nothing else on the machine, to 1669 s: the chain's
rows 1494 s, its faults 131 s, 11 960 s of CPU in all.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block; hazel_cf0 and hazel_trimcap are written by tools/capgen.py |
| benches/ | ngspice decks, the sensor model and the shared stimulus |
| hazel/ | measurement code (window means, loop gain, phase, noise, settling, trim steps), the trim procedure, the model and its bench |
| signoff/ | the sign-off configurations (the chain, and each drawn block alone), the locked rows and the pending list |
| layout/ | one layout script a drawn block, their shared drawing helpers (draw.py) and the script that draws the pictures |
| tools/ | the capacitor-array generator, the parallel-device merge of the extracted blocks, the coupling table of the layout record, the crossed-corner, mismatch and sweep configurations and their record writers |
| tests/ | pytest cases; tests/cases holds inputs written here, tests/faults the planted faults |
| doc/ | the datasheet, the trim procedure, the layout record, the design review table, the design failures, the corner and sweep records and the plots |

The block-level decisions are in the subcircuits' comments, the reviews in Design review of the plan,
every failure met on the way in Design failures, and the crossed corners and other mismatch draws in
Crossed corners and other mismatch draws.
