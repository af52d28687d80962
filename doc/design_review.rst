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

Review of the gain stage's DC path
==================================

The gain stage's MRC was moved onto the taps of an output divider (a T-network), and its CMFB was
made to sense the divider's centre, after quadrature of ten times full scale was found to leak into
the output (see doc/failures.md). One reviewer who had no part in the change read it against the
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
