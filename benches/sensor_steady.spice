HAZEL sensor model alone: demodulated charge in the first and last windows
.param rate = 100

VDD vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
Vholdp inp 0 0.70
Vholdn inn 0 0.70

.control
set num_threads=1
tran 50n 3m 0 50n
linearize i(vholdp) i(vholdn)
let idiff = i(vholdp) - i(vholdn)
wrdata sensor.dat idiff
.endc
.end
