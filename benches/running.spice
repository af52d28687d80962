* Operating-point start for benches of the whole macro (instance XDUT)
* The overload detector makes a second DC solution, with the gain stage's
* outputs at vdd, its summing nodes above its input range and the reset held,
* so the operating point starts from the running state.
.nodeset v(xdut.xguard.hold) = {vdd} v(xdut.rst) = 0
