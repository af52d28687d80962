# Design failures

Each entry is a failure met while building HAZEL, with its cause and the fix. Figures are schematic
figures from hand runs of the project's benches at the corner named.

## Chain and benches

**Operating point of the chain unsolvable.** Dynamic gmin, true gmin and source stepping all failed,
and ngspice fell back to a transient start with the summing nodes at -0.47 V. Cause: the kit's ESD
diode cards (diode_pw2nd_05v5, diode_pd2nw_05v5) carry a series resistance of about 1 nohm, which next
to a gigaohm node leaves the matrix beyond double precision. Fix: the pad model's ESD junctions are
the drains of kit MOSFETs with a minimum, long, tied-off channel.

**Pad clamps leaked 100 pA at ff_hot.** The first MOSFET clamps (W = 20, L = 0.5, gate tied off) drew
subthreshold current, which dropped 18.9 mV across the charge amplifier's MRC (mrc_drop bench). Fix:
W = 0.42, L = 4 with a 20 um2 drain, so the junction alone leaks; the drop is now 2.8 mV.

**Sensor resonator beat instead of a steady state.** A parameter in braces inside a B-source expression
is pasted in as text, so `{1 - r*r}*cos(...)` became `1 - r*r*cos(...)` and the force had a large DC
term. Fix: the coefficients are parameters of their own.

**Sensor current was zero.** `ddt()` of the charge in a B-source returned exactly zero after the first
step. Fix: the current is computed from the resonator's velocity state, which is the exact derivative.

**Output of the wrong sign.** At +100 deg/s the first chain gave -23.5 mV. Fix: the demodulator takes
the gain stage's outputs crossed.

**Chain gain 16.6 % high.** The first MRC device (W = 40, L = 10) appears in the kit's BSIM4 charge model
as 0.30 Gohm in parallel with a negative capacitance of 0.25 pF between its ends, which cancelled part
of Cf. With ideal 0.3 Gohm resistors in its place the gain was right to 0.2 %. Fix: small gate areas
(W = 30, L = 0.25, nf = 2 for the charge amplifier, three W = 1, L = 0.25 devices a side for the gain
stage); the transcapacitance is now about 2.5 fF and 0.2 fF a side.

**Start-up took 13.9 ms at tt.** With the CMFB sensing the input alone, the outputs sat at vdd after
power-up. The MRC is then saturated and feeds the input only its weak-inversion current, so the input
crept up and the outputs came down over more than 15 ms, dragging the gain stage's summing nodes with
them through C1. Fix: the output common mode gets a third of the CMFB's weight; start-up is 2.9 ms.

**Input common mode 13.5 mV above vcm at ff_hot.** The first output-weighted sense (devices of unequal
width) shifted the CMFB's balance, and at ff_hot its reference devices ran in triode because the sink
gate voltage was close to their source. The MRC resistance rises exponentially with that offset
(1.4 times here). Fix: equal sense and reference units, sinks made of eleven copies of the reference
diode's own unit and strips (m = 11), and lvt sinks to lower the gate voltage; the offset is now 2.4,
0.4 and 5.3 mV at tt, ss_cold and ff_hot.

**Quadrature current in the operating point.** The quadrature velocity peaks at t = 0, so the first
quadrature deck put a 33 pA DC current through the CSA's MRC in the operating point, and the step that
followed drove the gain stage's output 0.3 V off for milliseconds. `u(time)` in the B-source did not
help, because the operating point was still solved with the current on. Fix: the sensor's capacitance
change is brought in over the first drive period by a raised-cosine envelope (below).

**Signal-dependent offset at the gain stage.** At +100 deg/s the gain stage's outputs carried a
differential DC of -2.65 mV (mean over 2.5 to 3 ms, tt), and none at zero rate, so the demodulator's
input showed alternating peaks. With ideal resistors in both MRC pairs it was still -1.79 mV, so the
MRC was not the cause. Cause: the sensor model starts at its peak displacement, while the operating
point holds no signal charge, so the charge amplifier started a whole peak (0.6 mV) away from its
steady state, and the step decayed through the 300 Hz and 29 Hz high-pass poles. Fix: C(inp) - C(inn)
is multiplied by a raised-cosine envelope over the first 0.1 ms and the current is the exact derivative
of that product. The gain stage's DC at +100 deg/s is now -0.005 mV and the chain's window means agree
to 0.001 mV from the third window on.

