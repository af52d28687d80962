* Estimated wire loads of the top-level nets outside the drawn core
* The core's own wiring and Cf0's bottom plates come from its extracted netlist.

.subckt hazel_wires vss inp inn csp csn gsp gsn gop gon gtp gtn vcm rst

* summing nodes, pad to core and the trim array's top plates
CWIP inp vss 60f
CWIN inn vss 60f

* charge amplifier outputs to the gain stage: the bottom plates of C1
* (52 x 3 fF, m3 under a 100 fF cell) and the routing to them
CWCP csp vss 200f
CWCN csn vss 200f

* gain-stage summing nodes and outputs
CWGSP gsp vss 15f
CWGSN gsn vss 15f
CWGOP gop vss 50f
CWGON gon vss 50f

* divider taps, gain stage to core
CWGTP gtp vss 20f
CWGTN gtn vss 20f

* common-mode reference from the bias block to the core and the gain stage
CWVCM vcm vss 20f

* reset line from the detector to the core and the gain stage
CWRST rst vss 30f

.ends hazel_wires
