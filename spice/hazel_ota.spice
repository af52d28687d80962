* hazel_ota: folded-cascode CSA amplifier with input common-mode feedback

.subckt hazel_ota vdd vss inp inn outp outn vcm ib cmfb cmfg

* pmos bias from ib
* The unit is wide for a low vdsat. The tail sits at vcm plus the pair's
* source-gate voltage, which leaves it little room at ss_cold with 1.1 uA.
* unit source, 1 uA, vdsat near 0.13 V at ss_cold
XPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 18 units, 9 uA a side for gm near 140 uS
XPT tail ib vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=4 m=18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 2 units, 2 uA output branch
XPSN topn ib vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=4 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 2 units, 2 uA output branch
XPSP topp ib vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=4 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 2 units, 2 uA common-mode amplifier tail
XPCT cmtail ib vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=4 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode gate biases
* half unit, 0.5 uA for the nmos cascode bias
XPNB nbias ib vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* weak diode sets nbias near 1.17 V, fold nodes near 0.46 V
XNNB nbias nbias nstack vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* triode foot adds about 0.15 V to the diode
XNNS nstack nbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* copy of the nbias stack, 0.5 uA into the pmos bias diode
XNPB pbias nbias pstack vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* triode foot, as in the nbias stack
XNPS pstack nbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak diode keeps 0.35 V across the top sources
XPPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair
* lvt in its own well for headroom, large area against flicker noise
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt W=120 L=2 ad=34.8 as=34.8 pd=240.6 ps=240.6
* matched to XM1
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt W=120 L=2 ad=34.8 as=34.8 pd=240.6 ps=240.6

* folded cascode branches
* 11 units of the common-mode diode, 11 uA; lvt keeps cmfb low so the
* common-mode reference devices stay saturated at ff_hot. Their gates (cmfg)
* come out apart from cmfb, so the loop-gain bench can break the
* common-mode loop where both of its sense paths pass.
XNBN foldn cmfg degn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to XNBN
XNBP foldp cmfg degp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 uA in weak inversion, short for a fast fold pole
XNCN outn nbias foldn vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XNCN
XNCP outp nbias foldp vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 uA cascode, short for small output capacitance
XPCN outn pbias topn vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XPCN
XPCP outp pbias topp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink degeneration
* The sinks gave most of the flicker noise, so they are degenerated with poly (about 0.22 V at
* 11 uA).
* The sinks use eleven copies of the diode's strips in parallel (m=11), so
* the 11:1 ratio is set by identical units rather than by strip widths.
* four strips, about 20 kohm a side with m=11
XRN1 degn rn1 vss sky130_fd_pr__res_high_po W=0.35 L=60 m=11
XRN2 rn1 rn2 vss sky130_fd_pr__res_high_po W=0.35 L=60 m=11
XRN3 rn2 rn3 vss sky130_fd_pr__res_high_po W=0.35 L=60 m=11
XRN4 rn3 vss vss sky130_fd_pr__res_high_po W=0.35 L=60 m=11
XRP1 degp rp1 vss sky130_fd_pr__res_high_po W=0.35 L=60 m=11
XRP2 rp1 rp2 vss sky130_fd_pr__res_high_po W=0.35 L=60 m=11
XRP3 rp2 rp3 vss sky130_fd_pr__res_high_po W=0.35 L=60 m=11
XRP4 rp3 vss vss sky130_fd_pr__res_high_po W=0.35 L=60 m=11
* the diode's own strips, one unit
XRD1 degd rd1 vss sky130_fd_pr__res_high_po W=0.35 L=60
XRD2 rd1 rd2 vss sky130_fd_pr__res_high_po W=0.35 L=60
XRD3 rd2 rd3 vss sky130_fd_pr__res_high_po W=0.35 L=60
XRD4 rd3 vss vss sky130_fd_pr__res_high_po W=0.35 L=60

* input common-mode feedback
* The amplifier compares the input common mode with vcm and steers the sink current, so the
* external feedback pulls the inputs onto vcm. A higher input common mode raises cmfb.
* Sense side: two units on each input and one on each output, so the output
* common mode has a third of the weight. Sensing the input alone lets the
* outputs sit at vdd at power-up, where the MRC is saturated and feeds the
* input only its weak-inversion current, and the outputs then take tens of
* milliseconds to come down. The input common mode still moves by only half
* the MRC's small leakage drop. Every device is the same unit so the two
* sides balance at vcm.
* unit, 1/6 of the 2 uA tail, small for low input capacitance
XS1a cmsense inp cmtail cmtail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit
XS1b cmsense inp cmtail cmtail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit
XS2a cmsense inn cmtail cmtail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit
XS2b cmsense inn cmtail cmtail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit on the output
XS3 cmsense outp cmtail cmtail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit on the output
XS4 cmsense outn cmtail cmtail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference side, six units at vcm
XR1 cmfb vcm cmtail cmtail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit
XR2 cmfb vcm cmtail cmtail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit
XR3 cmfb vcm cmtail cmtail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit
XR4 cmfb vcm cmtail cmtail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit
XR5 cmfb vcm cmtail cmtail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit
XR6 cmfb vcm cmtail cmtail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode holds the diode drain at the fold node voltage for an exact 11:1 ratio
XNDC cmfb nbias cmdrain vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one sink unit, 1 uA at balance
XND cmdrain cmfb degd vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller capacitors from the outputs to the diode node split the poles of the
* common-mode loop. Without them the 0.8 MHz pole of the diode node and the
* sink gates sat below the 1.6 MHz crossover. A differential signal cancels at
* cmfb, so they only load each output with 0.4 pF.
* 0.4 pF a side, bottom plate on the low-impedance diode node
XCMP outp cmfb sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2
* as XCMP
XCMN outn cmfb sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2

* dump for the sense side, near the reference drain voltage
XNS cmsense cmsense vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hazel_ota