**Loop bench out of step with the top level.** benches/loops.spice fed the demodulator gop and gon
uncrossed, unlike spice/hazel.spice. Found by tests/test_loops_wiring.py, which now compares every
instance of the bench with the top level apart from the probed breaks.

**MRC drop gave no value on the extracted core.** The mrc_drop bench probed the inner node of each
gain-stage MRC stack as v(xdut.xcore.xmrg.m1). The extracted core is flat and names that node
xmrg_m1, and the probe was not renamed for it, so ngspice stopped. Fix: the bench takes each stack
whole, between core ports, which bounds each device's share because both carry leakage of one sign.

## Charge amplifier OTA and bias

**Input common mode stuck at 1.05 V.** The sinks (W = 0.5, L = 6) needed 0.42 V of saturation voltage,
ran in triode and saturated the CMFB. Fix: wider sink units and a higher cascode bias.

**en of 68 nV/rtHz at tt**, mostly flicker noise of the sinks. Fix: poly degeneration of the sinks and a
W = 120, L = 2 input pair; en is 24 nV/rtHz at tt and 28 nV/rtHz at ff_hot.

**Fold nodes at 0.13 V after degeneration.** The sinks went into triode and the fold-node impedance
collapsed, which first looked like cascode flicker noise. Fix: nbias raised with a triode foot under
its diode.

**ss_cold deck aborted ("Pclm is not positive").** A W = 0.42, L = 20 triode-foot device failed in the
model at ss_cold. Fix: L = 8.

**vcm moved 10 mV over the supply range.** The PMOS mirror feeding the vcm resistor was near triode.
Fix: an lvt cascode referred to vdd and self-cascode sinks; vcm now moves 3.3 mV from 1.7 to 1.9 V.

**The OTA's gm and GBW fell short of the plan.** SKY130's PMOS gives about 16 to 18 uS per uA in weak
inversion, not the 23 the plan assumed, so 6 uA a side cannot give 140 uS. The pair runs at 9 uA a
side; the OTA draws about 25 uA against 21 in the plan, and the chain stays inside the 48 uA budget.

## MRC and control generator

**Tracking lost to amplifier offset.** The first generator's single-stage amplifiers had 2 to 4 mV of
systematic offset against 14 mV across the replica, so R moved by 15 % with temperature where the poly
moves 2.3 %. Fix: two-stage amplifiers whose second stage mirrors the first exactly, and a 32:1 ratio
mirror of identical units whose drains both sit at the same node; R now follows the poly within 3 %.

**Replica-node leakage.** Sidewall leakage at the replica's low node cost 6 % of R at 70 C. Fix: nf = 2
with that node on the shared drain.

**Buffer instability.** The vcm buffer's Miller right-half-plane zero left 44 deg of margin, and larger
loads took it to 27 deg. Fix: a 700 kohm poly zero resistor and a 5 pF Miller capacitor.

**Gain-pair mismatch.** Two W = 1, L = 0.25 devices in series spread from 20 to 52 Gohm over mismatch.
Fix: three in series.

**Narrow devices and W ratios.** Devices of W = 0.44 conduct 1.7 times more per square than W = 1, so a
pair ratio came out 53 instead of 90, and PMOS copies at other sizes gave 2.5 times the intended
current. Fix: ratios are built from identical units.

## Gain stage, demodulator and low-pass

**Mirrors skewed by width ratios.** Narrow lvt devices carry more current per width, so a W ratio gave
3.1 uA instead of 4 uA and the output common mode sat 38 mV high. Fix: every mirror is one unit device
per type with m.

**Gain lost to low loaded A0.** Without cascodes, loaded by 3 Mohm legs, the first cut lost 2.2 % of G
at 10 kHz. Fix: cascoded loads, a W = 40, L = 2 input pair and 4 Mohm legs; the loss is 0.46 %.

**CMFB tail starved at ss_cold** after lowering the sense gm with small devices (VSG 0.87 V). Fix: 2/2
sense devices and a wider PMOS unit.

