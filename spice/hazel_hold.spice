* CSA hold and reset switches
.subckt hazel_hold inp inn csp csn vcm rst vss

* summing nodes to vcm
* Minimum devices with the small drain on the summing node, so the extra
* junction leakage that the MRC carries is a few percent of its own.
xs1 inp rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 8 kohm at ss_cold, 0.1 us into 12 pF
xs2 inn rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xs1

* CSA outputs to vcm
xs3 csn rst vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the output against the OTA's 2 uA branch within 20 mV
xs4 csp rst vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs3

.ends hazel_hold
