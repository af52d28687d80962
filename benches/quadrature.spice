HAZEL chain: demodulated DC output with a quadrature input
.param rate = 0
.param quad = 10
.param code = 63
* KLU: faster on the extracted blocks' parasitics, and it finds the operating
* point of mismatch samples where Sparse 1.3 fell back to a transient
.option klu

.include $ROOT/spice/hazel_core.spice
.include $ROOT/spice/hazel.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/running.spice

* quad in multiples of full scale, 100 deg/s of the nominal element (208 aF)
.param quad_af = {quad*208}

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd hazel
Cloadp outp 0 1p
Cloadn outn 0 1p

* With a rate, runs at a third of it and at zero rate give the linearity of
* the output with the quadrature present, its own DC leak taken out.
.csparam rate_given = {rate}

.control
set num_threads=1
save v(outp) v(outn) v(xdut.gop) v(xdut.gon) v(xdut.rst)
* A detector event in the linear range fails overload_false, and the run's
* other figures then mean nothing, so the first event ends the run. Its raw
* points are written as they are, because linearize would fill the rest of
* the planned 1.5 ms.
stop when v(xdut.rst) > 0.9
tran 0.2u 1.5m 0 0.5u
let tend = time[length(time)-1]
if tend < 1.499e-3
  wrdata quadrature.dat v(outp,outn) v(xdut.gop,xdut.gon) v(xdut.rst)
else
  linearize v(outp) v(outn) v(xdut.gop) v(xdut.gon) v(xdut.rst)
  wrdata quadrature.dat v(outp,outn) v(xdut.gop,xdut.gon) v(xdut.rst)
  if rate_given > 0
    let third = rate_given/3
    alterparam rate = $&third
    reset
    tran 0.2u 1.5m 0 0.5u
    let tend = time[length(time)-1]
    if tend < 1.499e-3
      wrdata quadrature_third.dat v(outp,outn) v(xdut.rst)
    else
      linearize v(outp) v(outn) v(xdut.rst)
      wrdata quadrature_third.dat v(outp,outn) v(xdut.rst)
      alterparam rate = 0
      reset
      tran 0.2u 1.5m 0 0.5u
      let tend = time[length(time)-1]
      if tend < 1.499e-3
        wrdata quadrature_zero.dat v(outp,outn) v(xdut.rst)
      else
        linearize v(outp) v(outn) v(xdut.rst)
        wrdata quadrature_zero.dat v(outp,outn) v(xdut.rst)
      end
    end
  end
end
.endc
.end
