HAZEL wake-up from a long power-down at +100 deg/s
.param rate = 100
.param code = 63

.include $ROOT/spice/hazel_core.spice
.include $ROOT/spice/hazel.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/stimulus.spice
.param pd = 1
.param pd_fall_ms = 0.1

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd hazel
Cloadp outp 0 1p
Cloadn outn 0 1p

* every node from the powered-down run, the floating ones moved to a rail
.include state.ic

.control
set num_threads=1
save v(outp) v(outn) v(pd)
tran 0.2u 3.6m 0 0.5u uic
linearize v(outp) v(outn) v(pd)
wrdata wakeup.dat v(outp,outn) v(pd)
.endc
.end
