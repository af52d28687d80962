* hazel_gain: AC-coupled gain stage, G = 52

.subckt hazel_gain vdd vss ip in sp sn gp gn op on tp tn vcm ib cmo cmi rst pd

* reset switches
* They short the MRC from each divider tap to its summing node, so that C1 and
* C2 recharge in about a microsecond through the divider while the gain stage
* keeps its feedback factor at high frequency and stays stable. A switch across
* C2 would make it a unity-gain follower. Small drains sit on the summing nodes.
XRSp sp rst tn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSn sn rst tp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output drivers off in power-down
* x1 and x2 float with the first stage unbiased, and a driver left to turn on
* would pull its output against the switch that holds it at vcm. They are
* long to keep their off current on x1 and x2 small at ff_hot.
XPDp x1 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDn x2 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input capacitors
* 52 unit cells a side, drawn apart so that C1/C2 is a count of equal cells
XC1p00 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p01 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p02 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p03 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p04 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p05 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p06 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p07 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p08 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p09 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p10 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p11 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p12 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p13 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p14 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p15 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p16 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p17 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p18 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p19 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p20 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p21 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p22 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p23 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p24 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p25 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p26 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p27 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p28 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p29 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p30 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p31 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p32 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p33 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p34 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p35 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p36 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p37 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p38 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p39 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p40 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p41 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p42 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p43 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p44 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p45 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p46 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p47 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p48 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p49 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p50 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p51 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n00 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n01 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n02 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n03 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n04 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n05 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n06 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n07 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n08 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n09 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n10 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n11 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n12 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n13 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n14 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n15 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n16 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n17 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n18 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n19 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n20 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n21 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n22 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n23 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n24 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n25 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n26 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n27 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n28 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n29 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n30 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n31 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n32 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n33 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n34 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n35 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n36 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n37 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n38 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n39 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n40 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n41 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n42 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n43 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n44 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n45 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n46 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n47 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n48 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n49 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n50 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n51 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* feedback capacitors
* one unit cell, so G tracks over cap corners
XC2p sp on sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC2n sn op sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* bias reference
* A device of m units carries mult = m, so its mismatch is drawn as m units' would be.
* Each mirror is built from one unit with m (PMOS 12/4 for every source, NMOS 16/8 for the
* fixed loads, 1/6 for the steered loads and the CMFB diodes), because narrow lvt devices
* carry more current per width and a W ratio would skew the mirrors.
* The PMOS unit is wide for a low vdsat, because the tails sit at vcm plus a
* source-gate voltage and need 50 mV of margin at ss_cold with 1.1 uA.
* 1 uA diode, long for mirror matching
XMref ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input stage
* 4 uA tail
XMtail tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
* The offset reaches the demodulator times the divider's ratio, where a clock
* off 50 % duty turns it into output, so pair and load are large.
* 2 uA in weak inversion, 640 um2 against the lvt's large Vt mismatch; larger, its gate
* capacitance lowers the loop gain at 10 kHz below what the loaded gain needs
XM1 x1 gp tail tail sky130_fd_pr__pfet_01v8_lvt W=160 L=4 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
* matched to XM1
XM2 x2 gn tail tail sky130_fd_pr__pfet_01v8_lvt W=160 L=4 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
* Each load is a fixed long device that carries half the current and a
* small one that the CMFB steers. Long loads on cmi put a pole at the diode
* node inside the common-mode loop and left it 4 deg of margin at ff_hot.
* 1 uA from nfix, 128 um2 so its share of the offset is small
XM3a k1 nfix vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* as XM3a
XM4a k2 nfix vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 1 uA steered part, a copy of the XMcd diode; long, so its gm is a fifth of the pair's,
* and narrow, so the gate capacitance at cmi stays out of the common-mode loop.
* With a smaller share the CMFB had to move it by 30 % against the tail's own
* mismatch, and the output common mode left vcm by up to 35 mV.
XM3 k1 cmi vss vss sky130_fd_pr__nfet_01v8 W=1 L=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
* as XM3
XM4 k2 cmi vss vss sky130_fd_pr__nfet_01v8 W=1 L=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
* 1 uA into the fixed loads' diode
XMfb nfix ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* diode, the XM3a unit
XMnf nfix nfix vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascode for first-stage gain
XM3c x1 ncas k1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode for first-stage gain
XM4c x2 ncas k2 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode bias
* The cascodes' gate is a copy of their source-gate voltage over 0.3 V of poly, so the
* loads keep about 0.3 V whatever vcm does. With the gate on vcm, ss with low poly
* (vcm 0.59 V) left the loads 42 mV and the high-pass corner went to 1.1 kHz.
* 1 uA into the bias stack
XMcbp ncas ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* diode at the cascodes' current density
XMcbd ncas ncas ncb vss sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 0.30 Mohm, the loads' headroom
XRcb ncb vss vss sky130_fd_pr__res_high_po W=0.35 L=323

