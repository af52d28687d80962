HAZEL overload with the detector's inputs on vcm, for the datasheet
.param rate = 100
.param code = 63
.param charge_pc = 0.5
* KLU: faster on the extracted blocks' parasitics, and it finds the operating
* point of mismatch samples where Sparse 1.3 fell back to a transient
.option klu

.include $ROOT/spice/hazel_core.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/running.spice
.include $ROOT/benches/shock.spice

* The top level with one change, the overload detector's inputs on vcm, so it
* never trips and the chain recovers through its MRCs alone. A test holds the
* rest of this copy equal to spice/hazel.spice.
.subckt hazel_open vdd vss inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd

XBIAS vdd vss ibias vcm ib_ota ib_gain ib_gen ib_guard pd vc pdb hazel_bias

* The core's OTA gates, its common-mode sink gates, the generator's amplifier
* output and its buffer's feedback input come out apart from the nets they
* drive. They are joined here, and the loop-gain bench opens them to inject.
XCORE vdd vss inp inn inp inn csp csn gsp gsn gtp gtn vcm ib_ota ib_gen vc vc bm bm cmfb cmfb
+ rst pd pdb hazel_core
XTRIM vdd vss inp csn inn csp trim0 trim1 trim2 trim3 trim4 trim5 trim6 hazel_trimcap
XGAIN vdd vss csp csn gsp gsn gsp gsn gop gon gtp gtn vcm ib_gain cmo cmo rst pd hazel_gain

* A positive rate drives gon above gop while clk is high, so the
* demodulator takes them crossed and outp - outn comes out positive.
XDEM vdd vss clk pd gon gop dmp dmn hazel_demod
XLPF dmp dmn outp outn vss hazel_lpf

* overload and power-down reset of both stages, the detector blind
XGUARD vdd vss vcm vcm ib_guard pd rst vcm hazel_guard

XWIRE vss inp inn csp csn gsp gsn gop gon gtp gtn vcm rst hazel_wires

.ends hazel_open

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd hazel_open
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(shock_p)
tran 0.2u 12m 0 0.5u
linearize v(outp) v(outn) v(shock_p)
wrdata overload.dat v(outp,outn) v(shock_p)
.endc
.end
