HAZEL chain: demodulated DC output with a quadrature input and no rate
.param rate = 0
.param quad = 10
.param code = 53

.include $ROOT/spice/hazel_core.spice
.include $ROOT/spice/hazel.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/stimulus.spice

* quad in multiples of full scale, 100 deg/s of the nominal element (208 aF)
.param quad_af = {quad*208}

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd hazel
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(xdut.gop) v(xdut.gon)
tran 0.2u 3m 0 0.5u
linearize v(outp) v(outn) v(xdut.gop) v(xdut.gon)
wrdata quadrature.dat v(outp,outn) v(xdut.gop,xdut.gon)
.endc
.end
