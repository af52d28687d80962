* hazel_gain, hand-made: p side 80 aF beyond C2, n side 70 aF
.subckt hazel_gain vdd vss ip in sp sn gp gn op on tp tn vcm ib cmo cmi rst pd
X0 sp ip sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X1 sp on sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 x1 gp tail tail sky130_fd_pr__pfet_01v8_lvt ad=92.8 pd=640.58 as=92.8 ps=640.58 w=320 l=4
Cw1 sp on 60e-18
Cw2 gp on 20e-18
Cw3 op sp 10e-18
Cw4 sp op 1e-17
Cw5 sp tn 200e-18
Cw6 gp tp 40e-18
Cw7 sp ip 5.2e-15
Cw8 in sp 1.04e-15
Cw9 sp gp 3e-15
Cw10 sp vss 10e-15
Cw11 sp vcm 90e-18
Cw12 vdd sp 30e-18
Cw20 sn op 100e-18
Cw21 gn tp 80e-18
Cw22 sn in 2.6e-15
Cw23 gn vss 8e-15
Cw24 sn vdd 50e-18
Cw25 rst sn 0.4f
Cw26 op on 1e-15
.ends
