# Crossed corners and other mismatch draws

These runs were made on the design at commit 324d143. The circuit changes that followed the review of
the chain as a wearable patch drives it (Design review of the plan) came later, and the crossings were
not run again on the present design.

The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, res and cap high) and ff_hot
(ff, 1.9 V, 70 C, res and cap low). Every row of the sign-off runs there. The specification's ranges
also allow the crossings below, so each block's shortest bench was run once at each of them, outside
CI, with `signoff run tools/crossed.toml` at commit 324d143 on the schematic (no mismatch). The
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

Nothing failed, so no block was mended and no case was added as a row. The run ended in SIGNOFF PASS
with all 13 rows met. The figures that came closest to a limit or moved most were these:

- The phase at 10 kHz spans -1.79 deg (ff_rc_high) to +0.73 deg (ss_rc_low). Against the typical
  -0.78 deg of the same commit that is -1.0 and +1.5 deg, inside the 3 deg of the specification's goals.
- The largest voltage across an MRC device is 3.46 mV at ff_rc_high and 3.44 mV at ss_hot_low (limit
  5 mV). Both are hot corners, where junction leakage is highest.
- The CSA's input common mode sits 6.89 mV above vcm at fs and 5.28 mV at ff_hot_low. The locked
  corners give at most 5.32 mV (ff_hot).
- The quadrature leak at 10 times full scale reaches -5.31 mV at ff_rc_high (limit 10.5 mV). At full
  scale it reaches -0.53 mV. That run judged both points against 10.5 mV; the full-scale point has
  had its own 1.05 mV row (quad_leak_1x) since, which every value here meets.
- The lowest phase margin is 57.6 deg, for the generator's vcm buffer at ss_rc_low.

The last table of this page lists every value of that run. It was written by `python3 tools/corners_table.py
build/signoff/crossed/spec --config tools/crossed.toml` with the configuration of commit 324d143. The
result is the run's status for the row, which holds over all its values.

## Other mismatch draws

The sampled rows were designed and tuned on the default seeds. At commit 324d143 the spec rows were run
again, outside CI and on the schematic, with two other sets of draws: `signoff run signoff/hazel.toml
--only spec --seed 7` and the same with `--seed 11`. Both ended in SIGNOFF PARTIAL with every row met
except the two model rows, which are pending because the model is not built. The rows with samples
came out as follows (worst sample of each run).

| Row | Limit | Seed 7 | Seed 11 |
|---|---|---|---|
| func_zero_tt, 5 samples | -0.2 to 0.2 mV | -0.0017 mV | 0.0015 mV |
| trim_accuracy, 5 samples a corner | -1 to 1 % | 0.40 % (ss_cold) | -0.38 % (ss_cold) |
| trim_range, 3 samples a corner | -1 to 1 % | -0.49 % (ss_cold, 1.66) | -0.43 % (ss_cold, 1.66) |
| gain_pole, 10 samples a corner | at most 100 Hz | 73.7 Hz (ff_hot) | 48.1 Hz (ff_hot) |

The gain stage's high-pass corner is the row with the least margin over draws (73.7 Hz in one seed 7
sample at ff_hot, against 53.7 Hz at most with the default seeds).

The rows without samples draw no mismatch, so they gave the same values in both runs, and only the
sampled rows are kept here.

## Crossed corners, every value

