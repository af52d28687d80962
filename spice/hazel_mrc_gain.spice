* gain-stage MRC pair
.subckt hazel_mrc_gain a1 b1 a2 b2 vc vss

* Two devices a side from the output divider's tap to the summing node. Per
* square they conduct like the wide replica unit, so a W = 3.3 pair in series
* gives about 5.6 Gohm, which the divider's ratio of 4 makes 22 Gohm of
* feedback, a pole near 35 Hz with C2 of two cells. One device alone gave 58 to 79 Hz and
* crossed 100 Hz in mismatch samples at ff_hot.
xm1 a1 vc m1 vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ half of the 5.6 Gohm, same length as the CSA unit
xm2 m1 vc b1 vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ as xm1
xm3 a2 vc m2 vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ as xm1
xm4 m2 vc b2 vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ as xm1

.ends hazel_mrc_gain
