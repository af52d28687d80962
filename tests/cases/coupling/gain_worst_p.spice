* hazel_gain, hand-made: sp 250 aF beyond C2 and 150 aF to vdd, sn 50 aF and 20 aF
.subckt hazel_gain vdd vss ip in sp sn gp gn op on tp tn vcm ib cmo cmi rst pd
Cw1 sp on 250e-18
Cw2 sn op 50e-18
Cw3 sp vdd 150e-18
Cw4 sn vdd 20e-18
.ends
