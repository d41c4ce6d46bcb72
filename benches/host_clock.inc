* =============================================================================
* host_clock.inc   host's 4 MHz clock gated by CLK_REQ, as events
* =============================================================================
* The oscillator is a gate loop, so its period is exact: d_osc drifted by a
* quarter period in 40 periods with 250 ns analog steps. The loop's latch is
* opaque until first_edge, which keeps the operating point from oscillating.
* The gate's latch passes CLK_REQ only while the oscillator is low, so the
* gated clock never cuts a high phase short and its first rising edge comes
* within one period.
.subckt host_clock clk clk_req params: first_edge=62.5n
vstart start_level 0 pwl(0 0 {first_edge-2p} 0 {first_edge-1p} 1)
astart [start_level] [start] host_start
aloop  loop start NULL NULL osc NULL host_loop
adelay osc loop host_half_period
alatch clk_req ~osc NULL NULL enable NULL host_latch
agate  [osc enable] clk host_gate
.model host_start       adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model host_loop        d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model host_half_period d_inverter(rise_delay=124.998n fall_delay=124.998n input_load=1f)
.model host_latch       d_dlatch(data_delay=50p enable_delay=50p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model host_gate        d_and(rise_delay=100p fall_delay=100p input_load=1f)
.ends host_clock
