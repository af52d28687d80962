* Estimated wire loads of the top-level nets, until the layout is extracted

.subckt hazel_wires vss inp inn csp csn gsp gsn gop gon gtp gtn vc vcm

* summing nodes, pad to core and the trim array's top plates
CWIP inp vss 60f
CWIN inn vss 60f

* Charge amplifier outputs: the bottom plates of Cf0 (90 x 0.5 fF) and of C1
* (52 x 3 fF, m3 under a 100 fF cell) and the routing between them
CWCP csp vss 250f
CWCN csn vss 250f

* gain-stage summing nodes and outputs
CWGSP gsp vss 20f
CWGSN gsn vss 20f
CWGOP gop vss 50f
CWGON gon vss 50f

* divider taps, gain stage to core
CWGTP gtp vss 20f
CWGTN gtn vss 20f

* control voltage and common-mode reference, routed across the core
CWVC vc vss 30f
CWVCM vcm vss 30f

.ends hazel_wires
