* MRC control generator
.subckt hazel_mrcgen vdd vss vcm ib vc vca bm bmg pd pdb

* bias from ib
xp0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten units take the 1 uA
xp1 nbt ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 100 nA
xn0 nbt nbt vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 nA units in weak inversion
xn1 tail1 nbt vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 48 nA buffer tail
xn2 p nbt vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=19 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 76 nA, which with the string current is what xp9 carries
xn3 tail2 nbt vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 nA amplifier tail
xn4 vca nbt vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 nA, twice the tail, for xp8
xn5 nq nbt vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 nA
xp2 nq nq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the string current around
xp3 nbs nq vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=8 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ 22.5 nA string current, 8 mV across each of xr1 and xr2

* ratio mirror
* The string sink and the replica sink are the same unit and both drains sit
* at nref, so their ratio of 32 holds at every corner.
xn6 nbs nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.7 nA units in weak inversion
xn7 nref nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 units, string
xn8 n nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, replica

* vcm buffer, holds bm at vcm
* Its feedback input bmg comes out apart from bm for the loop-gain bench.
* It has the loop amplifier's two-stage form. A millivolt of offset here moves
* the replica off vcm and its resistance by about 4 %.
xn9 dmb bmg tail1 vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 200 um2 for a small random offset
xn10 xb vcm tail1 vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xn9
xp4 dmb dmb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 160 um2 for a small random offset
xp5 xb dmb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xp4
xp9 p xb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four loads, 96 nA into p
xc0 xb pz sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF Miller, crossover near 20 kHz
xr0 pz p vss sky130_fd_pr__res_high_po w=0.35 l=700 $ 700 kohm moves the Miller zero into the left half plane

* reference string
* The string current alone sets p - vcm and vcm - nref, so the replica sits
* symmetric about vcm and its V/I stays within 3 % of its small-signal resistance.
xr1 p bm vss sky130_fd_pr__res_high_po w=0.35 l=359 $ 358 kohm
xr2 bm nref vss sky130_fd_pr__res_high_po w=0.35 l=359 $ matches xr1

* replica, p to n
xrep1 n vc p vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ twelve CSA units, 25 Mohm, drains on n as on the summing nodes
xrep2 n vc p vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same unit as xrep1
xrep3 n vc p vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same unit as xrep1
xrep4 n vc p vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same unit as xrep1
xrep5 n vc p vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same unit as xrep1
xrep6 n vc p vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same unit as xrep1
xrep7 n vc p vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same unit as xrep1
xrep8 n vc p vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same unit as xrep1
xrep9 n vc p vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same unit as xrep1
xrep10 n vc p vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same unit as xrep1
xrep11 n vc p vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same unit as xrep1
xrep12 n vc p vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same unit as xrep1

* loop amplifier, holds n at nref
* Two stages with xp8 a copy of four loads carrying twice the tail current,
* so x sits at the diode voltage and the amplifier has no systematic offset.
xn12 dm n tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 200 um2 for a small random offset
xn13 x nref tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xn12
xp6 dm dm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 160 um2 load
xp7 x dm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xp6
xp8 vca x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four loads, 8 nA
xc1 x vca sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF Miller, crossover near 1 kHz

* output stages off in power-down
* Left floating, x or xb can drift low over a long power-down, and xp8 or xp9
* would then drive microamps into vc or the string against their clamps to vcm.
* The pull-ups are long because x and xb run on 4 and 48 nA. At minimum
* length their off current at ff_hot shifted vc and doubled the MRC drops.
xux x pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off current far below the 4 nA tail
xuxb xb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xux

* reference string and replica to vcm in power-down
* Left floating, the replica's drain n can wake above nref, where the loop
* turns the replica off and n then falls at the 0.7 nA of xn8 for milliseconds.
xsbm bm pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the string carries no current in power-down
xsn n pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsbm

.ends hazel_mrcgen
