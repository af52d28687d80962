* hazel_gain, hand-made: the n side's OTA gate is missing
.subckt hazel_gain vdd vss ip in sp sn gp op on tp tn vcm ib cmo cmi rst pd
Cw1 sp on 50e-18
Cw2 sn op 50e-18
.ends
