* Supply, reference current, drive clock and trim pins of a chain-level bench
* Parameters: vdd, code (0..127), supply_start (0 ramps the supply up in 10 us),
* iref_ua (reference current), iref_delay_ms (its arrival after t = 0, in 10 us),
* duty (clock high time in % of the period), ripple_mv and ripple_deg (10 kHz
* on the supply, its phase from the clock), pd (1 holds the macro powered down),
* pd_fall_ms (pd falls then, in 10 ns, where pd is 1).

.param supply_start = 1
.param iref_ua = 1
.param iref_delay_ms = 0
.param pd = 0
.param pd_fall_ms = 1000
.param duty = 50
.param ripple_mv = 0
.param ripple_deg = 0

* ripple of ripple_mv peak, ripple_deg behind cos(w t)
VDD vdd vdd_ripple PWL(0 {vdd*supply_start} 10u {vdd})
Vripple vdd_ripple 0 SIN(0 {ripple_mv*1m} 10k 0 0 {90 - ripple_deg})

* reference current from a source with 100 Mohm across it
Iref vdd ibias PWL(0 {iref_ua*1u*(iref_delay_ms == 0)} {iref_delay_ms*1m + 1u} {iref_ua*1u*(iref_delay_ms == 0)}
+ {iref_delay_ms*1m + 11u} {iref_ua*1u})
Rref vdd ibias 100Meg

* drive clock through 1 kohm with 10 ns edges, high while cos(w t) > 0,
* its high time centred on the carrier's peak
Vclk clk_src 0 PULSE({vdd} 0 {duty*0.5u - 5n} 10n 10n {(100 - duty)*1u - 10n} 100u)
Rclk clk_src clk 1k

* static trim code through 1 kohm a pin
Vtrim0 trim0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vtrim1 trim1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim2 trim2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim3 trim3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim4 trim4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vtrim5 trim5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vtrim6 trim6_src 0 {vdd*(floor(code/64)-2*floor(code/128))}
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Rtrim4 trim4_src trim4 1k
Rtrim5 trim5_src trim5 1k
Rtrim6 trim6_src trim6 1k

* power-down pin through 1 kohm, a static level that may fall once
Vpd pd_src 0 PWL(0 {vdd*pd} {pd_fall_ms*1m} {vdd*pd} {pd_fall_ms*1m + 10n} 0)
Rpd pd_src pd 1k
