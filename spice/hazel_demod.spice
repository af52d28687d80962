* hazel_demod: transmission-gate commutator

.subckt hazel_demod vdd vss clk pd ip in op on

* clock buffer
* The input stage is a NOR with pd, so in power-down phase stays high and
* nothing toggles.
* long input stage limits crowbar on slow edges
XMbn1 clkb clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds clkb low in power-down
XMbn1d clkb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the width of the single inverter's PMOS, for the same threshold in series
XMbp1 clkb clk mid vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
* series PMOS, off in power-down
XMbp1d mid pd vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
* four switch gates and XMbn3, XMbp3
XMbn2 phase clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four switch gates and XMbn3, XMbp3
XMbp2 phase clkb vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* four switch gates
XMbn3 phaseb phase vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four switch gates
XMbp3 phaseb phase vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* straight switches, on while clk is high
* short, Ron far below the low-pass legs
XMsppn op phase ip vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt for headroom at 0.75 V
XMsppp op phaseb ip vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short, Ron far below the low-pass legs
XMsnnn on phase in vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt for headroom at 0.75 V
XMsnnp on phaseb in vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* crossed switches, on while clk is low
* short, Ron far below the low-pass legs
XMspnn on phaseb ip vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt for headroom at 0.75 V
XMspnp on phase ip vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short, Ron far below the low-pass legs
XMsnpn op phaseb in vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt for headroom at 0.75 V
XMsnpp op phase in vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hazel_demod
