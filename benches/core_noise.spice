HAZEL amplifier core with its neighbours: input-referred noise at 10 kHz with Cf0 as the only feedback
.param code = 0

* The core's neighbours are not cells of this configuration, so the deck
* brings their schematics.
.include $ROOT/spice/hazel_bias.spice
.include $ROOT/spice/hazel_trimcap.spice
.include $ROOT/spice/hazel_gain.spice
.include $ROOT/spice/hazel_demod.spice
.include $ROOT/spice/hazel_lpf.spice
.include $ROOT/spice/hazel_guard.spice
.include $ROOT/spice/hazel_wires.spice

* supply, reference current, clock, trim pins and pd, as in the chain benches
.include $ROOT/benches/stimulus.spice

* sensor: proof mass 5 V below the input common mode, 6.20 pF a side
Vpm pm_src 0 -4.25
Rpm pm_src pm 10k
Cpm pm 0 100n
Csp pm inp 6.20p
Csn pm inn 6.20p

* bond pads with their ESD junctions
Cpadp inp 0 1.5p
Cpadn inn 0 1.5p
XEpn inp 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=20 as=0.12 pd=18 ps=1.42
XEpp inp vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=20 as=0.12 pd=18 ps=1.42
XEnn inn 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=20 as=0.12 pd=18 ps=1.42
XEnp inn vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=20 as=0.12 pd=18 ps=1.42

* test charge through 1 fF into inp alone
Vinj injp 0 DC 0 AC 1
Cinj injp inp 1f

* bias
XBIAS vdd 0 ibias vcm ib_ota ib_gain ib_gen ib_guard pd vc pdb hazel_bias

* core, with its loop-gain break ports joined as at the top level
XDUT vdd 0 inp inn inp inn csp csn gsp gsn gtp gtn vcm ib_ota ib_gen vc vc bm bm cmfb cmfb
+ rst pd pdb hazel_core

* The trim array's top plates sit on inp and inn whatever the code. At code 0
* every bit's bottom plate is switched to vss, so Cf0 is the only feedback
* and the array's 127 cells a side load the summing nodes as in the chain.
* The schematic lacks the 70 to 80 fF a side of wiring and plate
* capacitance that the array's extraction adds on inp and inn.
XTRIM vdd 0 inp csn inn csp trim0 trim1 trim2 trim3 trim4 trim5 trim6 hazel_trimcap

* gain stage and the blocks behind it
XGAIN vdd 0 csp csn gsp gsn gsp gsn gop gon gtp gtn vcm ib_gain cmo cmo rst pd hazel_gain
XDEM vdd 0 clk pd gon gop dmp dmn hazel_demod
XLPF dmp dmn outp outn 0 hazel_lpf
XGUARD vdd 0 gop gon ib_guard pd rst vcm hazel_guard
Cloadp outp 0 1p
Cloadn outn 0 1p

* estimated loads of the nets between the blocks
XWIRE 0 inp inn csp csn gsp gsn gop gon gtp gtn vcm rst hazel_wires

* The overload detector has a second DC solution with the reset held, so the
* operating point starts from the running state.
.nodeset v(xguard.hold) = {vdd} v(rst) = 0

.control
set num_threads=1
op
if v(rst) > 0.9
  echo "error: the operating point has the overload reset high"
  quit 1
end
let bias_v = v(inp) - v(pm)
set bias = "$&bias_v"
noise v(csp, csn) vinj lin 1 10k 10k
setplot noise1
* charge noise at the 1 fF source over the bias is capacitance noise, in aF
let noise_af = inoise_spectrum * 1e3 / $bias
print noise_af
.endc
.end
