HAZEL operating point: voltage across each MRC device and the saturation margins
.param rate = 0
.param code = 63
* KLU: faster on the extracted blocks' parasitics, and it finds the operating
* point of mismatch samples where Sparse 1.3 fell back to a transient
.option klu

.include $ROOT/spice/hazel_core.spice
.include $ROOT/spice/hazel.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/running.spice

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd hazel
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
set num_threads=1
op
* A DC solution that ngspice cannot find ends in its transient fallback,
* which can leave the overload reset high; such a run stops without figures.
if v(xdut.rst) > 0.9
  echo "error: the operating point has the overload reset high"
  quit 1
end
* One device a side in the charge amplifier's pair. The gain stage's stacks are
* taken whole, from the tap to the summing node, because their inner nodes are
* not ports of the drawn core. Both devices of a stack carry junction leakage
* of one sign, so the whole drop bounds each device's share.
let csa_p = abs(v(xdut.csn) - v(inp))*1e3
let csa_n = abs(v(xdut.csp) - v(inn))*1e3
let gain_p = abs(v(xdut.gtn) - v(xdut.gsp))*1e3
let gain_n = abs(v(xdut.gtp) - v(xdut.gsn))*1e3
let worst = max(max(csa_p, csa_n), max(gain_p, gain_n))
let out_p = abs(v(xdut.gon) - v(xdut.gsp))*1e3
let out_n = abs(v(xdut.gop) - v(xdut.gsn))*1e3

* charge amplifier's input common mode against vcm
let in_cm = ((v(inp) + v(inn))/2 - v(xdut.vcm))*1e3
echo "mrc_drop_mv = $&worst"
echo "input_cm_mv = $&in_cm"
echo "# charge amplifier devices $&csa_p $&csa_n mV"
echo "# gain-stage stacks $&gain_p $&gain_n mV, output to summing node $&out_p $&out_n mV"

* every transistor's vds and vdsat, for the saturation margins (hazel.headroom)
show m : vds vdsat id
.endc
.end
