Design review of the plan
=========================

The plan was reviewed before any circuit existed. Each finding below was worked by hand from the kit's
model parameters; the fix was folded into the plan, and the last column names the run or test that now
covers it. Figures quoted from runs are schematic figures from the runs named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The kit's MIM edge term (dw) moves a 10 fF cell by +21 / -18 % and a 1.2 pF plate by only 12 %.
       With Cf0 as one plate and the bits as small cells, a one-point trim ends at +1.76 % (ss_cold,
       1.66 aF per deg/s) and +1.6 % (ff_hot, 2.50 aF per deg/s).
     - serious
     - Cf0 and every bit are 12 fF unit cells (Cf0 = 90 cells), so Cf = Cu (90 + code) at every corner.
       The trim measures twice, solves the straight line 1/vout = a + b code, and steps until the error
       changes sign. C1 and C2 share one 100 fF cell.
     - ``trim_range`` at ss_cold and ff_hot; ``tests/test_trim.py`` runs the search on synthetic
       readings made with the kit's MIM formula at cap high, nominal and low, with known best codes.
   * - DR-2
     - The low-pass legs (2 to 7 Mohm) load a single-stage gain OTA, so its loop gain at 10 kHz is near
       10: G falls 8 to 13 % and moves 1 to 3 % with temperature.
     - serious
     - Two-stage Miller OTA with a class-A output stage, A0 above 80 dB into the demodulator and
       low-pass.
     - The ``gainstage`` bench (the gain stage loaded by the demodulator and low-pass prints its
       closed-loop gain at 10 kHz, row ``gain_stage_loaded``); ``func_level_tt``, ``func_level``,
       ``drift``.
   * - DR-3
     - A 10 kHz force switched on at t = 0 into the 12 kHz sense resonance leaves a free 12 kHz ring as
       large as the forced one, which beats with the clock at 2 kHz and decays over 5 to 13 ms.
     - serious
     - The sensor model starts on its 10 kHz steady state (Q = 200 stated), and DC figures are means over
       whole 0.5 ms windows.
     - The ``sensor_steady`` bench runs the sensor alone and compares the demodulated amplitude of the
       first and last 0.5 ms windows (row ``sensor_steady_state``, at most 0.05 %); ``startup``.
   * - DR-4
     - Junction leakage and gmin feed each inner node of a 90-unit MRC stack; the drops add to 0.1 V
       (leakage) and 1.8 V (gmin 1e-12) at ff_hot and move the gain-stage pole.
     - serious
     - At most four devices a side, scaled by W/L; bodies on the substrate; gmin = 1e-15 in every run.
     - The ``mrc_drop`` bench (operating point of the whole chain, largest voltage across a CSA MRC
       device or a whole two-device gain-stage stack, which bounds each of its devices, row
       ``mrc_drop``, at most 5 mV at every corner); the phase rows.
   * - DR-5
     - If the MRC conducts only its saturated current while the input climbs, the 11 pF input charges at
       Ut/R and takes about 75 ms.
     - serious
     - The CSA's CMFB senses the input common mode; the MRC is an NMOS with its body on the substrate,
       so it turns on exponentially while the input is low.
     - ``startup`` at every corner.
   * - DR-6
     - The noise budget at ff_hot used the typical en; with a fixed reference current gm falls as 1/T,
       and a one-sided replica makes R 1.4 times smaller.
     - minor
     - en budgeted at 70 C (30 nV/rtHz); replica biased symmetrically about vcm within 10 mV.
     - ``noise`` at ff_hot.
   * - DR-7
     - About 225 chain transients per sign-off run leave little room at 60 s each.
     - minor
     - Keep the chain transient (T) at 40 s or less; keep the MRC devices few.
     - The bench table in the README (T measured) and the CI wall time in each closing record.

Review of the robustness and modes plan
=======================================

