* hazel_guard: overload detector and reset timing
.subckt hazel_guard vdd vss op on ib pd rst vcm

* bias from ib, 0.5 uA a unit
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, one unit

* window on op - on
* Two tails and a poly resistor between the sources. A side trips when its
* current falls below a quarter of a tail, which takes |op - on| of about
* 0.75 x 0.5 uA x 1.7 Mohm plus the pair's own 70 mV. That is near 0.7 V,
* twice the linear range (10 times full-scale quadrature with 3 times
* full-scale rate).
xta sa ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA tail
xtb sb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xta
xda da op sa sa sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for room under the tail at ss_cold
xdb db on sb sb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xda
xrs1 sa rs1 vss sky130_fd_pr__res_high_po w=0.35 l=425 $ four strips, 1.7 Mohm
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=425
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.35 l=425
xrs4 rs3 sb vss sky130_fd_pr__res_high_po w=0.35 l=425
xma da da vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, takes the side's current
xmb db db vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xma

* trip levels, rail to rail
* Each side's current is compared with a quarter of a tail, so ta and tb
* sit at vss in range and rise to vdd on a trip.
xca ta da vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the side's current
xcb tb db vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xca
xua ta ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ a quarter unit, 0.125 uA
xub tb ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ as xua

* hold timer
* A trip discharges the hold node, and a 5 nA source recharges it, so rst
* stays high for about 60 us after the outputs are back in range or after pd
* falls. With no reference current the node stays low and the switches hold
* the CSA until the bias is there.
* Each trip reaches the timer through a capacitor, which is held empty while
* its side is in range. The detector therefore holds the reset while the trip
* lasts and has no part in the DC solution: tied straight to the timer, it
* made the operating point fall into a latch with the reset held in some
* mismatch samples. At ff_hot the far output reaches only 2 vcm, so a side
* is not always cut off, and a bleed that followed the side's current let a
* trip go after 3 us without a reset.
* Two inverters square each trip up, so the step on the capacitor is a full
* swing however slowly the outputs cross the threshold.
xcta ka tas sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, ten times the gate it drives
xctb kb tbs sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as xcta
xia tan ta vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, a trip rises slowly at its threshold
xian tan ta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xia
xias tas tan vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the 50 fF in a few ns
xiasn tas tan vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xias
xib tbn tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xia
xibn tbn tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xia
xibs tbs tbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xias
xibsn tbs tbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xias
xka ka tan vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the coupling capacitor while side a is in range
xkb kb tbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xka
* A 5 nA bleed on each coupled node keeps it at vss in every DC solution. A
* trip's step of about 1.6 V on 50 fF still lasts some 15 us against it,
* against about 1 us that the timer needs.
xkd1 kd1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the hold source, about 5 nA
xkd2 kd2 ib kd1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xkd1
xkd3 kd3 ib kd2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xkd1
xkd4 nk ib kd3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xkd1
xkn nk nk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode for the bleeds
xbla ka nk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 5 nA bleed
xblb kb nk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xbla
* A side trips the timer only while the other side carries current, through
* a copy of that current. With both outputs high, as when the gain stage's
* summing nodes sit above its input range, both sides are off and nothing
* trips.
xha hold ka ha vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so its leakage at 70 C is far below 5 nA
xha2 ha db vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of side b, about 1 uA on a trip, 1 pF in about 1 us
xhb hold kb hb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xha
xhb2 hb da vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of side a, as xha2
xhp hold pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xha
xhs1 hs1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four of the longest units in series, about 5 nA
xhs2 hs2 ib hs1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhs1
xhs3 hs3 ib hs2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhs1
xhs4 hold ib hs3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhs1
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

* gain-stage outputs to vcm in power-down
* With the reset switches, this holds the whole gain-stage network at vcm.
* Left floating, the output sources' leakage takes it towards vdd, where the
* summing nodes sit above the input pair's range and the stage cannot recover.
xpo op pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the outputs carry no signal in power-down
xpn on pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xpo

* reset driver
* Long devices keep the crowbar current to about a microamp while the hold node ramps through the threshold.
xrp rst hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn rst hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends hazel_guard
