cutoff counter d_cosim smoke test
* the library path is relative, so run from the project root after make cosim

* te rises at 100 ns, falls at 5.0 us as the osc stops, rises again at 5.3 us
vclk clk_src 0 pulse(0 1.8 50n 0.5n 0.5n 49.5n 100n)
vosc osc_src 0 pulse(0 1.8 3n 0.5n 0.5n 7.76446n 16.52893n)
ven osc_en 0 pwl(0 1.8 5.0u 1.8 5.0005u 0)
vte te_src 0 pwl(0 0 100n 0 100.5n 1.8 5.0u 1.8 5.0005u 0 5.3u 0 5.3005u 1.8)

* pad drivers
bosc osc_gated 0 v = v(osc_src) * v(osc_en) / 1.8
rclk clk_src clk_pin 1k
cclk clk_pin 0 0.2p
rosc osc_gated osc_pin 1k
cosc osc_pin 0 0.2p
rte te_src te_pin 1k
cte te_pin 0 0.2p

* into the digital domain
ain [clk_pin osc_pin te_pin] [clk_ref osc te] tobit
.model tobit adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p

* the first port bit maps to the top bit of each vector
adut [te osc clk_ref] [done c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] dut
.model dut d_cosim simulation="build/cosim/cutoff_counter_cosim.so" delay=100p

aout [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done] [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a_done] toanalog
.model toanalog dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p

bcount count 0 v = v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + 16*v(a4) + 32*v(a5)
+ + 64*v(a6) + 128*v(a7) + 256*v(a8) + 512*v(a9)

.control
set num_threads=1
tran 50p 10u
meas tran count_at find v(count) at=4.7u
meas tran done_at find v(a_done) at=4.7u
meas tran hold_at find v(count) at=4.95u
meas tran cleared_at find v(count) at=5.2u
meas tran cleared_done_at find v(a_done) at=5.2u
meas tran dead_at find v(count) at=9.9u
meas tran dead_done_at find v(a_done) at=9.9u
let count_value = floor(count_at + 0.5)
let done_value = floor(done_at + 0.5)
let hold_value = floor(hold_at + 0.5)
let cleared_value = floor(cleared_at + 0.5)
let cleared_done_value = floor(cleared_done_at + 0.5)
let dead_value = floor(dead_at + 0.5)
let dead_done_value = floor(dead_done_at + 0.5)
echo "count = $&count_value"
echo "done = $&done_value"
echo "count_hold = $&hold_value"
echo "count_cleared = $&cleared_value"
echo "done_cleared = $&cleared_done_value"
echo "count_dead = $&dead_value"
echo "done_dead = $&dead_done_value"
quit
.endc

.end
