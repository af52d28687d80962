* hazel_core, hand-made, with clock nets: gsp 4 aF from two clock nets, inp 0.5 aF
.subckt hazel_core vdd vss inp inn cgp cgn csp csn gsp gsn gtp gtn vcm ib_ota ib_gen vc vca bm bmg cmfb cmfg rst pd pdb clk
Cw1 gsp clk 2e-18
Cw2 xdem_phase gsp 2e-18
Cw3 inp clk 0.5e-18
Cw4 gsn clk 1e-18
Cw5 gsp xmrg_m1 400e-18
Cw6 gsn gtp 100e-18
.ends
