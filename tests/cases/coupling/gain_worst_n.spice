* hazel_gain, hand-made: sp 50 aF beyond C2 and 20 aF to vcm, sn 250 aF and 150 aF
.subckt hazel_gain vdd vss ip in sp sn gp gn op on tp tn vcm ib cmo cmi rst pd
Cw1 sp on 50e-18
Cw2 sn op 250e-18
Cw3 sp vcm 20e-18
Cw4 sn vcm 150e-18
.ends
