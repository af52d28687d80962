HAZEL chain: demodulated DC output at a rate input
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

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd hazel
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
set num_threads=1
save v(outp) v(outn)
* 1.5 ms, read in its last 0.5 ms window. In the 41 chain runs of the
* sign-off at d03ff5c (3 ms each), the output at a rate read from 1.0 to
* 1.5 ms was within 0.003 % of the one read from 2.5 to 3.0 ms, and the
* zero-rate output within 0.6 uV. The trim and drift benches run this deck
* as it stands.
tran 0.2u 1.5m 0 0.5u
linearize v(outp) v(outn)
wrdata chain.dat v(outp,outn)
.endc
.end