| Condition | Bench | Figure | Value | Unit | Limit | Result |
|---|---|---|---|---|---|---|
| ss_hot_low | chain | vout_mv (rate=100) | 16.91 | mV | >= 14, <= 26 | pass |
| ss_hot_low | chain | vout_mv (rate=0) | 3.84e-07 | mV | >= -0.2, <= 0.2 | pass |
| ss_hot_low | phase | phase_deg | -1.5546 | deg | printed | printed |
| ss_hot_low | noise | noise_af | 0.060345 | aF/rtHz | <= 0.1 | pass |
| ss_hot_low | loops | pm_csa_deg | 119.9 |  | >= 45 | pass |
| ss_hot_low | loops | pm_csa_cm_deg | 138.6 |  | >= 45 | pass |
| ss_hot_low | loops | pm_gain_deg | 121.9 |  | >= 45 | pass |
| ss_hot_low | loops | pm_gain_cm_deg | 78.52 |  | >= 45 | pass |
| ss_hot_low | loops | pm_gen_deg | 68.42 |  | >= 45 | pass |
| ss_hot_low | loops | pm_gen_buf_deg | 68.05 |  | >= 45 | pass |
| ss_hot_low | startup | t_ready_ms | 1.045 | ms | <= 10 | pass |
| ss_hot_low | gainstage | gain_cl | 51.7273 |  | >= 51.5, <= 52.5 | pass |
| ss_hot_low | mrc_drop | mrc_drop_mv | 3.43659 | mV | <= 5 | pass |
| ss_hot_low | mrc_drop | input_cm_mv | 1.67908 | mV | printed | printed |
| ss_hot_low | quadrature | quad_leak_mv (quad=1) | -0.45705 | mV | >= -10.5, <= 10.5 | pass |
| ss_hot_low | quadrature | quad_leak_mv (quad=10) | -4.5464 | mV | >= -10.5, <= 10.5 | pass |
| ff_cold_high | chain | vout_mv (rate=100) | 23.749 | mV | >= 14, <= 26 | pass |
| ff_cold_high | chain | vout_mv (rate=0) | 1.0017e-06 | mV | >= -0.2, <= 0.2 | pass |
| ff_cold_high | phase | phase_deg | 0.3457 | deg | printed | printed |
| ff_cold_high | noise | noise_af | 0.050601 | aF/rtHz | <= 0.1 | pass |
| ff_cold_high | loops | pm_csa_deg | 120.4 |  | >= 45 | pass |
| ff_cold_high | loops | pm_csa_cm_deg | 133.3 |  | >= 45 | pass |
| ff_cold_high | loops | pm_gain_deg | 121.9 |  | >= 45 | pass |
| ff_cold_high | loops | pm_gain_cm_deg | 70.15 |  | >= 45 | pass |
| ff_cold_high | loops | pm_gen_deg | 60.85 |  | >= 45 | pass |
| ff_cold_high | loops | pm_gen_buf_deg | 59.4 |  | >= 45 | pass |
| ff_cold_high | startup | t_ready_ms | 1.315 | ms | <= 10 | pass |
| ff_cold_high | gainstage | gain_cl | 51.717 |  | >= 51.5, <= 52.5 | pass |
| ff_cold_high | mrc_drop | mrc_drop_mv | 0.00359801 | mV | <= 5 | pass |
| ff_cold_high | mrc_drop | input_cm_mv | 2.14949 | mV | printed | printed |
| ff_cold_high | quadrature | quad_leak_mv (quad=1) | 0.15159 | mV | >= -10.5, <= 10.5 | pass |
| ff_cold_high | quadrature | quad_leak_mv (quad=10) | 1.8443 | mV | >= -10.5, <= 10.5 | pass |
| ff_hot_low | chain | vout_mv (rate=100) | 23.92 | mV | >= 14, <= 26 | pass |
| ff_hot_low | chain | vout_mv (rate=0) | 2.9298e-07 | mV | >= -0.2, <= 0.2 | pass |
| ff_hot_low | phase | phase_deg | -0.3842 | deg | printed | printed |
| ff_hot_low | noise | noise_af | 0.061043 | aF/rtHz | <= 0.1 | pass |
| ff_hot_low | loops | pm_csa_deg | 120.5 |  | >= 45 | pass |
| ff_hot_low | loops | pm_csa_cm_deg | 134.4 |  | >= 45 | pass |
| ff_hot_low | loops | pm_gain_deg | 121.2 |  | >= 45 | pass |
| ff_hot_low | loops | pm_gain_cm_deg | 68.58 |  | >= 45 | pass |
| ff_hot_low | loops | pm_gen_deg | 69.77 |  | >= 45 | pass |
| ff_hot_low | loops | pm_gen_buf_deg | 58.09 |  | >= 45 | pass |
| ff_hot_low | startup | t_ready_ms | 0.9688 | ms | <= 10 | pass |
| ff_hot_low | gainstage | gain_cl | 51.6521 |  | >= 51.5, <= 52.5 | pass |
| ff_hot_low | mrc_drop | mrc_drop_mv | 2.53825 | mV | <= 5 | pass |
| ff_hot_low | mrc_drop | input_cm_mv | 5.27774 | mV | printed | printed |
| ff_hot_low | quadrature | quad_leak_mv (quad=1) | -0.15508 | mV | >= -10.5, <= 10.5 | pass |
| ff_hot_low | quadrature | quad_leak_mv (quad=10) | -1.3992 | mV | >= -10.5, <= 10.5 | pass |
| ss_rc_low | chain | vout_mv (rate=100) | 23.487 | mV | >= 14, <= 26 | pass |
| ss_rc_low | chain | vout_mv (rate=0) | 6.0074e-07 | mV | >= -0.2, <= 0.2 | pass |
| ss_rc_low | phase | phase_deg | 0.7262 | deg | printed | printed |
| ss_rc_low | noise | noise_af | 0.051123 | aF/rtHz | <= 0.1 | pass |
| ss_rc_low | loops | pm_csa_deg | 121.2 |  | >= 45 | pass |
| ss_rc_low | loops | pm_csa_cm_deg | 133.3 |  | >= 45 | pass |
| ss_rc_low | loops | pm_gain_deg | 122.1 |  | >= 45 | pass |
| ss_rc_low | loops | pm_gain_cm_deg | 64.29 |  | >= 45 | pass |
| ss_rc_low | loops | pm_gen_deg | 63.48 |  | >= 45 | pass |
| ss_rc_low | loops | pm_gen_buf_deg | 57.58 |  | >= 45 | pass |
| ss_rc_low | startup | t_ready_ms | 1.585 | ms | <= 10 | pass |
| ss_rc_low | gainstage | gain_cl | 51.6498 |  | >= 51.5, <= 52.5 | pass |
| ss_rc_low | mrc_drop | mrc_drop_mv | 0.00298151 | mV | <= 5 | pass |
| ss_rc_low | mrc_drop | input_cm_mv | 0.914466 | mV | printed | printed |
| ss_rc_low | quadrature | quad_leak_mv (quad=1) | 0.31282 | mV | >= -10.5, <= 10.5 | pass |
| ss_rc_low | quadrature | quad_leak_mv (quad=10) | 3.4499 | mV | >= -10.5, <= 10.5 | pass |
| ff_rc_high | chain | vout_mv (rate=100) | 17.122 | mV | >= 14, <= 26 | pass |
| ff_rc_high | chain | vout_mv (rate=0) | 2.1603e-07 | mV | >= -0.2, <= 0.2 | pass |
| ff_rc_high | phase | phase_deg | -1.7852 | deg | printed | printed |
| ff_rc_high | noise | noise_af | 0.060247 | aF/rtHz | <= 0.1 | pass |
| ff_rc_high | loops | pm_csa_deg | 120.1 |  | >= 45 | pass |
| ff_rc_high | loops | pm_csa_cm_deg | 139.0 |  | >= 45 | pass |
| ff_rc_high | loops | pm_gain_deg | 122.5 |  | >= 45 | pass |
| ff_rc_high | loops | pm_gain_cm_deg | 79.4 |  | >= 45 | pass |
| ff_rc_high | loops | pm_gen_deg | 66.51 |  | >= 45 | pass |
| ff_rc_high | loops | pm_gen_buf_deg | 70.26 |  | >= 45 | pass |
| ff_rc_high | startup | t_ready_ms | 0.6994 | ms | <= 10 | pass |
| ff_rc_high | gainstage | gain_cl | 51.737 |  | >= 51.5, <= 52.5 | pass |
| ff_rc_high | mrc_drop | mrc_drop_mv | 3.46499 | mV | <= 5 | pass |
| ff_rc_high | mrc_drop | input_cm_mv | 3.43352 | mV | printed | printed |
| ff_rc_high | quadrature | quad_leak_mv (quad=1) | -0.53325 | mV | >= -10.5, <= 10.5 | pass |
| ff_rc_high | quadrature | quad_leak_mv (quad=10) | -5.3083 | mV | >= -10.5, <= 10.5 | pass |
| sf | chain | vout_mv (rate=100) | 19.948 | mV | >= 14, <= 26 | pass |
| sf | chain | vout_mv (rate=0) | 3.4041e-08 | mV | >= -0.2, <= 0.2 | pass |
| sf | phase | phase_deg | -0.6707 | deg | printed | printed |
| sf | noise | noise_af | 0.054745 | aF/rtHz | <= 0.1 | pass |
| sf | loops | pm_csa_deg | 121.4 |  | >= 45 | pass |
| sf | loops | pm_csa_cm_deg | 135.4 |  | >= 45 | pass |
| sf | loops | pm_gain_deg | 123.1 |  | >= 45 | pass |
| sf | loops | pm_gain_cm_deg | 75.44 |  | >= 45 | pass |
| sf | loops | pm_gen_deg | 64.68 |  | >= 45 | pass |
| sf | loops | pm_gen_buf_deg | 64.21 |  | >= 45 | pass |
| sf | startup | t_ready_ms | 1.275 | ms | <= 10 | pass |
| sf | gainstage | gain_cl | 51.7248 |  | >= 51.5, <= 52.5 | pass |
| sf | mrc_drop | mrc_drop_mv | 0.0438037 | mV | <= 5 | pass |
| sf | mrc_drop | input_cm_mv | 1.88212 | mV | printed | printed |
| sf | quadrature | quad_leak_mv (quad=1) | -0.22891 | mV | >= -10.5, <= 10.5 | pass |
| sf | quadrature | quad_leak_mv (quad=10) | -2.1528 | mV | >= -10.5, <= 10.5 | pass |
| fs | chain | vout_mv (rate=100) | 19.96 | mV | >= 14, <= 26 | pass |
| fs | chain | vout_mv (rate=0) | 3.9797e-07 | mV | >= -0.2, <= 0.2 | pass |
| fs | phase | phase_deg | -1.1215 | deg | printed | printed |
| fs | noise | noise_af | 0.055213 | aF/rtHz | <= 0.1 | pass |
| fs | loops | pm_csa_deg | 121.4 |  | >= 45 | pass |
| fs | loops | pm_csa_cm_deg | 135.4 |  | >= 45 | pass |
| fs | loops | pm_gain_deg | 122.8 |  | >= 45 | pass |
| fs | loops | pm_gain_cm_deg | 75.65 |  | >= 45 | pass |
| fs | loops | pm_gen_deg | 64.91 |  | >= 45 | pass |
| fs | loops | pm_gen_buf_deg | 63.65 |  | >= 45 | pass |
| fs | startup | t_ready_ms | 1.161 | ms | <= 10 | pass |
| fs | gainstage | gain_cl | 51.7054 |  | >= 51.5, <= 52.5 | pass |
| fs | mrc_drop | mrc_drop_mv | 0.0394788 | mV | <= 5 | pass |
| fs | mrc_drop | input_cm_mv | 6.88638 | mV | printed | printed |
| fs | quadrature | quad_leak_mv (quad=1) | -0.38487 | mV | >= -10.5, <= 10.5 | pass |
| fs | quadrature | quad_leak_mv (quad=10) | -3.7381 | mV | >= -10.5, <= 10.5 | pass |
