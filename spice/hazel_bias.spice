* hazel_bias: reference mirror, block bias sinks and vcm

.subckt hazel_bias vdd vss ibias vcm ib1 ib2 ib3 ib4 pd vc pdb

* power-down
* The reference current stays connected in power-down and is steered into the
* vcm string, so the pin never floats and vcm holds the summing nodes.
* pd inverter, minimum: it drives only switch gates, PMOS twice as wide for a mid-supply threshold
XIPD pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XINPD pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pin to the reference diode while running, a few mV at 1 uA; lvt, because at ss_cold the
* diode sits at 0.87 V and a standard device, barely on, let the pin ride on the supply
XSPASS ibias pdb ibn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pin to vcm in power-down, the reference current through the string
XSSTEER ibias pd vcm vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror gates to vss in power-down, minimum: it only discharges the mirror's gates
XSOFF ibn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* block bias nets and the PMOS diode to vdd in power-down, so every PMOS mirror is off;
* minimum, they carry no current when on, and their drains are small on the bias nets
XSUP1 ib1 pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSUP2 ib2 pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSUP3 ib3 pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSUP4 ib4 pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSUPD pdiode pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSUPC cascbias pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MRC control voltage to vcm in power-down
* Left floating, the generator's output stage takes vc to vdd, and on waking
* it slews back down at about 0.4 V/ms with the MRCs far too strong. From vcm
* it has only the 0.35 V of the MRC's gate drive to rise. Minimum, vc carries no
* current in power-down and its own leakage stays small.
XSVC vc pd vcm vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference and block sinks
* Every sink is a self-cascode (long unit under a wide unit, one gate), so ib1 to ib3 and the
* vcm mirror keep their current over the drain range without a separate cascode bias.
* long unit, 1 uA at about 0.25 V overdrive
XNREF xref ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide upper unit of the self-cascode
XNREFC ibn ibn xref vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy of the reference, 1 uA
XNIB1 x1 ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* upper unit
XNIB1C ib1 ibn x1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy of the reference, 1 uA
XNIB2 x2 ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* upper unit
XNIB2C ib2 ibn x2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy of the reference, 1 uA
XNIB3 x3 ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* upper unit
XNIB3C ib3 ibn x3 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half copy, 0.5 uA for the overload detector
XNIB4 x4 ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* upper unit
XNIB4C ib4 ibn x4 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos mirror feeding vcm
* copy of the reference, 1 uA into the pmos diode
XNPD xpd ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* upper unit
XNPDC pdiode ibn xpd vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long diode, 1 uA
XPD pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XPD
XPO pcasc pdiode vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt cascode, keeps XPO at about 0.7 V below vdd
XPC vcm cascbias pcasc vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias referred to vdd
* The cascode gate follows vdd, so the drain of XPO does too and vcm does not move with supply.
* about 0.5 uA
XNCB cascbias ibn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* weak lvt diode, 0.45 V more than the cascode gate drive
XPCB cascbias cascbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vcm resistor and filter
* vcm sits at 0.70 V rather than mid-supply. It follows the reference current,
* and the PMOS tails above vcm plus a source-gate voltage need 50 mV of margin
* at ss_cold, 1.7 V and 1.1 uA.
* eight strips, 695 kohm for 0.70 V at 1.01 uA (the bench source adds 10 nA)
XR1 vcm r1 vss sky130_fd_pr__res_high_po W=0.35 L=86.8
XR2 r1 r2 vss sky130_fd_pr__res_high_po W=0.35 L=86.8
XR3 r2 r3 vss sky130_fd_pr__res_high_po W=0.35 L=86.8
XR4 r3 r4 vss sky130_fd_pr__res_high_po W=0.35 L=86.8
XR5 r4 r5 vss sky130_fd_pr__res_high_po W=0.35 L=86.8
XR6 r5 r6 vss sky130_fd_pr__res_high_po W=0.35 L=86.8
XR7 r6 r7 vss sky130_fd_pr__res_high_po W=0.35 L=86.8
XR8 r7 vss vss sky130_fd_pr__res_high_po W=0.35 L=86.8
* 5 pF, corner near 43 kHz against the resistor noise
XCF vcm vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50

.ends hazel_bias
