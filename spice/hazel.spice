* HAZEL sense-channel readout, top level

.subckt hazel vdd vss inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd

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

* overload and power-down reset of both stages
XGUARD vdd vss gop gon ib_guard pd rst vcm hazel_guard

XWIRE vss inp inn csp csn gsp gsn gop gon gtp gtn vcm rst hazel_wires

.ends hazel
