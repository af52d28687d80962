HAZEL supply current with the clock running
.param rate = 100
.param code = 63
* KLU: faster on the extracted blocks' parasitics, and it finds the operating
* point of mismatch samples where Sparse 1.3 fell back to a transient
.option klu

.include $ROOT/spice/hazel_core.spice
.include $ROOT/spice/hazel.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/running.spice

* The macro's own supply pin through a 0 V sense source. i(vdd) also counts
* the reference current that the bench's source draws from the same supply.
Vmacro vdd vdd_macro 0
XDUT vdd_macro 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd hazel
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
set num_threads=1
save i(vdd) i(vmacro)
tran 0.2u 1.5m 0 0.5u
linearize i(vdd) i(vmacro)
wrdata idd.dat i(vdd) i(vmacro)
.endc
.end
