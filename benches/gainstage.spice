HAZEL gain stage loaded by the demodulator and low-pass: closed-loop gain at 10 kHz and high-pass corner
.param code = 53

VDD vdd 0 {vdd}
Iref vdd ibias 1u
Rref vdd ibias 100Meg

* bias, control voltage and the gain stage's DC path as in the core
XBIAS vdd 0 ibias vcm ib_ota ib_gain ib_gen hazel_bias
XGEN vdd 0 vcm ib_gen vc vc bm bm hazel_mrcgen
XMRG gtn gsp gtp gsn vc 0 hazel_mrc_gain
Rota ib_ota vdd 1Meg

* differential drive on the charge amplifier's output common mode, 1 kohm a side
Vsrcp srcp vcm DC 0 AC 0.5
Vsrcn srcn vcm DC 0 AC 0.5 180
Rsrcp srcp csp 1k
Rsrcn srcn csn 1k

XGAIN vdd 0 csp csn gsp gsn gsp gsn gop gon gtp gtn vcm ib_gain cmg cmg hazel_gain
Vclk clk_src 0 {vdd}
Rclk clk_src clk 1k
XDEM vdd 0 clk gon gop dmp dmn hazel_demod
XLPF dmp dmn outp outn 0 hazel_lpf
XWIRE 0 0 0 csp csn gsp gsn gop gon gtp gtn vc vcm hazel_wires
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
set num_threads=1
ac lin 1 10k 10k
let gain_cl = (v(gop) - v(gon))/(v(csp) - v(csn))
let mag = abs(gain_cl)
echo "gain_cl = $&mag"

* high-pass corner, where the gain is 3 dB below its value at 10 kHz
let corner_gain = 0.70711*mag
set corner_level = $&corner_gain
ac dec 200 1 10k
let sweep_mag = abs((v(gop) - v(gon))/(v(csp) - v(csn)))
meas ac hp_pole_hz when sweep_mag=$corner_level rise=1
.endc
.end
