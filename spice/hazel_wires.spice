* Estimated wire loads of the top-level nets between the blocks
* The drawn blocks' own wiring and plates come from their extracted netlists.

.subckt hazel_wires vss inp inn csp csn gsp gsn gop gon gtp gtn vcm rst

* summing nodes, pad to core and core to the trim array; the array's top
* plates come from its extracted netlist
CWIP inp vss 20f
CWIN inn vss 20f

* charge amplifier outputs, core to the gain stage and the trim array
CWCP csp vss 30f
CWCN csn vss 30f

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
