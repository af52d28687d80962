* Charge event at the inputs, included by the overload benches
* charge_pc into inp and out of inn, as a proof-mass shock would move them:
* 5 V steps with 20 us edges through 1 kohm into charge_pc / 5 V a side.

.param shock_ms = 1.5

Vshock_p shock_p 0 PWL(0 0 {shock_ms*1m} 0 {shock_ms*1m + 20u} 5)
Rshock_p shock_p shock_rp 1k
Cshock_p shock_rp inp {charge_pc*0.2p}
Vshock_n shock_n 0 PWL(0 0 {shock_ms*1m} 0 {shock_ms*1m + 20u} -5)
Rshock_n shock_n shock_rn 1k
Cshock_n shock_rn inn {charge_pc*0.2p}