**CMFB margin of 37.7 deg in the chain.** With the real load (demodulator, low-pass, 50 fF) the loop
crosses near 8 MHz, next to the cmo pole, the output pole and the Miller right-half-plane zero. Fix: a
50 kohm poly resistor in series with each Miller capacitor and shorter output drivers; 67.7 deg at tt.
Splitting the load between cmi and cref was tried and dropped, because it formed a positive inner loop,
and so was shrinking the load mirror, which doubled the gain stage's flicker noise.

**Quadrature turned into rate output.** With ten times full-scale quadrature (2080 aF, 315 mV
differential peak at the gain stage's outputs) and no rate, the chain gave +8.2 mV at tt with the
three-device MRC from each output to the summing node (quadrature bench, clean start). Each device
carried up to 105 mV, and the one whose source is the output end turned on exponentially at the
negative peaks, so its current held a large third harmonic that C2 integrated into the demodulator's
phase. Fix: the MRC runs from a tap that carries a tenth of the output swing (a 1.8 + 0.2 Mohm poly
divider a side, centre at the output common mode), and is one W = 3.3, L = 0.25 device of 5.5 Gohm, so
the feedback is 55 Gohm and the pole stays at 29 Hz. The leak is now -1.77 mV at tt and -0.18 to
-2.25 mV over the three corners. Ideal resistors in both MRC pairs give -2.02 mV at tt, so what is left
is the linear phase error times the quadrature. The charge amplifier's MRC was checked the same way
(it sees 6 mV peak): an ideal 0.30 Gohm pair in its place moved the leak from -1.79 to -1.34 mV.

**Gain lost to the divider.** A 0.5 Mohm divider a side cut the loaded gain to 51.18. Fix: 2 Mohm a
side and 6 uA in each output stage instead of 4 (Miller zero resistors 33 kohm); 51.60 to 51.70 over
the three corners, and the supply current rose to 50.4 uA at tt.

**Gain-stage pole above 100 Hz over mismatch.** The single W = 3.3 MRC device of the first T-network was
2.8 Gohm, not the 5.5 Gohm scaled from the three-device stack, because per square it conducts like the
wide replica unit. The pole was 58 to 79 Hz and crossed 100 Hz in mismatch samples at ff_hot. Fix: two
devices in series a side; 28 to 39 Hz nominal and at most 54 Hz over 10 samples at each corner (row
gain_pole).

**A mismatch sample settled with both outputs high.** In mismatch sample 4 at tt the operating point had
gop at 0.45 V and gon at 1.69 V, an output common mode of 1.07 V, the summing nodes at 0.96 V and the
MRC off, so the gain stage stayed saturated for the whole run while the 0.5 ms window means of the
output still looked sane. Cause: the CMFB sensed op and on with a pair each, and a pair saturates beyond
about 70 mV, so both read balanced whatever the common mode. Fix: both sense devices take their gate
from the divider's centre, with a 100 fF cell from each output to it. All five samples now start with
the outputs within 54 mV of each other (the OTA's offset times the divider ratio of 10).

**The offset at the demodulator was 7 to 8 mV rms.** A clock 1 % off 50 % duty turns the DC offset at
the demodulator's input into 0.02 of itself at the output, so duty_zero allows about 3.3 mV rms. With
the divider of 8, over 30 samples of a draw that no bench uses (`signoff sim signoff/hazel.toml
clock_stopped --seed 23 --samples 30` at a1adce9, extracted core), the spread was 6.9 mV rms at
ss_cold and 8.2 mV at ff_hot, and one tt sample's operating point did not finish. Runs of the same
draw with each group's mismatch taken out (its devices given mult = 1e8 in a copy) left 0.1 mV at tt
without the pair and both halves of the load, and 2.8 mV at ff_hot, which is the MRC strings' leakage
drop times their mismatch. Fix: a divider of 4 with C2 of two cells and C1 of 104, which keeps the
high-pass corner with the same MRC, a 1280 um2 pair, fixed loads of two 32/16 units that carry two
thirds of the current, and steered loads of 2/6 units. The same draw then gave 2.2 to 2.8 mV rms.

**Longer steered loads took the common-mode margin.** Steered loads of 1/12 units (and 2/12) halved
their share of the offset but put the pole at the CMFB diode's node a quarter as high, and the gain
stage's common-mode margin fell from 61.7 to 36 deg (25 deg) at ff_hot (`signoff sim
signoff/hazel.toml loops --corner ff_hot` on working copies). Fix: 2/6 units, 51 deg.

**The larger pair cost loaded gain at ff_hot.** Its gate capacitance lowered the loop gain at 10 kHz,
and gain_stage_loaded fell to 51.56 at ff_hot with a 1280 um2 pair and to 51.43, under the 51.5 limit,
with 1920 um2 (`signoff sim signoff/hazel.toml gainstage --corner ff_hot` on working copies). Fix: a
6 uA tail instead of 4 (51.60), which also divides the steered loads' share of the offset by 1.5.

**Doubling C1 took most of the supply row's room at ss_cold.** With C1 of 104 cells the CSA drives
twice the load, and psrr_dc at ss_cold rose from 0.032 to 0.049 mV against its 0.05 mV, its in-phase
part from 0.028 to 0.045 mV (`signoff run signoff/hazel.toml` at 173b915). Putting C1 and C2 back
alone restored 0.031 mV, and the tail, pair, fixed and steered loads and the divider each changed
nothing (`signoff sim signoff/hazel.toml psrr --corner ss_cold` on working copies of the gain stage).
Traced and fixed later with the drawn blocks (Drawn gain stage and trim array, the supply row).

## Drawn core

**Tap coupled to the summing node.** The first extraction of the two-device gain MRC gave 3 to 4.8 fF
from gtn to gsp, which adds a tenth of itself to C2 and cut the loaded gain to 51.50 at ff_hot. The
internal node of each stack first had a routing track of its own between them, and then the M3 columns
of the channel, laid out in alphabetical order, put gsp next to gtn for 200 um. Fix: the stack's inner
node gets no track, the summing-node tracks and the tap tracks are split by vss, and the tap columns go
last in the channel; the coupling is now 0.07 fF and the gain 51.64 to 51.71.

**Capacitance across Cf0 in the extraction.** Magic reports 63 fF from inp to csn and 70 fF from inn
to csp, about 0.35 fF a unit cell, which a single bare cell shows as well. The kit's MIM model already
widens each plate by its edge term, so this is probably counted twice. It is kept in the extracted
netlist, which makes the chain's output 3.4 % lower than the schematic's at code 53 (19.28 against
19.95 mV at tt); the trim takes it up.

**Chain transient three times slower on the extracted core.** Magic lists every finger, strip and
unit cell as its own device (336 MOSFETs against about 90 instances in the schematic), and one chain
transient took 94 s of CPU against 30 s for the schematic on the same loaded machine. Fix:
tools/merge_parallel.py merges parallel devices of one size into m = N instances before simulation;
the transient takes 24 s and the output is unchanged to five digits.

**Merged poly strips gave a dead OTA.** Magic names the strips res_high_po_0p35, a wrapper of the kit's
res_high_po. With m = 11 on the wrapper the sink degeneration came out far too small and the fold
nodes sat at the tail voltage; a bare deck with the same line stops with a formula error. Fix: the
merged netlist writes the kit's res_high_po with w = 0.35, which takes m as it should.

## Drawn gain stage and trim array

**No trim room below the 1.66 sensor.** With Cf0 of 90 cells, the 1.66 aF/(deg/s) sensor at ss_cold
trimmed to code 0 in all three samples, still 0.14 to 0.39 % high, and the 2.50 sensor at ff_hot took
codes 106 and 107 (`signoff sim signoff/hazel.toml trim --samples 3` at those corners and sensors,
630dab1, extracted core). The extracted plate capacitance of Cf0 and the gain stage's new C1 and C2
had moved the chain's gain since the range was set. Fix: Cf0 keeps 80 of its 90 cells a side and the
other ten are dummies at the row ends. The same runs on the drawn blocks then gave codes 10 and 11,
and 114 (d445e0b). A Cf0 of 78 would centre the range better, but the step from code 0 to 1 is then
1/78 of Cf (1.28 %), next to trim_step's 1.3 %.

**A 32 um load finger broke the tap distance.** The gain stage's fixed-load units (W = 32, L = 16)
drawn as one finger each put the middle of the diffusion more than 15 um from the guard ring (LU.2
in Magic's rules). Fix: each unit is two 16 um halves in two rows, matched as before.

**The trim array's summing nodes coupled to each other.** The first drawing ran the ina and inb
columns side by side beside the array and gave 23.5 fF from ina to inb. Fix: the two columns sit
2.4 um apart, which gave 12.6 fF. A capacitance between the two virtual grounds changes the CSA's
noise gain only.

**The supply row went to 0.131 mV with the blocks drawn.** With the gain stage and trim array
extracted and the core's routing changed, psrr_dc at ss_cold read 0.131 mV against 0.05
(`signoff sim signoff/hazel.toml psrr` at the three corners, working copy of f6d2e09). An .ac run of
the same deck with the ripple source at 1 V showed vcm carrying 9.7 % of the supply and the CSA's
outputs 21 % in common mode. Every imbalance between the two halves of the drawn blocks turned part
of that into a differential signal (5.2 fF between the trim array's two top plates and vss, 3.6 fF
between inp and inn and vss, 1.4 fF between their couplings to csp and csn). The cause was in the
bias block. Its pass switch from the ibias pin to the reference diode, a standard NMOS with its gate
on vdd, was barely on at ss_cold, where the diode sits at 0.87 V, so the pin rose to 1.12 V and rode
on the supply at 11 times the ripple. Through the reference source's 100 Mohm that is a ripple
current into the reference, which every mirror copied and the vcm string turned into ripple. Fix:
the pass switch is an lvt device (8 mV across it at 1 uA). vcm then carries 1.9 % of the supply,
and psrr_dc is 0.018, 0.030 and 0.019 mV at tt, ss_cold and ff_hot (same runs on the fix).

**The sign-off took 31.5 minutes with the blocks drawn.** `.ci/run` on a clean clone at 55cfee5
took 1892 s, over the 30 minutes allowed: the drawn blocks add about 6 % of circuit equations to
every chain transient, and the machine gave 13 700 s of CPU. Fix: every bench but the noise benches
and the wake-up run solves with KLU, and the supply and quadrature benches run 1.5 ms and the
start-up bench 11 ms, each justified from that run's saved outputs (README, Benches). The run at
fcafb78 took 1669 s and the one at 163be97, with the same circuits, 1755 s.

**KLU refused the wake-up run.** With `.option klu` the wake-up deck, which starts from an .ic of every
node of the powered-down run, stopped with "out of memory" after KLU warned that it cannot create a
matrix element for an .ic (`signoff sim signoff/hazel.toml trim wakeup --corner tt`, working copy of
4e00d35). Fix: the wake-up deck keeps Sparse 1.3.

## Model and trim procedure

**Model bench read no noise spectrum.** The block deck selected its .noise results with
`setplot noise1`, but ngspice numbers a noise plot after the .ac plots before it, so the first
spectrum was noise2 and the run stopped with "no such plot". Fix: `setplot previous` after each
.noise, which takes the spectrum that the analysis wrote just before its integrated plot.

**Model line off at the ends of the code range.** The first model scaled Cf from code 53 by whole
cells, Cf x (90 + code) / 143, and was 2.1 % high at code 0 and 1.0 % low at code 127 against the
chain (extracted core, tt). Cause: Cf also holds a part that does not scale with the code, mostly the
edge capacitance that Magic adds to each Cf0 cell. Fix: a second .ac run at code 0 gives Cf's step a
code, and the model line now agrees within 0.2 % from code 0 to 127.

**Synthetic trim readings from the wrong MIM description.** The kit describes cap_mim_m3_1 twice.
The rescap libraries carry an area term, a perimeter term of 0.19 fF/um and an edge shift of
-0.025 um, and the continuous models that ngspice runs carry only ca (w + dw)(l + dw) with
dw = 0.15 um at nominal. The case generator for the trim tests was first moved to the former, which
gives a 12.08 fF unit cell at nominal instead of 12.00 fF and different known codes. Fix: the
generator takes the continuous models' sw_cap_mim_ca and sw_cap_mim_dw at cap nominal, high and low,
the ones that the sign-off simulates. The model bench measures Cf's step as 12.015 fF a code at tt,
against 12.005 fF from that formula.

**Low-pass legs read low from an .ac run.** The first block run took the low-pass legs from a 1 kHz
.ac with the outputs floating and read them 0.3 to 0.7 % low, and the capacitance high, because the
poly's distributed capacitance to the substrate carries current at that frequency. Fix: the legs come
from an operating point and the capacitance from driving the outputs with the inputs grounded.

**A trim case failed on its predicted error.** With the first guess taken as the code when it lies
within 8 codes of 53, the record predicts from the nominal ratio, which ignores the fixed part of Cf,
and low_166_clean missed its tolerance (0.276 against 0.255 %). Fix: the case allows 0.05 % when the
line is not used.

**Shares in the noise study failed on rounding.** The population test compared shares, and
1 - 0.9975 fell below 0.0025 in floating point. Fix: it compares counts.

## Supply, reference and clock tolerance

**The CSA's common-mode margin was measured at the wrong break.** The loops bench broke the
common-mode loop at the OTA gates, where the output-sense devices of the CMFB keep an inner
common-mode path closed, and printed 135 deg. Broken at the sink gates, where both sense paths end,
the margin was 28 deg at 1.6 MHz (schematic core, tt). The pole of the diode node and the 22 sink
gates sat at about 0.8 MHz, below the crossover. Fix: the sink gates are a port of their own (cmfg),
the bench breaks there, and 0.4 pF Miller capacitors from each output to the diode node split the
poles (71 to 81 deg). A 20 nA common-mode step into both outputs is printed as cm_step_ratio.

**The loops bench left its injections on.** When the common-mode section was rewritten, the lines
that zeroed the CSA's current injections and reset their phases went with it, and the gain stage's
loops were then measured with a current still injected at the CSA (pm_gain 0.07 deg, pm_gain_cm
436 deg). Fix: each section zeroes its own sources at its end.

**Wider CMFB sense devices and long loads broke the gain stage's common-mode loop.** To lower the
gain OTA's offset its loads were made 16/8 and its CMFB sense devices 6/2 for headroom. The loads'
gates put several picofarads on the CMFB's diode node, a pole inside the common-mode loop, and the
margin fell to -3 deg at ff_hot. Fix: each load is split into a fixed long device on its own diode
and a small part that the CMFB steers, so the diode node sees only the small gates.

**A small steered share moved the gain stage's high-pass corner.** With 1.5 uA fixed and 0.5 uA
steered, the CMFB had to move the steered part by about 30 % against the tail's own mismatch, and
with its diode load it did that only by letting the output common mode sit up to 35 mV below vcm.
The gain-stage MRC's conductance follows that difference exponentially, and the high-pass corner
reached 135 Hz in a mismatch sample at ff_hot. Fix: half the current is steered.

**A divider of 7 put the gain stage's corner near its limit.** The first cut of the offset fix
lowered the divider's ratio from 10 to 7, which scales the high-pass corner by 10/7, and a sample at
ff_hot reached 95 Hz against the 100 Hz row. Fix: a ratio of 8 (corner at most 74 Hz over 10 samples at ff_hot in
the sign-off run at 5958e02) with the larger pair and split loads.

**Devices with m drew one mismatch sample.** The gain stage's loads and mirrors were written with m
alone, so each drew the mismatch of one unit, and the steered loads gave most of the offset that the
larger pair was meant to remove. Fix: every device with m = N in hazel_gain carries mult = N, as the
merged extracted core does.

**Hand runs of copied decks disagreed with the sign-off.** A deck copied out of a sign-off run folder
gave a gain-stage corner of 35 Hz by hand and 140 Hz under signoff. The tool runs ngspice with
ngbehavior=hsa from its own spiceinit, and the two modes draw mismatch differently. Fix: decks copied
for design work carry the same spiceinit.

**A divider tap beside a summing node lowered the gain stage's gain.** The first reroute of the core
put gtn beside gsp in the channel. The tap carries an eighth of the output, so their coupling acts as
feedback capacitance beside C2, and the loaded gain fell to 51.07 at ff_hot (extracted) against 51.51
on the schematic, below the 51.5 of gain_stage_loaded. Fix: the summing nodes sit between vss columns,
away from the taps (51.48).

**The 960 um2 gain pair left too little loop gain at 10 kHz.** Its gate capacitance adds to C1 and
lowers the feedback factor, and with the taps moved the loaded gain was still 51.48 at ff_hot. Fix:
640 um2 a side (51.60); the offset at the demodulator stays well inside duty_zero (at most 0.082 mV).

**Low poly left the gain stage's loads no room.** The crossed corners on the new design showed the
gain stage failing at ss with low poly (-20 C, 1.7 V): vcm fell to 0.59 V, the load cascodes, whose
gate was vcm, left the loads 42 mV, and the high-pass corner went to 1.1 kHz, the quadrature leak to
32 mV and the common-mode margin to 28 deg. Fix: the cascodes' gate is a copy of their own
source-gate voltage over 0.30 Mohm of poly (ncas), so the loads keep about 0.3 V at every corner (a
corner of 50 Hz, 59 deg and 2.2 mV there).

## Power-down and overload recovery

**The first reset lifted vcm by 0.17 V.** The first reset switches held the CSA's summing nodes and
its outputs at vcm while the OTA ran. The OTA's common-mode current then flowed into vcm, which is
695 kohm and 5 pF, and lifted it by 0.17 V, and the summing nodes took 0.5 ms to come back after the
release (tt, 0.5 pC). Fix: on an overload the CSA's switches short its feedback, so it runs as a
unity-gain follower that takes up the event's charge itself. Only power-down ties the summing nodes to
vcm, with the OTA off.

**The detector sat at vdd.** Each side of the first detector drove a quarter-tail sink and nothing
else. The rest of the tail current had nowhere to go, so both tails left saturation, both drains sat
at 1.77 V, and the detector tripped only when one output passed about 1.45 V, whatever the other did.
Fix: each side runs into a diode, and a copy of its current is compared with a quarter-tail source.

**The hold timer's source had no model.** Two W = 0.42, L = 40 devices in series stopped ngspice with
"could not find a valid modelname", because the kit's pfet bins end at L = 20. Fix: four L = 20 units
in series.

**vc slewed down from vdd after power-down.** With the generator's output left floating, its output
stage took vc to vdd during power-down. On waking the loop brought it back at about 0.4 V/ms with the
MRCs far too strong, and the output stayed near zero for 2.4 ms (wake-up 2.6 ms at tt, schematic).
Fix: vc is held at vcm in power-down.

**The wake-up bench started from a false state.** The first wake-up deck started from an operating
point with pd high, which does not converge, because many nodes float. ngspice's transient start
left the proof mass at -1.07 V instead of -4.30 V, and as it relaxed with its 1 ms time constant it
pulled the summing nodes down through the sensor's capacitance. At ss_cold the detector fired again
after every release, ten times in 3 ms. Fix: the wake-up bench takes every node voltage from a run
that starts running and then powers down, and starts the wake-up run from them with uic.

**The gain stage locked up above its input range.** A wake-up from a gain-stage network left at vdd
(where its output sources' leakage takes it) put the summing nodes above the input pair's range. The
NMOS reset switches cannot pull a node down from above vdd less a threshold, the first stage was off
and could not turn the drivers on, and the detector held the stage in reset for good. Fix: in
power-down the outputs are held at vcm and the drivers' gates at vss, so the whole network sits at
vcm.

**The replica loop woke the wrong way.** With the replica's drain n started at a rail after power-down,
n sat above nref, so the loop turned vc to 0 and the replica off, and n then fell at the 0.7 nA of
xn8. The MRCs stayed off for 1.8 ms and the wake-up took 2.7 ms at ss_cold (schematic). Fix: the
string's centre bm and n are held at vcm in power-down, and the output stages' gates x and xb at vdd,
so only the amplifiers' tails float (wake-up 1.6 ms there).

**The linearity row first read 13.8 %.** The output at +300 deg/s was compared with three times the
output at +100 deg/s, both with ten times full-scale quadrature, whose 3.4 mV leak is in both. Fix:
the quadrature bench also runs at zero rate, and the row compares the changes from that output.

**The detector made the operating point fall into a latch.** With the trips wired straight to the hold
timer, ngspice's gmin and source stepping failed in some mismatch samples (3 of 30 gain_pole runs of
a sign-off run before 17bec65, extracted core),
and its transient start ended with the reset held, both gain-stage outputs at vdd and the summing
nodes above the input range, a second DC solution. The .ac runs then measured a high-pass corner of
7 kHz. A .nodeset from the running state did not help. Fix: each trip reaches the timer through a
50 fF capacitor that a 5 nA sink keeps at vss in every DC solution, and a side trips the timer only
while the other side conducts. The detector has no DC part now, and every sample of the sign-off's
own draws converged; another draw still fails in 2 of 90 samples (the last note of this section).

**A trip at ff_hot let go without a reset.** At ff_hot vcm is 0.64 V, so the far output reaches only
2 vcm and the detector's side is not fully cut off. A bleed that followed the side's own current
emptied the coupling capacitor in 3 us, before the timer had fallen (the overload bench at ff_hot,
a run before 06b444a whose netlist source was not recorded). Fix: the capacitor is emptied
only while its side is in range, by an inverter on the trip.

**Slow crossings gave no reset.** A trip that rose at the pace of the 10 kHz signal stepped the
coupled node by only 0.39 V, under the threshold of the timer's switch, so a planted fault that moved
the threshold into the linear range was not caught (the planted fault's quadrature run, before
6ae0f5f, netlist source not recorded). Fix: two inverters square each trip up before the
capacitor.

**Short pull-ups doubled the MRC drops at ff_hot.** The power-down pull-ups on the generator's x and
xb were of minimum length, and their off current at 70 C is a real share of the 4 and 48 nA that those
nodes run on. The replica loop moved vc, and the MRC drops went from 1.9 and 2.3 mV to 4.6 and 5.7 mV
against mrc_drop's 5 mV (a sign-off run before 06b444a, extracted core). Fix: L = 4 (2.0 and 2.6 mV,
2.65 mV the larger in the sign-off at d03ff5c).

**The sign-off took 59 minutes on 8 cores.** The run at 6ae0f5f spent 51 minutes on its rows, half of
that in the trim and drift benches, whose 272 chain runs each simulated 3 ms to read the last 0.5 ms.
The added blocks made a chain transient about 20 % slower alone and about 50 % slower with eight at
once (26 to 31 s and 39 s at tt, against 21.7 s and 25 s for the same deck of b5c3598, ngspice on the
sign-off's saved decks, outside it). Fix: the trim and drift benches stop each chain run at 1.5 ms and read the window
from 1.0 to 1.5 ms, which moved the sensitivity by at most 0.005 % over the 45 trim and drift
conditions of that run. The rows then took 34 minutes and the whole run 41 (d03ff5c), and `.ci/run`
38 minutes (3f57d19). Fix: the chain and ibias benches run 1.5 ms as well (their figures moved by at
most 0.003 % over the runs at d03ff5c), the first detector event ends a quadrature run, which took
the planted detector fault from 418 s to seconds, and the project's rows come longest run first.
`.ci/run` then took 1754 s (173b915).

**A fresh mismatch draw measured the gain stage in reset.** With `--seed 23`, 2 of 90 gain_pole
samples read 7.07 kHz (d03ff5c, tt). ngspice's Newton operating point failed for them, and its
fallback, a 10 us transient, ended before the hold timer had released the reset. The same draw
started normally from a supply ramp. Partly fixed: every bench that works from the operating point
stops without figures when the reset is high there, so such a sample fails its row visibly. Taking
the operating point from a transient of the running chain is still open (Design review, MD-12).

**The documents promised recovery from any shock.** The README and the datasheet said that the detector
resets both stages after a shock, but the overload row applies differential events only. A 5 pC
common-mode event railed the CSA's outputs together, left both gain-stage outputs at vdd, never tripped
the detector and took more than 3 ms to come back within 1 % at tt and ss_cold (decks of the shipped
top level outside the project's benches, not part of the sign-off). No requirement bounds a
common-mode event. Fix: the documents promise recovery from a differential overload only.
