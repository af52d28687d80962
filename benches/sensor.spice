* Gyroscope sense element and input pads, included by every chain-level bench
* Node names inp, inn, vdd are the bench's. Parameters: rate (deg/s), sens (aF per deg/s),
* quad_af (quadrature amplitude in aF, 0 unless the bench sets it).

.param sens = 2.08
.param quad_af = 0
.param vcm_nom = 0.70
.param vb_bias = 5.0
.param f_drive = 10k
.param f_sense = 12k
.param q_sense = 200
.param ratio_f = {f_drive/f_sense}
.param w_sense = {6.283185307179586*f_sense}
.param f_cos = {1 - ratio_f*ratio_f}
.param f_sin = {ratio_f/q_sense}

* proof-mass bias source, 5 V below the nominal input common mode
Vpm sens_pmsrc 0 {vcm_nom - vb_bias}
Rpm sens_pmsrc sens_pm 10k
Cpm sens_pm 0 100n

* static sense capacitance a side (Saukoski, System and Circuit Design for a
* Capacitive MEMS Gyroscope, Table 8.1)
Csp sens_pm inp 6.20p
Csn sens_pm inn 6.20p

* Sense resonator in normalised states: y is displacement (1 at full
* Coriolis amplitude), u is velocity over w_sense. The force leads by the
* resonator's own lag so that y = cos(w t) exactly, and the states start on
* that steady state, so no free 12 kHz ring is excited at t = 0.
Bforce sens_f 0 V = f_cos*cos(6.283185307179586*f_drive*time) - f_sin*sin(6.283185307179586*f_drive*time)
Cy sens_y 0 {1/w_sense}
By 0 sens_y I = v(sens_u)
Cu sens_u 0 {1/w_sense}
Bu 0 sens_u I = v(sens_f) - v(sens_y) - v(sens_u)/q_sense
Ryl sens_y 0 1e15
Rul sens_u 0 1e15
.ic v(sens_y)=1 v(sens_u)=0

* quadrature resonator, the same element driven a quarter period later
* The drive displacement rather than its velocity moves it, so yq = sin(w t).
Bforceq sens_fq 0 V = f_cos*sin(6.283185307179586*f_drive*time) + f_sin*cos(6.283185307179586*f_drive*time)
Cyq sens_yq 0 {1/w_sense}
Byq 0 sens_yq I = v(sens_uq)
Cuq sens_uq 0 {1/w_sense}
Buq 0 sens_uq I = v(sens_fq) - v(sens_yq) - v(sens_uq)/q_sense
Ryql sens_yq 0 1e15
Ruql sens_uq 0 1e15
.ic v(sens_yq)=0 v(sens_uq)={ratio_f}

* Dynamic capacitance, +dC/2 on inp and -dC/2 on inn,
* C(inp)-C(inn) = env*(sens*rate*y + quad_af*yq).
* The operating point holds no signal charge, so dC is brought in by the
* envelope env, a raised cosine over the first drive period. Without it the
* charge amplifier starts a whole peak away from its steady state and the step
* decays through both high-pass poles (2 mV at the gain stage after 2.5 ms).
* The current is d(dC V)/dt with dy/dt = w_sense u; the dC dV/dt part is left
* out because the summing nodes move by microvolts against 5 V.
.param sensor_ramp = 100u
Benv sens_env 0 V = 0.5*(1-cos(3.141592653589793*min(time,sensor_ramp)/sensor_ramp))
Benvd sens_envd 0 V = 1.5707963267948966/sensor_ramp*sin(3.141592653589793*min(time,sensor_ramp)/sensor_ramp)
Bdc sens_dc 0 V = (sens*rate*(w_sense*v(sens_u)*v(sens_env) + v(sens_y)*v(sens_envd)) + quad_af*(w_sense*v(sens_uq)*v(sens_env) + v(sens_yq)*v(sens_envd)))
Bdp sens_pm inp I = 0.5e-18*v(sens_dc)*(v(sens_pm)-v(inp))
Bdn sens_pm inn I = -0.5e-18*v(sens_dc)*(v(sens_pm)-v(inn))

* Bond pads: 1.5 pF and ESD junctions a side. Each junction is the 20 um2
* drain of a kit MOSFET with a minimum, long, tied-off channel, so the kit's
* junction model sets its capacitance and leakage. The kit's diode cards carry
* a 1 nohm series resistance that leaves the operating point of a gigaohm node
* unsolvable, so they are not used here.
Cpadp inp 0 1.5p
Cpadn inn 0 1.5p
XEpn inp 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=20 as=0.12 pd=18 ps=1.42
XEpp inp vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=20 as=0.12 pd=18 ps=1.42
XEnn inn 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=20 as=0.12 pd=18 ps=1.42
XEnp inn vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=20 as=0.12 pd=18 ps=1.42