The plan's part on robustness and modes was reviewed by hand against the specification and the
landed design, for faults at limits, errors and mode changes. The fixes went into the plan and then
into the circuits. DR-8, DR-9 and DR-12 were taken up first with the review repairs below (PR-2, PR-3,
PR-5), and DR-10 and DR-11 with the power-down and overload work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-8
     - Chopping or auto-zeroing the gain OTA from clk puts its offset on the square wave that the
       demodulator multiplies by, and the noise gain of 53 brings it to the output as DC (7.4 mV of
       offset would give about 0.39 V).
     - serious
     - Neither is used. The offset is kept small by the pair and the loads, and the divider's ratio
       is 8 (PR-2).
     - ``duty_zero`` and ``func_zero`` over mismatch at every corner.
   * - DR-9
     - At 1.1 uA vcm rises 75 mV, and the PMOS tails above it go into triode at ss_cold.
     - serious
     - vcm at 0.70 V, wider PMOS units and the gain stage's cascode bias from its own diode (PR-5).
     - ``ibias_range``; ``sat_margin`` at ss_cold with 1.1 uA.
   * - DR-10
     - With every bias off in power-down, vcm decays in about 4 us and the summing nodes drift to a
       clamp, and a bench with a short pd pulse sees only a few mV of that drift.
     - serious
     - The reference current is steered into the vcm string in power-down. Switches hold the summing
       nodes, the CSA outputs, vc, the generator's string and replica and the gain-stage network at
       vcm, and hold every current source's gate off, so only the generator amplifiers' tails float.
       The wake-up bench starts from every node voltage of a powered-down run, with those tails at
       either rail. ``idd_pd`` is the current into the macro's own vdd pin.
     - ``wake_up`` (both rails) and ``idd_pd``, ``idd_pd_corners`` at every corner.
   * - DR-11
     - A DC servo at the gain OTA's input would move the high-pass corner by 53 times its own
       bandwidth.
     - minor
     - No servo is used. The overload detector resets both stages instead, and the offset work takes
       the plan's other directions.
     - ``gain_pole`` over mismatch, ``duty_zero``, ``overload``.
   * - DR-12
     - A supply-ripple row at one phase misses a current into a summing node, which comes out at
       90 deg.
     - serious
     - ``psrr_dc`` runs 0 and 90 deg and holds their root sum of squares (PR-3).
     - ``psrr_dc``, ``psrr_dc_mc``.

