* gain-stage MRC pair
.subckt hazel_mrc_gain a1 b1 a2 b2 vc vss

* One device a side from the output divider's tap to the summing node. W sets
* 5.5 Gohm, which the divider's ratio of 10 makes 55 Gohm of feedback, a 29 Hz
* pole with C2. Same length as the CSA unit so that both track the replica.
xm1 a1 vc b1 vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ 5.5 Gohm, a tenth of the feedback
xm2 a2 vc b2 vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ as xm1

.ends hazel_mrc_gain
