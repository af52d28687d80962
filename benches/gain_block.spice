HAZEL gain stage alone, loaded as in the chain: closed-loop gain at 10 kHz
.param csa_dc = 0.70
* KLU: faster on the extracted blocks' parasitics, and it finds the operating
* point of mismatch samples where Sparse 1.3 fell back to a transient
.option klu

* The gain stage's neighbours are not cells of this configuration, so the
* deck brings their schematics.
.include $ROOT/spice/hazel_bias.spice
.include $ROOT/spice/hazel_mrcgen.spice
.include $ROOT/spice/hazel_mrc_gain.spice
.include $ROOT/spice/hazel_demod.spice
.include $ROOT/spice/hazel_lpf.spice
.include $ROOT/spice/hazel_guard.spice

* supply, reference current and power-down pin, as in the chain benches
VDD vdd 0 {vdd}
Iref vdd ibias 1u
Rref vdd ibias 100Meg
Vpd pd_src 0 0
Rpd pd_src pd 1k

* clock held high, as the chain's clock source is at the operating point
Vclk clk_src 0 {vdd}
Rclk clk_src clk 1k

* CSA outputs
* The CSA's closed-loop output impedance at 10 kHz is about 59 kohm a side and
* nearly resistive, so each side is driven through 64 um of poly.
Vcsp src_p 0 DC {csa_dc} AC 0.5
Vcsn src_n 0 DC {csa_dc} AC 0.5 180
XRcsp src_p csp 0 sky130_fd_pr__res_high_po W=0.35 L=64
XRcsn src_n csn 0 sky130_fd_pr__res_high_po W=0.35 L=64

* bias, and the CSA's bias diode on its sink
XBIAS vdd 0 ibias vcm ib_ota ib_gain ib_gen ib_guard pd vc pdb hazel_bias
XPOTA ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* MRC control and the gain stage's MRC pair, wired as in the core
XGEN vdd 0 vcm ib_gen vc vc bm bm pd pdb hazel_mrcgen
XMRG gtn gsp gtp gsn vc 0 hazel_mrc_gain

* gain stage and its loads
XDUT vdd 0 csp csn gsp gsn gsp gsn gop gon gtp gtn vcm ib_gain cmo cmo rst pd hazel_gain
XDEM vdd 0 clk pd gon gop dmp dmn hazel_demod
XLPF dmp dmn outp outn 0 hazel_lpf
XGUARD vdd 0 gop gon ib_guard pd rst vcm hazel_guard
Cloadp outp 0 1p
Cloadn outn 0 1p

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
ac lin 1 10k 10k
let gain_cl = abs((v(gop) - v(gon))/(v(csp) - v(csn)))
echo "gain_cl = $&gain_cl"
.endc
.end
