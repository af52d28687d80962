# Layout record

Three blocks of HAZEL are drawn: the amplifier core, the gain stage and the trim array. This record
lists what their extracted netlists put on the summing nodes, against the budgets of the plan
(Architecture, Budgets for the drawn blocks), and the trim array's bit errors. Every figure is from
Magic's capacitance-only extraction (`make extract`) at commit 4e00d35, read by
`python3 tools/coupling.py hazel_core hazel_gain hazel_trimcap`, unless a row names another run.

| Block | Script | Size | Own configuration and row |
|---|---|---|---|
| hazel_core | layout/core.py | 294 um x 245 um | signoff/core.toml, core_noise |
| hazel_gain | layout/gain.py | 372 um x 245 um | signoff/gain.toml, gain_block_loaded |
| hazel_trimcap | layout/trim.py | 99 um x 129 um | signoff/trim.toml, trim_step |

## Summing nodes

The summing nodes are inp and inn (the CSA's inputs, which the trim array's top plates ina and inb
join), and the gain stage's sp and sn with the OTA gates gp and gn, which the core's gsp and gsn
join through the gain MRC.

| Block | Nodes | Figure | First side | Second side | Budget | Result |
|---|---|---|---|---|---|---|
| hazel_gain | sp with gp, sn with gn | feedback capacitance beyond C2 | -0.51 fF | -0.57 fF | 0.2 fF | met |
| hazel_gain | sp with gp, sn with gn | largest bias or supply net | none | none | 0.1 fF | met |
| hazel_core | gsp, gsn | feedback capacitance beyond C2 | 0.16 fF | 0.16 fF | 0.2 fF | met |
| hazel_core | gsp, gsn | largest bias or supply net | 0.095 fF (vc) | 0.096 fF (vc) | 0.1 fF | met |
| hazel_core | inp, inn | largest bias or supply net | 0.65 fF (vc) | 0.64 fF (vc) | 0.1 fF | over |
| hazel_trimcap | ina, inb | largest bias or supply net | none | none | 0.1 fF | met |
| hazel_trimcap | ina, inb | top plates to vss | 24.1 fF | 18.9 fF | 60 fF | met |
| every block | every summing node | clk and the demodulator's clock nets | none drawn | none drawn | 1 aF (CSA), 3 aF (gain) | not yet applicable |

The clock budgets bind once the demodulator and the macro are drawn. Until then no clock net lies
in a drawn block, and func_zero and duty_zero run with the demodulator as a schematic.

### Feedback capacitance of the gain stage

A coupling from a summing node to an output adds to C2 whole, and one to a divider tap by the tap's
share of the swing (a quarter). Read that way, the drawn gain stage puts 1.92 fF from sp to the
outputs and taps and 1.93 fF from sn, against the budget of 0.2 fF. Nearly all of it is the plate
fringe that Magic adds between the plates of every MIM cell: a single 6.92 um cell drawn with the
same tabs and extracted alone carries 0.94 fF, so C2's two cells bring 1.87 fF of their own. C1's
104 cells carry the same fringe, so the ratio C1/C2 keeps, and the tool counts the coupling to the
side's own input divided by 52 as matched by C1 (2.43 and 2.50 fF). What is left is the figure in
the table. The loaded gain on the extracted gain stage agrees: 51.66 at ff_hot against 51.60 on its
schematic (`signoff sim signoff/hazel.toml gainstage` at the three corners, d445e0b).

The OTA gates also couple to their own pair's drains, 26.5 fF from gp to x1 and from gn to x2, and
53 fF to the tail. That is the fringe of the pair's own gates against its drain and source strips,
20 fingers a side, and not wiring. It is Miller capacitance across the first stage and costs loop
gain at 10 kHz: with those two capacitors taken out of the merged netlist by hand, the loaded gain
at ff_hot rose from 51.66 to 51.78 (`signoff sim signoff/hazel.toml gainstage --corner ff_hot`).

### Bias and supply coupling of the core

The core was drawn before these budgets were set. Its first extraction put 4.27 fF from vcm on inp,
0.70 fF from vc and 0.42 fF from vdd, and 0.38 fF from vc on gsp. Its routing was then reworked with
the devices left as they were. Bare vss tracks now separate vcm from the OTA gates in the CMFB row,
the ports and bridges of vdd, ib_ota, cmfg and cmfb sit at the top edge so that their columns no
longer cross the summing-node tracks, an M3 plate on vss takes the place of every other column where
it crosses them, and the gain MRC's row has its tracks in the order gtn, gtp, vss, gsn, gsp. Every
bias and supply net is now under 0.1 fF at gsp and gsn, and all but three at inp and inn. Those
three come from the devices' own drawn geometry and can't be routed away:

| Net | inp side | inn side | Where it comes from |
|---|---|---|---|
| vc | 0.65 fF | 0.64 fF | the CSA MRC's gates on each side of its inp or inn strip (W = 15 um, L = 0.25 um) |
| vcm | 0.37 fF | 0.60 fF | the hold switch between each summing node and vcm (a 0.15 um gate), and the CMFB row's vcm gates 0.29 um from the OTA gates |
| xota_cmsense | 0.25 fF | 0.25 fF | the CMFB sense devices, whose sources lie beside the OTA gates |

They stay in signoff/pending. What the budget guards against is supply ripple at the outputs, and
psrr_dc, which runs with 10 mV of 10 kHz on vdd, is met with these couplings in the netlist (HAZEL
datasheet, Clock, supply and reference tolerance). Note that the vcm coupling differs by 0.23 fF
between the sides, which turns ripple on vcm into a differential signal; ripple on vcm is kept to
1.9 % of the supply's at ss_cold (Design failures, the supply row).

## Trim array

`signoff sim signoff/trim.toml trim_steps` at the three corners (d445e0b, Cf0 of 80 cells) measured
the effective capacitance from each output to its summing node at every code. The worst step between
adjacent codes is the one from code 0 to 1, one cell in Cf0's 80, 1.251 % at tt and ss_cold and
1.252 % at ff_hot against trim_step's 1.3 %. Over 30 mismatch samples at each corner it spread from
1.248 to 1.256 %. Each bit against its count of cells times the array's mean cell, worse side:

| Bit | tt (fF) | ss_cold (fF) | ff_hot (fF) | 30 samples, all corners (fF) |
|---|---|---|---|---|
| 0 | 0.014 | 0.016 | 0.014 | -0.06 to 0.06 |
| 1 | -0.008 | -0.005 | -0.008 | -0.08 to 0.09 |
| 2 | 0.044 | 0.049 | 0.044 | -0.10 to 0.19 |
| 3 | 0.059 | 0.070 | 0.059 | -0.18 to 0.21 |
| 4 | 0.083 | 0.102 | 0.083 | -0.18 to 0.33 |
| 5 | -0.136 | -0.115 | -0.136 | -0.33 to 0.28 |
| 6 | -0.064 | -0.157 | -0.063 | -0.50 to 0.19 |

Every bit is within the plan's 0.8 fF. The mean cell is 12.29 fF at tt, of which about 0.28 fF is the
plate fringe that Magic adds to every cell, Cf0's cells included. A code differs from the sum of its
bits by at most 0.04 fF, because an on switch and an off switch load the bottom plates differently.
