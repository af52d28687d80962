* hazel_gain, hand-made: a capacitor value that is not a number
.subckt hazel_gain vdd vss ip in sp sn gp gn op on tp tn vcm ib cmo cmi rst pd
Cw1 sp on 6.0e-17x
Cw2 sn op 50e-18
.ends