The power-down and overload circuits were then driven past their nominal benches: a reset with the
OTA running, a wake-up from rails, the detector's bias and threshold at the corners, and both event
sizes at every corner. What that found is below, with the fix. The figures are schematic runs of the
project's benches unless a row says otherwise, and each failure has its note in Design failures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MD-1
     - Holding the CSA's summing nodes and outputs at vcm while its OTA runs drives the OTA's
       common-mode current into vcm, which rose 0.17 V.
     - serious
     - On an overload the CSA's switches short its feedback (a unity-gain follower), and only
       power-down ties the summing nodes to vcm.
     - ``overload`` at every corner.
   * - MD-2
     - A switch across C2 would make the gain stage a unity-gain follower, with its loop crossing
       near the OTA's 25 MHz GBW, beyond its output pole.
     - serious
     - The gain stage's reset switches short its MRC from each tap to its summing node. C1 and C2
       recharge through the divider in about a microsecond, and above 140 kHz the feedback is still
       C2's, so the loop crosses where it does in use.
     - ``overload`` at every corner; ``pm_gain`` with the switches off.
   * - MD-3
     - Over a long power-down the output sources' leakage can take the gain-stage network to vdd,
       where the summing nodes lie above the input pair's range and the NMOS reset switches cannot
       pull them down. The stage then stays in reset.
     - serious
     - The gain stage's outputs are held at vcm and its drivers' gates at vss in power-down.
     - ``wake_up``.
   * - MD-4
     - Left floating, the generator's x or xb can drift low in power-down, and xp8 or xp9 would then
       drive microamps into vc or the string against their switches to vcm, and into the reference
       current's path.
     - serious
     - x and xb are pulled to vdd in power-down.
     - ``idd_pd_corners`` and ``wake_up`` run with the pull-ups in place; a power-down long enough for x
       to drift with them absent is not simulated.
   * - MD-5
     - A replica drain that wakes above nref makes the loop turn the replica off, and the MRCs stay
       off for 1.8 ms (ss_cold).
     - serious
     - bm and n are held at vcm in power-down.
     - ``wake_up`` with the generator amplifiers' tails at either rail.
   * - MD-6
     - The linearity row as first written compared the output at +300 deg/s with three times that at
       +100 deg/s, and the 3.4 mV leak of ten times quadrature, in both, made it 13.8 %.
     - minor
     - The quadrature bench also runs at zero rate, and ``quad_rate_linear`` compares the changes from
       that output.
     - ``quad_rate_linear``; ``tests/test_post.py``.
   * - MD-7
     - The detector must never act in the linear range, and its threshold follows the reference
       current and the poly (about 0.7 V differential at tt against 0.35 V of linear swing).
     - note
     - The planted fault ``guard_threshold.patch`` draws the comparators' sources as the whole tail
       unit instead of a quarter of it, so that each side trips at rest.
     - ``overload_false`` (zero events at +300 deg/s with ten times quadrature at every corner)
       catches the fault.
   * - MD-8
     - With the trips wired straight to the hold timer, the detector gave the chain a second DC
       solution: reset held, both gain-stage outputs at vdd. Three of 30 mismatch samples of
       ``gain_pole`` found it and measured a 7 kHz high-pass corner (a sign-off run before 17bec65,
       extracted core).
     - serious
     - Each trip reaches the timer through a 50 fF capacitor held at vss by a 5 nA sink, and a side
       trips the timer only while the other side conducts, so the detector has no DC part. The
       benches also seed the operating point from the running state.
     - ``gain_pole`` over 30 mismatch samples at three corners, the sign-off's own draws; another draw
       still fails (MD-12).
   * - MD-9
     - At ff_hot the far output reaches only twice vcm, the tripped side is not fully off, and a
       bleed that followed its current emptied the coupling capacitor before the timer had fallen.
     - serious
     - The capacitor is emptied only while its side is in range, through an inverter on the trip.
     - ``overload`` at ff_hot.
   * - MD-10
     - A trip rising at the pace of the 10 kHz signal stepped the coupled node by 0.39 V, under the
       timer switch's threshold, so a threshold moved into the linear range gave no reset.
     - serious
     - Two inverters square each trip up before the capacitor.
     - ``guard_threshold.patch`` caught by ``overload_false``.
   * - MD-11
     - Minimum-length power-down pull-ups on the generator's x and xb leak at 70 C a real share of
       those nodes' 4 and 48 nA, and the MRC drops rose to 4.6 and 5.7 mV at ff_hot (a sign-off run
       before 06b444a, extracted core).
     - serious
     - The pull-ups are 4 um long.
     - ``mrc_drop`` at ff_hot.
   * - MD-12
     - A mismatch draw that no bench uses (``signoff sim signoff/hazel.toml gainstage --seed 23
       --samples 30`` at the three corners, 90 samples, d03ff5c, extracted core) gave two samples at tt with a
       7.07 kHz high-pass corner. In both, ngspice's operating point failed gmin and source stepping
       and fell back to a 10 us transient, which ends with the hold timer still in its power-up state,
       rst high, so the .ac measured the stage in reset. The startup bench's supply ramp with the same
       draw (run outside the sign-off) reached the running state with rst low within 0.1 ms, so the
       circuit starts and the operating point is what fails. Longer fallback transients, 1 ms, and
       3 ms with a 100 us supply ramp, ended with the CSA outputs at vdd, which that ramp did not
       reach. Removing one pull-down from the hold node let this sample converge, so the hold node,
       fed by 5 nA, is at least part of the cause.
     - serious
     - Partly fixed. Every bench that works from the operating point (gainstage, phase, noise,
       loops, mrc_drop, clock_stopped and the model bench's block runs) stops with exit code 1 and
       no figures when rst is high there, so such a sample fails its row instead of reading the
       stage in reset. Open: the operating point is still ngspice's own; taking it from a transient
       of the running chain, as the wake-up bench takes its start, would let the sample be measured.
     - The check runs in every sign-off; no draw of the sign-off has tripped it. The same seed run on
       the gain stage of demod_offset (``clock_stopped`` and ``gainstage``, 180 samples, 173b915)
       found no operating point with the reset high.
   * - MD-13
     - Documents promised recovery from any shock, but a 5 pC common-mode event is not detected and
       takes over 3 ms (tt, ss_cold, decks outside the benches).
     - minor
     - Documents promise differential overloads only.
     - None, as no requirement bounds it.

Review of the gain stage's DC path
==================================

The gain stage's MRC was moved onto the taps of an output divider (a T-network), and its CMFB was
made to sense the divider's centre, after quadrature of ten times full scale was found to leak into
the output (see Design failures). One reviewer who had no part in the change read it against the
specification and the plan, worked the cases by hand and with decks of their own at tt, ss_cold and
ff_hot, and did not run the sign-off. Each finding below has its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The single W = 3.3, L = 0.25 MRC device is 2.8 Gohm, not 5.5 Gohm, because per square it
       conducts like the wide replica unit. The high-pass corner was 58, 60 and 79 Hz at tt, ss_cold
       and ff_hot, and 16 of 40 mismatch samples at ff_hot lay above the specification's 100 Hz.
     - serious
     - Two W = 3.3, L = 0.25 devices in series a side; the corner is 29, 30 and 39 Hz.
     - Row ``gain_pole`` (the ``gainstage`` bench prints the 3 dB corner; at most 100 Hz at every
       corner over 10 mismatch samples).
   * - RV-2
     - The T-network multiplies the gain OTA's offset by 10: 26 mV rms and 74 mV worst at the outputs
       over 40 samples at tt, against 3.6 mV rms before. The demodulator chops it into a 10 kHz
       triangle of 4 to 35 mV peak to peak at the low-pass output; the DC mean is untouched.
     - minor
     - Kept. The zero-rate rows hold over mismatch (at most 0.005 mV), and the 10 times quadrature
       swing keeps its headroom (about 157 + 41 mV a side).
     - ``func_zero_tt`` over 5 samples; ``gain_dc_mv`` printed by the ``quadrature`` bench.
   * - RV-3
     - Comments and documents gave the old MRC value (5.5 Gohm, 29 Hz) and nine divider units where
       the netlist has one strip.
     - minor
     - Text corrected with the two-device fix.
     - Read again after the fix.
   * - RV-4
     - One ``quad_leak`` limit of 10.5 mV at 1 and at 10 times full scale is ten times loose at 1 times,
       where 3 deg of phase is 1.05 mV.
     - minor
     - Two rows: ``quad_leak`` (10 times, 10.5 mV) and ``quad_leak_1x`` (1 times, 1.05 mV).
     - Both rows at every corner.
   * - RV-5
     - The loaded gain has a thin margin over mismatch: 51.56 worst over 40 samples at ff_hot, against
       the own 51.5.
     - note
     - Kept; the two-device MRC gives 51.63 to 51.76 over 10 samples at each corner.
     - ``gain_stage_loaded``; the ``gainstage`` runs of ``gain_pole`` print the gain of every sample.
   * - RV-6
     - Overload recovery is now linear and slow: a 50 mV differential step saturates the outputs for
       about 1 ms and settles with 2.8 ms, and a common-mode step upwards returns at about 1.8 mV/ms.
       At ss_cold start-up the summing nodes sit above the input pair's range for about 0.5 ms.
     - note
     - Start-up still passes at every corner (0.82 to 1.75 ms, also in two ss_cold mismatch samples
       of the reviewer's).
     - ``startup`` at every corner.

The reviewer also found the lock-up fix sound (the taps stay within about 0.1 V of vcm), the tap swing
at ten times quadrature small (15.7 mV, 0.6 Ut), the leakage drop at 70 C lower than before (at most
1.5 mV over 40 samples), and the added noise negligible (about 0.003 aF/rtHz). Loop margins, the
noise, phase, trim and drift rows and anything extracted were left to the sign-off run.

Review of the chain as a wearable patch drives it
=================================================

With every row of the specification met, the chain was driven the way a wearable patch will drive
it: a clock that is not exactly 50 % duty, supply ripple at the drive frequency, a reference current
that is not exactly 1 uA, and tester files made outside the project. The netlists, the extracted core
and the trim procedure were read as a designer and a test engineer would. The findings DR-8, DR-9 and
DR-12 of the plan's review of its robustness part apply here. Each finding below has its fix and the
row or test that covers it; the figures after each fix are from ``signoff run signoff/hazel.toml`` at
commit 75aa393 (extracted core, other blocks schematic) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR-1
     - The loops bench broke the CSA's common-mode loop at the OTA gates, where the output-sense
       devices of the CMFB keep an inner common-mode path closed, and printed 135 deg. Broken at their
       gates the margin was 35 to 43 deg, with both paths open 28 deg at 1.6 MHz (tt, schematic), and a
       20 nA common-mode step rang with each swing 0.4 of the one before.
     - serious
     - The sink gates come out of the core as their own port (cmfg), and the bench breaks the loop
       there with Tian's two injections, where both sense paths end. Miller capacitors of 0.4 pF from
       each output to the diode node split the poles: 70.8 to 80.9 deg. Every other break was read
       again: the CSA's differential break at the OTA gates opens every differential path (the CMFB
       sense devices see the two inputs as common mode), the gain stage's differential break at its
       gates and its common-mode break between the CM amplifier's output and the load gates are the
       only paths of those loops, and the generator's two loops each have one path, through vc and
       through bmg.
     - Locked row ``pm_csa_cm`` at the new break; ``cm_step_ratio`` printed by the loops bench from a
       20 nA step into both outputs (at most 0.010); ``tests/test_measure.py`` for the swing ratio.
   * - PR-2
     - The divider that keeps the gain stage's MRC linear gave the gain OTA's offset a DC gain of 10:
       -43 to +62 mV at the demodulator over 40 samples at tt. At 51 % duty a sample gave -1.24 mV at
       zero rate, six times the zero-rate row. Chopping or auto-zeroing from clk makes it worse
       (DR-8).
     - serious
     - A larger pair (640 um2 a side), loads split into a fixed long device and a steered part, mult
       on every multi-unit device so the schematic draws mismatch as the units would, and a divider
       of 8. The output with the clock stopped, which is that offset, spans -4.6 to +1.6 mV over 5
       samples at each corner. Each step of the fix and what it broke is in Design failures.
     - Row ``duty_zero`` (49 and 51 % duty, 5 samples at every corner): at most 0.092 mV; printed
       row ``clock_stopped``; ``gain_pole`` (at most 60 Hz over 10 samples at ff_hot), ``quad_leak``,
       the phase rows and the noise rows. With other mismatch draws (``--seed 11``) the offset
       reaches 12.6 mV and duty_zero 0.253 mV, so the fix does not hold with margin over mismatch
       (Crossed corners and other mismatch draws); it stays open for a further change.
   * - PR-3
     - In the extracted core gsp coupled to ib_ota through 3.1 fF, and ib_ota follows vdd: 30 mV/V at
       the gain stage's outputs from 10 kHz on vdd, where full scale is 30 mV peak. A supply test at
       one phase would miss a current path into a summing node, which comes out at 90 deg (DR-12).
     - serious
     - The left channel is ordered by hand: ib_ota beside vdd at the far side, the gain stage's
       summing nodes between vss columns, a vss column between the divider taps and the CSA nets.
       gsp to ib_ota is now 0.06 fF (extracted).
     - Rows ``psrr_dc`` (0.016 mV worst over the corners) and ``psrr_dc_mc`` (0.044 mV worst over 5
       samples at tt), each the root sum of squares of the changes at 0 and 90 deg. Seed 7 gives
       0.052 mV in one sample, so this too lacks margin over mismatch.
   * - PR-4
     - The feedback parasitics of the two halves differed: csn to inp 62.9 fF against csp to inn
       70.5 fF, cross terms 6.6 and 10.1 fF, an effective differential feedback 4.1 fF apart (0.23 %
       of Cf at code 53). The channel sorted the nets by name, and the MRC row's tracks ran inp, inn,
       csn, csp. The OTA gates met the summing nodes 22 um away, in a strap that is neither drawn nor
       extracted.
     - minor
     - Mirrored order csn, cgp, inp, vss, inn, cgn, csp in the channel and n, p, csn, inp, vss, inn,
       csp under the MRC row, and symmetric track orders in the CMFB and cascode rows. Extracted after
       the fix: csn to inp 67.8 fF, csp to inn 68.9 fF, cross terms 6.29 and 6.31 fF, an effective
       difference of 1.0 fF (0.05 % of Cf); each OTA gate's column is beside its summing node, 0.8 um
       apart, so the strap at the top level is about 1 um. The remaining 1.0 fF was not traced
       further.
     - Read from the extracted netlist before and after (``signoff extract signoff/core.toml
       hazel_core``); ``psrr_dc``, ``func_zero_tt``.
   * - PR-5
     - At ss_cold and 1.00 uA the CSA tail had 19 mV between vds and vdsat and the gain stage's CM
       tails 21 mV. vcm = I R rises 75 mV at 1.1 uA, which puts both into triode (DR-9).
     - serious
     - vcm at 0.70 V, PMOS mirror units three times wider in the OTA (W = 6) and the gain stage
       (W = 12), wider CMFB sense devices in the gain stage, and the gain stage's load cascodes
       biased from their own diode over 0.30 Mohm of poly rather than from vcm, which a crossed
       corner with low poly showed to be needed. Least margin at ss_cold with 1.1 uA:
       52.6 mV, at the fold sinks.
     - Rows ``ibias_range`` (-1.61 to +1.51 % at 0.9 and 1.1 uA) and ``sat_margin`` (the mrc_drop
       bench prints the least margin from ngspice's device listing, ``tests/test_headroom.py``).
   * - PR-6
     - The trim procedure subtracted a zero-rate reading only at the codes that had one. A
       2.30 aF/(deg/s) part with 0.3 mV of offset, read at zero rate at code 53 only, passed at
       +0.19 % with a true error of -1.31 %, and a 3 mV offset with no zero-rate reading passed at
       -0.13 % for a code about 15 % off.
     - serious
     - Every code the search uses must be read at the rates of code 53, which include 0 deg/s or
       two rates; the sensitivity is a least-squares slope with an offset term. Anything else is
       refused with no record.
     - ``offset_some_codes``, ``offset_no_zero``, ``offset_mixed_rates`` (refused),
       ``offset_every_code``, ``offset_two_rates`` in ``tests/test_trim.py``.
   * - PR-7
     - A strict fall between neighbouring codes, 0.7 % apart, refused 12, 39 and 77 of 400 synthetic
       parts at 0.05, 0.07 and 0.1 mV rms of reading noise, and at 0.07 mV passed 5 parts whose true
       error was over 1 %.
     - serious
     - Repeated readings are averaged; the falling check and the search allow half a code step; the
       tester keeps each reading at or below 0.05 mV rms. Over 400 parts 99.5 % end within 1 % at
       0.05 mV, 88.0 % at 0.1 mV with single readings and 99.8 % with four averaged.
     - ``test_population_with_reading_noise`` prints the shares (no 100 % bar).
   * - PR-8
     - Readings in uV gave code 127 and a fail record, 1e300 printed an error 300 digits long, and a
       repeated column name was accepted.
     - minor
     - Plausible ranges (output within 1900 mV, rate within 1000 deg/s, sensitivity 1 to 400 mV per
       100 deg/s), repeated names refused, numbers printed to 4 digits.
     - ``microvolts``, ``volts``, ``absurd``, ``huge_output``, ``huge_rate``, ``repeated_column``.
   * - PR-9
     - The model typed the low-pass leg as 3.71 Mohm against 3.99, 4.30 and 3.60 Mohm at tt, ss_cold
       and ff_hot, and the datasheet repeated a 2.7 mV ripple that its cited run does not hold.
     - minor
     - The model bench measures a copy of hazel_lpf in its block deck at the corner and checks its
       corner against the chain's own within 2 %. The datasheet's low-pass table comes from those
       runs.
     - ``tests/test_model.py``, ``tests/test_modelbench.py``; the model bench at every corner.
   * - PR-10
     - ``model_agreement`` cannot see a fault ahead of the demodulator, because the model's Cf and
       gain come from the chain's own .ac: with the trim bits reversed it agreed to 0.09 % while the
       output fell 18 %.
     - minor
     - Stated in the datasheet and the README. The DC output rows catch such faults.
     - The fault ``trim_bits_reversed.patch``, caught by ``func_level_tt``.
   * - PR-11
     - Numbers were given several times: the README's result tables, the trim example in two
       documents, seed tables in the corner record that repeat its summary.
     - minor
     - The README keeps the verdict and headline figures, the example lives in Production trim only,
       and the seed tables are gone.
     - Read again after the fix.


Review of the drawing plan
==========================

The plan's part on drawing the macro was reviewed by hand against the landed sign-off before any of
its blocks was drawn. DR-13 was taken up first, because the gain stage's offset had to come down
before the gain stage is drawn. DR-14 and DR-16 were covered with the drawing of the trim array and
the gain stage. DR-15 binds once the demodulator is drawn, because no clock net lies in a drawn
block yet, so it is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - At ff_hot the offset at the demodulator has two terms of similar size, the gain OTA's offset and
       the MRC strings' leakage drop times their mismatch, both multiplied by the divider's 8. A ratio
       of 4 with four MRC devices a side halves the first, raises the second through the inner
       junctions, and lifts the stack's drop over mrc_drop's 5 mV.
     - serious
     - A divider of 4 with C2 of two cells and C1 of 104, so the same two-device MRC keeps the
       high-pass corner and both terms are halved, and a pair, loads and tail that cut the OTA's own
       offset (Design failures, Gain stage).
     - Row ``demod_offset``: the clock-stopped output over 30 samples at every corner, at most
       3.3 mV rms; ``duty_zero``, ``mrc_drop``, ``gain_pole``.
   * - DR-14
     - Bit errors add at every carry. With half a cell of error a bit, the step from code 63 to 64
       spans -30 to +54 fF, 2.9 % of Cf, so the better of two codes can be 1.47 % off.
     - serious
     - The trim array is drawn with each bit's cells spread about the array's centre (a nested
       checkerboard in one half of each side, mirrored through the centre, bit 0 at the centre), the
       sides interleaved in a b b a rows and a ring of dummies. The extracted bits are within 0.16 fF
       of their count of cells times the mean cell, and within 0.50 fF over 30 samples at each
       corner (Layout record).
     - Row ``trim_step`` in signoff/trim.toml, the largest step between adjacent codes over Cf, at
       most 1.3 %, on the extracted array at every corner over 10 samples; ``trim_accuracy`` and
       ``trim_range`` on the chain with the extracted array.
   * - DR-15
     - clk and the demodulator's clock nets swing 1.8 V in step with the demodulator, so their
       charge on a summing node is demodulated whole, 27 uV at the output per aF of imbalance at the
       CSA inputs and 9 uV per aF at the gain stage's summing nodes.
     - serious
     - Budgets of 1 aF to each CSA input and 3 aF to each gain-stage summing node. No clock net lies
       in the three drawn blocks, so the budgets bind with the drawing of the demodulator and the
       macro. Open.
     - Not yet covered. The layout record's coupling table prints the clock rows as not applicable;
       func_zero and duty_zero on the extracted macro are still to come.
   * - DR-16
     - Only coupling from a summing node to the outputs and the divider taps adds to C2, and
       gain_stage_loaded had 0.23 % of margin at ff_hot. The plan's budget limited coupling that
       does not matter and allowed coupling to the outputs.
     - moderate
     - The gain stage is drawn with C2 at the centre of the capacitor array, C2's top-plate
       connection leaving on the side away from its bottom tab, and the summing nodes in their own
       channel between vss columns. Net of the plate fringe that C1's cells carry in the same
       proportion, the extracted coupling to the outputs and taps comes to -0.51 and -0.57 fF a
       side, and no bias or supply net reaches sp or sn (Layout record).
     - ``gain_stage_loaded`` on the extracted gain stage (51.66 at ff_hot, up from 51.60 on the
       schematic) and ``gain_block_loaded`` in signoff/gain.toml.


The new gain stage was then driven past its benches. On the draw of ``--seed 23`` (``signoff sim
signoff/hazel.toml clock_stopped gainstage --seed 23 --samples 30`` at the three corners, 173b915,
extracted core) the offset at the demodulator was 2.34, 2.34 and 2.85 mV rms at tt, ss_cold and
ff_hot, the high-pass corner at most 70.3 Hz, and the loaded gain over mismatch at least 51.54 at
ff_hot. Every one of the 180 operating points had the reset low. Its common-mode loop
keeps 50.3 deg at ff_hot, and the loaded gain 51.60 against 51.5 there. One figure lost room:
doubling C1 doubled the CSA's load, and psrr_dc at ss_cold rose from 0.032 to 0.049 mV against its
0.05 mV. It is met, and the variants that put C1 and C2 back were the only ones that restored it
(HAZEL datasheet, Clock, supply and reference tolerance). The path was traced when the blocks were
drawn (below).


The drawn gain stage and trim array were then driven past their benches on the extracted netlists.
The gain stage's loops keep their margins (pm_gain and pm_gain_cm, Tian's injections at breaks that
every path passes, and the common-mode step of the CSA's outputs), the supply and bias limits are
the corners and ibias_range, and a charge event of 0.5 and 5 pC recovers as before (HAZEL datasheet,
Overload recovery). On the draw of ``--seed 31``, which no bench uses (``signoff sim
signoff/hazel.toml clock_stopped gainstage loops psrr --seed 31`` at the three corners, fcafb78), every
loop kept at least 56.2 deg, the loaded gain stayed within 51.61 to 51.87, the high-pass corner at
most 65.1 Hz over 30 samples, and the offset at the demodulator 1.98 mV rms at ss_cold and 2.90 mV rms
at ff_hot against 3.3 mV. Two findings stand. At tt 2 of the 30 clock-stopped operating points fell
back to a transient that ended with the reset high, so MD-12 still shows on a fresh draw even with KLU,
which found the operating point that Sparse 1.3 had missed in the project's own draw. And the supply
row over mismatch, which the project holds at tt only (psrr_dc_mc, at most 0.027 mV on this draw),
reached 0.057 mV at ss_cold on this draw and 0.068 mV on the project's own seeds (``signoff sim
signoff/hazel.toml psrr --corner tt,ss_cold,ff_hot`` at 4e00d35), over the 0.05 mV that psrr_dc holds
at the nominal sample. The trim array's steps over
`--seed 41` (`signoff sim signoff/trim.toml trim_steps --seed 41 --samples 30` at the three corners,
f6d2e09) spread from 1.248 to 1.257 % against 1.3 %.

The supply row was the one figure that the drawing broke. With both blocks extracted, psrr_dc at
ss_cold went from 0.049 to 0.131 mV. An .ac run of the chain with the ripple source at 1 V traced it to
the bias block: its pass switch from the ibias pin was barely on at ss_cold, so the pin followed the
supply at 11 times the ripple, the reference source's 100 Mohm turned that into a ripple current that
every mirror copied, and vcm carried 9.7 % of the supply. The CSA's outputs then carried 21 % of it in
common mode, and the drawn blocks' small imbalances between the halves turned it into output. An lvt
pass switch cut vcm's share to 1.9 % and psrr_dc to 0.030 mV (Design failures, Drawn gain stage and
trim array).
