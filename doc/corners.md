# Crossed corners and other mismatch draws

The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, res and cap high) and ff_hot
(ff, 1.9 V, 70 C, res and cap low). Every row of the sign-off runs there. The specification's ranges
also allow the crossings below, so each block's shortest bench was run once at each of them, outside
CI, with `signoff run tools/crossed.toml` at commit 75aa393 on the schematic (no mismatch). The
configuration holds the same benches as signoff/hazel.toml, and its rows carry the specification's and
the project's own limits.

| Condition | Process | Supply | Temperature | res, cap |
|---|---|---|---|---|
| ss_hot_low | ss | 1.7 V | 70 C | high |
| ff_cold_high | ff | 1.9 V | -20 C | low |
| ff_hot_low | ff | 1.7 V | 70 C | low |
| ss_rc_low | ss | 1.7 V | -20 C | low |
| ff_rc_high | ff | 1.9 V | 70 C | high |
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |

## What the crossings showed

The run ended in SIGNOFF FAIL with 14 of 15 rows met. The first run of the same configuration at
commit 5958e02 found the gain stage failing at ss_rc_low, which led to the cascode bias over poly
(Design failures, Supply, reference and clock tolerance); the run here is after that fix.

- The one miss is mrc_drop at ss_hot_low: 5.39 mV against 5 mV. The bench takes each gain-stage MRC
  stack whole, two devices from the tap to the summing node, because the inner node is not a port of
  the drawn core, so the figure bounds both devices together; the split between them was not
  measured. At commit c3e8d77, before the review's changes, the same corner gave 4.52 mV. The
  operating points of the two runs, read by hand, put the gain stage's summing nodes 4 mV below vcm
  now against 9 mV then, and the MRC's conductance follows that difference exponentially, which by
  estimate makes its resistance about 16 % higher. The locked corners give at most 2.3 mV (ff_hot).
- The phase at 10 kHz spans -2.11 deg (ff_rc_high) to +0.41 deg (ss_rc_low). Against the typical
  -1.14 deg of the same commit that is -0.97 and +1.55 deg, inside the 3 deg of the specification's
  goals.
- The quadrature leak at 10 times full scale reaches -6.25 mV at ff_rc_high (limit 10.5 mV), and
  -0.63 mV at full scale (limit 1.05 mV).
- The lowest phase margins are 57.6 deg for the generator's vcm buffer (ss_rc_low) and 59.3 deg for
  the gain stage's common-mode loop (ss_rc_low). The CSA's common-mode loop, broken at the sink gates,
  has at least 68.9 deg (ff_rc_high).
- The gain stage's high-pass corner reaches 60.5 Hz (ff_cold_high), and the CSA's input common mode
  sits at most 12.4 mV above vcm (fs).

The last table of this page lists every value of that run. It was written by `python3 tools/corners_table.py
build/signoff/crossed/spec --config tools/crossed.toml`. The result is the run's status for the row,
which holds over all its values, so every value of the missed row reads miss.

## Other mismatch draws

The sampled rows were designed and tuned on the default seeds. At commit 75aa393 the spec rows were run
again, outside CI, with two other sets of draws: `signoff run signoff/hazel.toml --only spec --seed 7`
and the same with `--seed 11`. Both ended in SIGNOFF FAIL, each with one row missed. The rows with
samples came out as follows (worst sample of each run, extracted core).

| Row | Limit | Default seeds | Seed 7 | Seed 11 |
|---|---|---|---|---|
| func_zero_tt, 5 samples | -0.2 to 0.2 mV | 0.0001 mV | 0.0005 mV | -0.0007 mV |
| trim_accuracy, 5 samples a corner | -1 to 1 % | 0.39 % (ss_cold) | 0.31 % (ss_cold) | -0.38 % (ss_cold) |
| trim_range, 3 samples a corner | -1 to 1 % | 0.29 % (tt, 2.50) | 0.49 % (ss_cold, 1.66) | 0.42 % (tt, 1.66) |
| gain_pole, 10 samples a corner | at most 100 Hz | 60.2 Hz (ff_hot) | 75.9 Hz (ff_hot) | 78.4 Hz (ff_hot) |
| duty_zero, 5 samples a corner | -0.2 to 0.2 mV | 0.092 mV (ff_hot) | 0.195 mV (ss_cold) | 0.253 mV (ff_hot), 11 of 30 outside |
| psrr_dc_mc, 5 samples at tt | at most 0.05 mV | 0.044 mV | 0.052 mV | 0.039 mV |
| clock_stopped, 5 samples a corner | printed | -4.6 to +1.6 mV | -9.2 to +9.6 mV | -12.6 to +12.5 mV |

