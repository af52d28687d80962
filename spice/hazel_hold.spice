* CSA hold and reset switches
.subckt hazel_hold inp inn csp csn vcm rst pd vss

* summing nodes to vcm in power-down
* Minimum devices with the small drain on the summing node, so the extra
* junction leakage that the MRC carries is a few percent of its own.
xs1 inp pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 8 kohm at ss_cold, 0.1 us into 12 pF
xs2 inn pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xs1

* across the feedback, on reset and in power-down
* The CSA becomes a unity-gain follower that takes up the event's charge. Its
* outputs are not tied to vcm while it runs, because the OTA's common-mode
* current would then flow into vcm and lift it by 0.17 V.
xs3 inp rst csn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small drain on the summing node, as xs1
xs4 inn rst csp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xs3

.ends hazel_hold
