HAZEL amplifier core alone: input-referred noise at 10 kHz with Cf0 as the only feedback
.param vdd = 1.8

Vdd vdd 0 {vdd}

* bias block stand-ins: 1 uA drawn out of each bias pin, vcm through 100 kohm
Iota ib_ota 0 1u
Rota ib_ota 0 100Meg
Igen ib_gen 0 1u
Rgen ib_gen 0 100Meg
Vvcm vcm_src 0 0.70
Rvcm vcm_src vcm 100k
Cvcm vcm 0 5p

* sensor: proof mass 5 V below the input common mode, 6.20 pF a side
Vpm pm_src 0 -4.25
Rpm pm_src pm 10k
Cpm pm 0 100n
Csp pm inp 6.20p
Csn pm inn 6.20p

* bond pads with their ESD junctions, as in the chain benches
Cpadp inp 0 1.5p
Cpadn inn 0 1.5p
XEpn inp 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=20 as=0.12 pd=18 ps=1.42
XEpp inp vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=20 as=0.12 pd=18 ps=1.42
XEnn inn 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=20 as=0.12 pd=18 ps=1.42
XEnp inn vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=20 as=0.12 pd=18 ps=1.42

* test charge through 1 fF into inp alone
Vinj injp 0 DC 0 AC 1
Cinj injp inp 1f

* the loop-gain break ports are joined here, as at the top level
* hold switches open, as in operation
XDUT vdd 0 inp inn inp inn csp csn gsp gsn gtp gtn vcm ib_ota ib_gen vc vc bm bm cmfb cmfb 0 0 vdd hazel_core

* gain stage seen from the core: C1 on each output and on each summing node,
* the output taps to vcm through the divider
Cc1p csp vcm 5.2p
Cc1n csn vcm 5.2p
Cwp csp 0 100f
Cwn csn 0 100f
Cgsp gsp vcm 5.2p
Cgsn gsn vcm 5.2p
Rgtp gtp vcm 180k
Rgtn gtn vcm 180k

.control
set num_threads=1
op
let bias_v = v(inp) - v(pm)
set bias = "$&bias_v"
noise v(csp, csn) vinj lin 1 10k 10k
setplot noise1
* charge noise at the 1 fF source over the bias is capacitance noise, in aF
let noise_af = inoise_spectrum * 1e3 / $bias
print noise_af
.endc
.end