* output stage
* 6 uA class-A driver, short so that x1 stays light for the zero resistor
XM5 op x1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
* 6 uA class-A driver, short so that x2 stays light for the zero resistor
XM6 on x2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
* 6 uA source, for loop gain into the divider and low-pass legs
XM7 op ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=6 mult=6
* 6 uA source, as XM7
XM8 on ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=6 mult=6

* Miller compensation
* The common-mode loop crosses near 9 MHz, close to the output pole that the demodulator
* and low-pass legs set, so each Miller capacitor has a series resistor of about 4/gm5.
* That moves the Miller zero into the left half plane, where it gives back the phase.
* 33 kohm, 4/gm5 at 6 uA
XRzp x1 zp vss sky130_fd_pr__res_high_po W=0.35 L=33
* 33 kohm, 4/gm5 at 6 uA
XRzn x2 zn vss sky130_fd_pr__res_high_po W=0.35 L=33
* sets GBW = gm1/Cc near 25 MHz
XCcp zp op sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
* sets GBW = gm1/Cc near 25 MHz
XCcn zn on sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85

* common-mode feedback
* The loop senses tc, the centre of the output divider, which stays at the
* output common mode however far the outputs swing apart. Pairs driven from op
* and on each saturate beyond about 70 mV, read balanced whatever the common
* mode, and let a mismatch sample settle with both outputs high and the MRC off.
* one unit cell a side carries the sense node past the divider's pole
XCsp op tc sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
* as XCsp
XCsn on tc sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
* 1 uA tail
XMct1 ct1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 1 uA tail
XMct2 ct2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 0.5 uA sense device, wide for a low source-gate voltage
XMc1 cmo tc ct1 ct1 sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.5 uA reference device, as the sense device
XMc2 cref vcm ct1 ct1 sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.5 uA sense device, wide for a low source-gate voltage
XMc3 cmo tc ct2 ct2 sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.5 uA reference device, as the sense device
XMc4 cref vcm ct2 ct2 sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Both diodes sit under a cascode like XM3 so that the mirror holds at equal VDS.
* same cascode as XM3c
XMcdc cmo ncas kd vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1 uA, as XM3 and XM4
XMcd kd cmo vss vss sky130_fd_pr__nfet_01v8 W=1 L=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
* same cascode as XMcdc
XMcrc cref ncas kr vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1 uA, matches XMcd
XMcr kr cref vss vss sky130_fd_pr__nfet_01v8 W=1 L=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* output divider for the DC path
* The MRC in the core runs from tp and tn, which carry an eighth of the output
* swing, so that it stays near zero VDS at ten times full-scale quadrature.
* The feedback resistance is eight times the MRC's, and so is the OTA's offset
* at the outputs. A ratio of 10 put the high-pass corner lower but the
* demodulator saw up to 60 mV of offset. A ratio of 7 took the corner to 95 Hz
* in a mismatch sample at ff_hot, because the MRC's conductance follows the
* gain stage's common mode against vcm exponentially. The centre sits at the
* output common mode and carries no DC.
* 1.75 Mohm, seven times the length of XRd2p, which sets the ratio of 8
XRd1p op tp vss sky130_fd_pr__res_high_po W=0.35 L=1886
* 0.25 Mohm; 2 Mohm a side keeps the loaded gain within 0.7 % of C1/C2
XRd2p tp tc vss sky130_fd_pr__res_high_po W=0.35 L=270
* as XRd2p
XRd2n tc tn vss sky130_fd_pr__res_high_po W=0.35 L=270
* as XRd1p
XRd1n on tn vss sky130_fd_pr__res_high_po W=0.35 L=1886

.ends hazel_gain
