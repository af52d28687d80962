* hazel_gain, hand-made: a capacitor line without its value
.subckt hazel_gain vdd vss ip in sp sn gp gn op on tp tn vcm ib cmo cmi rst pd
Cw1 sp on
Cw2 sn op 50e-18
.ends