Two rows that the default seeds meet are missed with other draws, so neither holds with margin over
mismatch. duty_zero follows the gain stage's output offset, which the clock_stopped row shows: with
the default seeds it stays within 4.6 mV, with seed 11 it reaches 12.6 mV, and 1 % of duty turns it
into 0.02 of itself at the output. psrr_dc_mc comes mostly from mismatch that turns the supply's
common-mode ripple into a differential one, about half in the CSA and half in the gain stage (an
operating-point and transient breakdown of the default seeds' first sample at tt, by hand). Both
need a further design change, for example a DC servo on the gain stage or a lower divider ratio with
more MRC devices in series, which would first need a bench that measures the drop of each device in
a stack.

The rows without samples draw no mismatch, so they gave the same values in every run, and only the
sampled rows are kept here.

## Crossed corners, every value

| Condition | Bench | Figure | Value | Unit | Limit | Result |
|---|---|---|---|---|---|---|
| ss_hot_low | chain | vout_mv (rate=100) | 16.911 | mV | >= 14, <= 26 | pass |
| ss_hot_low | chain | vout_mv (rate=0) | -3.1217e-07 | mV | >= -0.2, <= 0.2 | pass |
| ss_hot_low | phase | phase_deg | -1.842 | deg | printed | printed |
| ss_hot_low | noise | noise_af | 0.060269 | aF/rtHz | <= 0.1 | pass |
| ss_hot_low | loops | pm_csa_deg | 110.4 |  | >= 45 | pass |
| ss_hot_low | loops | pm_csa_cm_deg | 75.41 |  | >= 45 | pass |
| ss_hot_low | loops | pm_gain_deg | 110.1 |  | >= 45 | pass |
| ss_hot_low | loops | pm_gain_cm_deg | 69.92 |  | >= 45 | pass |
| ss_hot_low | loops | pm_gen_deg | 68.76 |  | >= 45 | pass |
| ss_hot_low | loops | pm_gen_buf_deg | 67.98 |  | >= 45 | pass |
| ss_hot_low | startup | t_ready_ms | 0.872 | ms | <= 10 | pass |
| ss_hot_low | gainstage | gain_cl | 51.7865 |  | >= 51.5, <= 52.5 | pass |
| ss_hot_low | mrc_drop | mrc_drop_mv | 5.39171 | mV | <= 5 | miss |
| ss_hot_low | mrc_drop | input_cm_mv | 2.39719 | mV | printed | printed |
| ss_hot_low | quadrature | quad_leak_mv (quad=10) | -5.366 | mV | >= -10.5, <= 10.5 | pass |
| ss_hot_low | quadrature | quad_leak_mv (quad=1) | -0.54245 | mV | >= -1.05, <= 1.05 | pass |
| ss_hot_low | gainstage | hp_pole_hz | 22.71178 | Hz | <= 100 | pass |
| ff_cold_high | chain | vout_mv (rate=100) | 23.809 | mV | >= 14, <= 26 | pass |
| ff_cold_high | chain | vout_mv (rate=0) | -1.1385e-06 | mV | >= -0.2, <= 0.2 | pass |
| ff_cold_high | phase | phase_deg | 0.1014 | deg | printed | printed |
| ff_cold_high | noise | noise_af | 0.050577 | aF/rtHz | <= 0.1 | pass |
| ff_cold_high | loops | pm_csa_deg | 110.2 |  | >= 45 | pass |
| ff_cold_high | loops | pm_csa_cm_deg | 72.52 |  | >= 45 | pass |
| ff_cold_high | loops | pm_gain_deg | 109.6 |  | >= 45 | pass |
| ff_cold_high | loops | pm_gain_cm_deg | 62.67 |  | >= 45 | pass |
| ff_cold_high | loops | pm_gen_deg | 61.31 |  | >= 45 | pass |
| ff_cold_high | loops | pm_gen_buf_deg | 59.37 |  | >= 45 | pass |
| ff_cold_high | startup | t_ready_ms | 1.268 | ms | <= 10 | pass |
| ff_cold_high | gainstage | gain_cl | 51.7718 |  | >= 51.5, <= 52.5 | pass |
| ff_cold_high | mrc_drop | mrc_drop_mv | 0.00465115 | mV | <= 5 | miss |
| ff_cold_high | mrc_drop | input_cm_mv | 2.79639 | mV | printed | printed |
| ff_cold_high | quadrature | quad_leak_mv (quad=10) | 0.90992 | mV | >= -10.5, <= 10.5 | pass |
| ff_cold_high | quadrature | quad_leak_mv (quad=1) | 0.050632 | mV | >= -1.05, <= 1.05 | pass |
| ff_cold_high | gainstage | hp_pole_hz | 60.48629 | Hz | <= 100 | pass |
| ff_hot_low | chain | vout_mv (rate=100) | 23.956 | mV | >= 14, <= 26 | pass |
| ff_hot_low | chain | vout_mv (rate=0) | -3.2989e-07 | mV | >= -0.2, <= 0.2 | pass |
| ff_hot_low | phase | phase_deg | -0.9021 | deg | printed | printed |
| ff_hot_low | noise | noise_af | 0.060045 | aF/rtHz | <= 0.1 | pass |
| ff_hot_low | loops | pm_csa_deg | 109.8 |  | >= 45 | pass |
| ff_hot_low | loops | pm_csa_cm_deg | 82.05 |  | >= 45 | pass |
| ff_hot_low | loops | pm_gain_deg | 108.3 |  | >= 45 | pass |
| ff_hot_low | loops | pm_gain_cm_deg | 60.35 |  | >= 45 | pass |
| ff_hot_low | loops | pm_gen_deg | 70.09 |  | >= 45 | pass |
| ff_hot_low | loops | pm_gen_buf_deg | 58.09 |  | >= 45 | pass |
| ff_hot_low | startup | t_ready_ms | 0.8762 | ms | <= 10 | pass |
| ff_hot_low | gainstage | gain_cl | 51.6359 |  | >= 51.5, <= 52.5 | pass |
| ff_hot_low | mrc_drop | mrc_drop_mv | 3.42271 | mV | <= 5 | miss |
| ff_hot_low | mrc_drop | input_cm_mv | 9.45621 | mV | printed | printed |
| ff_hot_low | quadrature | quad_leak_mv (quad=10) | -3.5454 | mV | >= -10.5, <= 10.5 | pass |
| ff_hot_low | quadrature | quad_leak_mv (quad=1) | -0.37111 | mV | >= -1.05, <= 1.05 | pass |
| ff_hot_low | gainstage | hp_pole_hz | 48.40848 | Hz | <= 100 | pass |
| ss_rc_low | chain | vout_mv (rate=100) | 23.58 | mV | >= 14, <= 26 | pass |
| ss_rc_low | chain | vout_mv (rate=0) | 8.1484e-07 | mV | >= -0.2, <= 0.2 | pass |
| ss_rc_low | phase | phase_deg | 0.412 | deg | printed | printed |
| ss_rc_low | noise | noise_af | 0.05112 | aF/rtHz | <= 0.1 | pass |
| ss_rc_low | loops | pm_csa_deg | 110.8 |  | >= 45 | pass |
| ss_rc_low | loops | pm_csa_cm_deg | 76.57 |  | >= 45 | pass |
| ss_rc_low | loops | pm_gain_deg | 109.8 |  | >= 45 | pass |
| ss_rc_low | loops | pm_gain_cm_deg | 59.25 |  | >= 45 | pass |
| ss_rc_low | loops | pm_gen_deg | 63.93 |  | >= 45 | pass |
| ss_rc_low | loops | pm_gen_buf_deg | 57.64 |  | >= 45 | pass |
| ss_rc_low | startup | t_ready_ms | 1.565 | ms | <= 10 | pass |
| ss_rc_low | gainstage | gain_cl | 51.771 |  | >= 51.5, <= 52.5 | pass |
| ss_rc_low | mrc_drop | mrc_drop_mv | 0.0052487 | mV | <= 5 | miss |
| ss_rc_low | mrc_drop | input_cm_mv | 1.21262 | mV | printed | printed |
| ss_rc_low | quadrature | quad_leak_mv (quad=10) | 2.2027 | mV | >= -10.5, <= 10.5 | pass |
| ss_rc_low | quadrature | quad_leak_mv (quad=1) | 0.18376 | mV | >= -1.05, <= 1.05 | pass |
| ss_rc_low | gainstage | hp_pole_hz | 49.68758 | Hz | <= 100 | pass |
| ff_rc_high | chain | vout_mv (rate=100) | 17.106 | mV | >= 14, <= 26 | pass |
| ff_rc_high | chain | vout_mv (rate=0) | -7.3033e-07 | mV | >= -0.2, <= 0.2 | pass |
| ff_rc_high | phase | phase_deg | -2.1069 | deg | printed | printed |
| ff_rc_high | noise | noise_af | 0.060963 | aF/rtHz | <= 0.1 | pass |
| ff_rc_high | loops | pm_csa_deg | 110.4 |  | >= 45 | pass |
| ff_rc_high | loops | pm_csa_cm_deg | 68.9 |  | >= 45 | pass |
| ff_rc_high | loops | pm_gain_deg | 110.4 |  | >= 45 | pass |
| ff_rc_high | loops | pm_gain_cm_deg | 72.44 |  | >= 45 | pass |
| ff_rc_high | loops | pm_gen_deg | 66.88 |  | >= 45 | pass |
| ff_rc_high | loops | pm_gen_buf_deg | 70.15 |  | >= 45 | pass |
| ff_rc_high | startup | t_ready_ms | 0.698 | ms | <= 10 | pass |
| ff_rc_high | gainstage | gain_cl | 51.7938 |  | >= 51.5, <= 52.5 | pass |
| ff_rc_high | mrc_drop | mrc_drop_mv | 4.91324 | mV | <= 5 | miss |
| ff_rc_high | mrc_drop | input_cm_mv | 4.83229 | mV | printed | printed |
| ff_rc_high | quadrature | quad_leak_mv (quad=10) | -6.2536 | mV | >= -10.5, <= 10.5 | pass |
| ff_rc_high | quadrature | quad_leak_mv (quad=1) | -0.62931 | mV | >= -1.05, <= 1.05 | pass |
| ff_rc_high | gainstage | hp_pole_hz | 25.1151 | Hz | <= 100 | pass |
| sf | chain | vout_mv (rate=100) | 19.974 | mV | >= 14, <= 26 | pass |
| sf | chain | vout_mv (rate=0) | 2.28e-07 | mV | >= -0.2, <= 0.2 | pass |
| sf | phase | phase_deg | -0.9261 | deg | printed | printed |
| sf | noise | noise_af | 0.054861 | aF/rtHz | <= 0.1 | pass |
| sf | loops | pm_csa_deg | 110.8 |  | >= 45 | pass |
| sf | loops | pm_csa_cm_deg | 72.09 |  | >= 45 | pass |
| sf | loops | pm_gain_deg | 110.5 |  | >= 45 | pass |
| sf | loops | pm_gain_cm_deg | 66.44 |  | >= 45 | pass |
| sf | loops | pm_gen_deg | 65.08 |  | >= 45 | pass |
| sf | loops | pm_gen_buf_deg | 64.15 |  | >= 45 | pass |
| sf | startup | t_ready_ms | 1.223 | ms | <= 10 | pass |
| sf | gainstage | gain_cl | 51.7896 |  | >= 51.5, <= 52.5 | pass |
| sf | mrc_drop | mrc_drop_mv | 0.0456427 | mV | <= 5 | miss |
| sf | mrc_drop | input_cm_mv | 2.18169 | mV | printed | printed |
| sf | quadrature | quad_leak_mv (quad=10) | -3.0017 | mV | >= -10.5, <= 10.5 | pass |
| sf | quadrature | quad_leak_mv (quad=1) | -0.31817 | mV | >= -1.05, <= 1.05 | pass |
| sf | gainstage | hp_pole_hz | 36.07033 | Hz | <= 100 | pass |
| fs | chain | vout_mv (rate=100) | 19.99 | mV | >= 14, <= 26 | pass |
| fs | chain | vout_mv (rate=0) | -2.5711e-06 | mV | >= -0.2, <= 0.2 | pass |
| fs | phase | phase_deg | -1.6053 | deg | printed | printed |
| fs | noise | noise_af | 0.054204 | aF/rtHz | <= 0.1 | pass |
| fs | loops | pm_csa_deg | 110.6 |  | >= 45 | pass |
| fs | loops | pm_csa_cm_deg | 81.46 |  | >= 45 | pass |
| fs | loops | pm_gain_deg | 109.8 |  | >= 45 | pass |
| fs | loops | pm_gain_cm_deg | 67.09 |  | >= 45 | pass |
| fs | loops | pm_gen_deg | 65.28 |  | >= 45 | pass |
| fs | loops | pm_gen_buf_deg | 63.6 |  | >= 45 | pass |
| fs | startup | t_ready_ms | 1.063 | ms | <= 10 | pass |
| fs | gainstage | gain_cl | 51.7262 |  | >= 51.5, <= 52.5 | pass |
| fs | mrc_drop | mrc_drop_mv | 0.0528189 | mV | <= 5 | miss |
| fs | mrc_drop | input_cm_mv | 12.3638 | mV | printed | printed |
| fs | quadrature | quad_leak_mv (quad=10) | -5.3874 | mV | >= -10.5, <= 10.5 | pass |
| fs | quadrature | quad_leak_mv (quad=1) | -0.55368 | mV | >= -1.05, <= 1.05 | pass |
| fs | gainstage | hp_pole_hz | 31.07726 | Hz | <= 100 | pass |
