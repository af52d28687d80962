* hazel_trimcap, hand-made: ina 65 fF to vss in two pieces, inb 20 fF
.subckt hazel_trimcap vdd vss ina outa inb outb t0 t1 t2 t3 t4 t5 t6
Cw1 ina vss 30e-15
Cw2 vss ina 35e-15
Cw3 inb vss 20e-15
Cw4 ina t3 50e-18
.ends
