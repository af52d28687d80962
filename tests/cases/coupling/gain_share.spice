* hazel_gain, hand-made: a tap coupling alone on sp, an output coupling alone on sn
.subckt hazel_gain vdd vss ip in sp sn gp gn op on tp tn vcm ib cmo cmi rst pd
Cw1 sp tn 0.6e-15
Cw2 sn op 0.12e-15
Cw3 gp vss 5e-15
Cw4 gn vss 5e-15
.ends
