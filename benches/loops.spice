HAZEL loop gains by Tian's two injections at each break
.param rate = 0
.param code = 63
* KLU: faster on the extracted blocks' parasitics, and it finds the operating
* point of mismatch samples where Sparse 1.3 fell back to a transient
.option klu

.include $ROOT/spice/hazel_core.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/stimulus.spice

* The chain as in the top level, with each joined break opened by a probe:
* a voltage source from the driving net x to the driven net y and a current
* source into x. Both are zero at DC, so the operating point is the real one.
XBIAS vdd 0 ibias vcm ib_ota ib_gain ib_gen ib_guard pd vc pdb hazel_bias
XCORE vdd 0 inp inn cgp cgn csp csn gsp gsn gtp gtn vcm ib_ota ib_gen vc vca bm bmg cmfb cmfg
+ rst pd pdb hazel_core
XTRIM vdd 0 inp csn inn csp trim0 trim1 trim2 trim3 trim4 trim5 trim6 hazel_trimcap
XGAIN vdd 0 csp csn gsp gsn ggp ggn gop gon gtp gtn vcm ib_gain cmo cmi rst pd hazel_gain
XDEM vdd 0 clk pd gon gop dmp dmn hazel_demod
XLPF dmp dmn outp outn 0 hazel_lpf
XGUARD vdd 0 gop gon ib_guard pd rst vcm hazel_guard
.nodeset v(xguard.hold) = {vdd} v(rst) = 0
XWIRE 0 inp inn csp csn gsp gsn gop gon gtp gtn vcm rst hazel_wires
Cloadp outp 0 1p
Cloadn outn 0 1p

* charge amplifier, summing nodes to OTA gates
Vpcp cgp inp DC 0 AC 0
Vpcn cgn inn DC 0 AC 0
Ipcp 0 inp DC 0 AC 0
Ipcn 0 inn DC 0 AC 0

* charge amplifier, common-mode diode node to the sink gates. The input and
* output sense paths of its CMFB both end on cmfb, so this break opens them both.
Vpcm cmfg cmfb DC 0 AC 0
Ipcm 0 cmfb DC 0 AC 0

* common-mode step of 20 nA into both CSA outputs, for the closed-loop check
Icmp 0 csp DC 0 PULSE(0 20n 2u 10n 10n 1 2)
Icmn 0 csn DC 0 PULSE(0 20n 2u 10n 10n 1 2)

* gain stage, summing nodes to OTA gates
Vpgp ggp gsp DC 0 AC 0
Vpgn ggn gsn DC 0 AC 0
Ipgp 0 gsp DC 0 AC 0
Ipgn 0 gsn DC 0 AC 0

* gain-stage common-mode amplifier output to the gate it drives
Vpgc cmi cmo DC 0 AC 0
Ipgc 0 cmo DC 0 AC 0

* control generator amplifier output to the control line
Vpvc vc vca DC 0 AC 0
Ipvc 0 vca DC 0 AC 0

* generator's vcm buffer, string tap to its feedback input
Vpbm bmg bm DC 0 AC 0
Ipbm 0 bm DC 0 AC 0

.control
set num_threads=1
op
* A DC solution that ngspice cannot find ends in its transient fallback,
* which can leave the overload reset high; such a run stops without figures.
if v(rst) > 0.9
  echo "error: the operating point has the overload reset high"
  quit 1
end


* charge amplifier, differential
alter @vpcp[acmag] = 1
alter @vpcn[acmag] = 1
alter @vpcn[acphase] = 180
ac dec 20 0.01 100Meg
let vx = v(inp) - v(inn)
let vy = v(cgp) - v(cgn)
wrdata loop_csa_v.dat vx vy
alter @vpcp[acmag] = 0
alter @vpcn[acmag] = 0
alter @ipcp[acmag] = 1
alter @ipcn[acmag] = 1
alter @ipcn[acphase] = 180
ac dec 20 0.01 100Meg
let ip = (i(vpcp) - i(vpcn))/2
wrdata loop_csa_i.dat ip
alter @ipcp[acmag] = 0
alter @ipcn[acmag] = 0
alter @ipcn[acphase] = 0
alter @vpcn[acphase] = 0

* charge amplifier, common mode, broken at the sink gates
alter @vpcm[acmag] = 1
ac dec 20 0.01 100Meg
let vx = v(cmfb)
let vy = v(cmfg)
wrdata loop_csa_cm_v.dat vx vy
alter @vpcm[acmag] = 0
alter @ipcm[acmag] = 1
ac dec 20 0.01 100Meg
let ip = i(vpcm)
wrdata loop_csa_cm_i.dat ip
alter @ipcm[acmag] = 0

* gain stage, differential
alter @vpgp[acmag] = 1
alter @vpgn[acmag] = 1
alter @vpgn[acphase] = 180
ac dec 20 0.01 1G
let vx = v(gsp) - v(gsn)
let vy = v(ggp) - v(ggn)
wrdata loop_gain_v.dat vx vy
alter @vpgp[acmag] = 0
alter @vpgn[acmag] = 0
alter @ipgp[acmag] = 1
alter @ipgn[acmag] = 1
alter @ipgn[acphase] = 180
ac dec 20 0.01 1G
let ip = (i(vpgp) - i(vpgn))/2
wrdata loop_gain_i.dat ip
alter @ipgp[acmag] = 0
alter @ipgn[acmag] = 0

* gain stage, common mode
alter @vpgc[acmag] = 1
ac dec 20 0.01 1G
let vx = v(cmo)
let vy = v(cmi)
wrdata loop_gain_cm_v.dat vx vy
alter @vpgc[acmag] = 0
alter @ipgc[acmag] = 1
ac dec 20 0.01 1G
let ip = i(vpgc)
wrdata loop_gain_cm_i.dat ip
alter @ipgc[acmag] = 0

* control generator
alter @vpvc[acmag] = 1
ac dec 20 0.01 100Meg
let vx = v(vca)
let vy = v(vc)
wrdata loop_gen_v.dat vx vy
alter @vpvc[acmag] = 0
alter @ipvc[acmag] = 1
ac dec 20 0.01 100Meg
let ip = i(vpvc)
wrdata loop_gen_i.dat ip
alter @ipvc[acmag] = 0

* generator's vcm buffer
alter @vpbm[acmag] = 1
ac dec 20 0.01 100Meg
let vx = v(bm)
let vy = v(bmg)
wrdata loop_gen_buf_v.dat vx vy
alter @vpbm[acmag] = 0
alter @ipbm[acmag] = 1
ac dec 20 0.01 100Meg
let ip = i(vpbm)
wrdata loop_gen_buf_i.dat ip
alter @ipbm[acmag] = 0

* closed-loop common-mode step at the CSA outputs
save csp csn
tran 2n 8u 0 2n
let cm = (v(csp) + v(csn))/2
linearize cm
wrdata cm_step.dat cm
.endc
.end
