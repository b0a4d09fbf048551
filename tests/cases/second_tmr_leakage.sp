* hiward_tmrdfrq_1 leakage in each of its twelve held states, typical corner
.include models.inc
.include netlist.spice
.temp 25

* Integrate by gear. With the trapezoidal rule the flops held in reset ring
* from step to step by some microwatts once the step grows to microseconds.
.option method=gear

* One flop per state, each port on a source of its own, and the power of all
* five sources, the inputs' gate current included, on a node of its own at
* 1 V a watt. With RESET_B high, D takes the stored value at 2 ns, CLK rises
* at 4 ns, D moves to its held level at 6 ns and CLK falls at 8 ns unless it
* is held high. With RESET_B low, a 1 is stored the same way, RESET_B falls
* at 10 ns, D moves at 12 ns and CLK rises again at 14 ns if it is held high.

* RESET_B=0 D=0 CLK=0 Q=0
xr0d0c0q0 d_r0d0c0q0 clk_r0d0c0q0 reset_b_r0d0c0q0 q_r0d0c0q0 vdd_r0d0c0q0 vss_r0d0c0q0 hiward_tmrdfrq_1
vd_r0d0c0q0 d_r0d0c0q0 0 pwl(0 0 2n 0 2.1n 1.2 12n 1.2 12.1n 0)
vclk_r0d0c0q0 clk_r0d0c0q0 0 pwl(0 0 4n 0 4.1n 1.2 8n 1.2 8.1n 0)
vreset_b_r0d0c0q0 reset_b_r0d0c0q0 0 pwl(0 0 1n 0 1.1n 1.2 10n 1.2 10.1n 0)
vvdd_r0d0c0q0 vdd_r0d0c0q0 0 1.2
vvss_r0d0c0q0 vss_r0d0c0q0 0 0
bpower_r0d0c0q0 power_r0d0c0q0 0 v=-(v(d_r0d0c0q0)*i(vd_r0d0c0q0) + v(clk_r0d0c0q0)*i(vclk_r0d0c0q0) + v(reset_b_r0d0c0q0)*i(vreset_b_r0d0c0q0) + v(vdd_r0d0c0q0)*i(vvdd_r0d0c0q0) + v(vss_r0d0c0q0)*i(vvss_r0d0c0q0))

* RESET_B=0 D=0 CLK=1 Q=0
xr0d0c1q0 d_r0d0c1q0 clk_r0d0c1q0 reset_b_r0d0c1q0 q_r0d0c1q0 vdd_r0d0c1q0 vss_r0d0c1q0 hiward_tmrdfrq_1
vd_r0d0c1q0 d_r0d0c1q0 0 pwl(0 0 2n 0 2.1n 1.2 12n 1.2 12.1n 0)
vclk_r0d0c1q0 clk_r0d0c1q0 0 pwl(0 0 4n 0 4.1n 1.2 8n 1.2 8.1n 0 14n 0 14.1n 1.2)
vreset_b_r0d0c1q0 reset_b_r0d0c1q0 0 pwl(0 0 1n 0 1.1n 1.2 10n 1.2 10.1n 0)
vvdd_r0d0c1q0 vdd_r0d0c1q0 0 1.2
vvss_r0d0c1q0 vss_r0d0c1q0 0 0
bpower_r0d0c1q0 power_r0d0c1q0 0 v=-(v(d_r0d0c1q0)*i(vd_r0d0c1q0) + v(clk_r0d0c1q0)*i(vclk_r0d0c1q0) + v(reset_b_r0d0c1q0)*i(vreset_b_r0d0c1q0) + v(vdd_r0d0c1q0)*i(vvdd_r0d0c1q0) + v(vss_r0d0c1q0)*i(vvss_r0d0c1q0))

* RESET_B=0 D=1 CLK=0 Q=0
xr0d1c0q0 d_r0d1c0q0 clk_r0d1c0q0 reset_b_r0d1c0q0 q_r0d1c0q0 vdd_r0d1c0q0 vss_r0d1c0q0 hiward_tmrdfrq_1
vd_r0d1c0q0 d_r0d1c0q0 0 pwl(0 0 2n 0 2.1n 1.2)
vclk_r0d1c0q0 clk_r0d1c0q0 0 pwl(0 0 4n 0 4.1n 1.2 8n 1.2 8.1n 0)
vreset_b_r0d1c0q0 reset_b_r0d1c0q0 0 pwl(0 0 1n 0 1.1n 1.2 10n 1.2 10.1n 0)
vvdd_r0d1c0q0 vdd_r0d1c0q0 0 1.2
vvss_r0d1c0q0 vss_r0d1c0q0 0 0
bpower_r0d1c0q0 power_r0d1c0q0 0 v=-(v(d_r0d1c0q0)*i(vd_r0d1c0q0) + v(clk_r0d1c0q0)*i(vclk_r0d1c0q0) + v(reset_b_r0d1c0q0)*i(vreset_b_r0d1c0q0) + v(vdd_r0d1c0q0)*i(vvdd_r0d1c0q0) + v(vss_r0d1c0q0)*i(vvss_r0d1c0q0))

* RESET_B=0 D=1 CLK=1 Q=0
xr0d1c1q0 d_r0d1c1q0 clk_r0d1c1q0 reset_b_r0d1c1q0 q_r0d1c1q0 vdd_r0d1c1q0 vss_r0d1c1q0 hiward_tmrdfrq_1
vd_r0d1c1q0 d_r0d1c1q0 0 pwl(0 0 2n 0 2.1n 1.2)
vclk_r0d1c1q0 clk_r0d1c1q0 0 pwl(0 0 4n 0 4.1n 1.2 8n 1.2 8.1n 0 14n 0 14.1n 1.2)
vreset_b_r0d1c1q0 reset_b_r0d1c1q0 0 pwl(0 0 1n 0 1.1n 1.2 10n 1.2 10.1n 0)
vvdd_r0d1c1q0 vdd_r0d1c1q0 0 1.2
vvss_r0d1c1q0 vss_r0d1c1q0 0 0
bpower_r0d1c1q0 power_r0d1c1q0 0 v=-(v(d_r0d1c1q0)*i(vd_r0d1c1q0) + v(clk_r0d1c1q0)*i(vclk_r0d1c1q0) + v(reset_b_r0d1c1q0)*i(vreset_b_r0d1c1q0) + v(vdd_r0d1c1q0)*i(vvdd_r0d1c1q0) + v(vss_r0d1c1q0)*i(vvss_r0d1c1q0))

* RESET_B=1 D=0 CLK=0 Q=0
xr1d0c0q0 d_r1d0c0q0 clk_r1d0c0q0 reset_b_r1d0c0q0 q_r1d0c0q0 vdd_r1d0c0q0 vss_r1d0c0q0 hiward_tmrdfrq_1
vd_r1d0c0q0 d_r1d0c0q0 0 0
vclk_r1d0c0q0 clk_r1d0c0q0 0 pwl(0 0 4n 0 4.1n 1.2 8n 1.2 8.1n 0)
vreset_b_r1d0c0q0 reset_b_r1d0c0q0 0 pwl(0 0 1n 0 1.1n 1.2)
vvdd_r1d0c0q0 vdd_r1d0c0q0 0 1.2
vvss_r1d0c0q0 vss_r1d0c0q0 0 0
bpower_r1d0c0q0 power_r1d0c0q0 0 v=-(v(d_r1d0c0q0)*i(vd_r1d0c0q0) + v(clk_r1d0c0q0)*i(vclk_r1d0c0q0) + v(reset_b_r1d0c0q0)*i(vreset_b_r1d0c0q0) + v(vdd_r1d0c0q0)*i(vvdd_r1d0c0q0) + v(vss_r1d0c0q0)*i(vvss_r1d0c0q0))

* RESET_B=1 D=0 CLK=0 Q=1
xr1d0c0q1 d_r1d0c0q1 clk_r1d0c0q1 reset_b_r1d0c0q1 q_r1d0c0q1 vdd_r1d0c0q1 vss_r1d0c0q1 hiward_tmrdfrq_1
vd_r1d0c0q1 d_r1d0c0q1 0 pwl(0 0 2n 0 2.1n 1.2 6n 1.2 6.1n 0)
vclk_r1d0c0q1 clk_r1d0c0q1 0 pwl(0 0 4n 0 4.1n 1.2 8n 1.2 8.1n 0)
vreset_b_r1d0c0q1 reset_b_r1d0c0q1 0 pwl(0 0 1n 0 1.1n 1.2)
vvdd_r1d0c0q1 vdd_r1d0c0q1 0 1.2
vvss_r1d0c0q1 vss_r1d0c0q1 0 0
bpower_r1d0c0q1 power_r1d0c0q1 0 v=-(v(d_r1d0c0q1)*i(vd_r1d0c0q1) + v(clk_r1d0c0q1)*i(vclk_r1d0c0q1) + v(reset_b_r1d0c0q1)*i(vreset_b_r1d0c0q1) + v(vdd_r1d0c0q1)*i(vvdd_r1d0c0q1) + v(vss_r1d0c0q1)*i(vvss_r1d0c0q1))

* RESET_B=1 D=0 CLK=1 Q=0
xr1d0c1q0 d_r1d0c1q0 clk_r1d0c1q0 reset_b_r1d0c1q0 q_r1d0c1q0 vdd_r1d0c1q0 vss_r1d0c1q0 hiward_tmrdfrq_1
vd_r1d0c1q0 d_r1d0c1q0 0 0
vclk_r1d0c1q0 clk_r1d0c1q0 0 pwl(0 0 4n 0 4.1n 1.2)
vreset_b_r1d0c1q0 reset_b_r1d0c1q0 0 pwl(0 0 1n 0 1.1n 1.2)
vvdd_r1d0c1q0 vdd_r1d0c1q0 0 1.2
vvss_r1d0c1q0 vss_r1d0c1q0 0 0
bpower_r1d0c1q0 power_r1d0c1q0 0 v=-(v(d_r1d0c1q0)*i(vd_r1d0c1q0) + v(clk_r1d0c1q0)*i(vclk_r1d0c1q0) + v(reset_b_r1d0c1q0)*i(vreset_b_r1d0c1q0) + v(vdd_r1d0c1q0)*i(vvdd_r1d0c1q0) + v(vss_r1d0c1q0)*i(vvss_r1d0c1q0))

* RESET_B=1 D=0 CLK=1 Q=1
xr1d0c1q1 d_r1d0c1q1 clk_r1d0c1q1 reset_b_r1d0c1q1 q_r1d0c1q1 vdd_r1d0c1q1 vss_r1d0c1q1 hiward_tmrdfrq_1
vd_r1d0c1q1 d_r1d0c1q1 0 pwl(0 0 2n 0 2.1n 1.2 6n 1.2 6.1n 0)
vclk_r1d0c1q1 clk_r1d0c1q1 0 pwl(0 0 4n 0 4.1n 1.2)
vreset_b_r1d0c1q1 reset_b_r1d0c1q1 0 pwl(0 0 1n 0 1.1n 1.2)
vvdd_r1d0c1q1 vdd_r1d0c1q1 0 1.2
vvss_r1d0c1q1 vss_r1d0c1q1 0 0
bpower_r1d0c1q1 power_r1d0c1q1 0 v=-(v(d_r1d0c1q1)*i(vd_r1d0c1q1) + v(clk_r1d0c1q1)*i(vclk_r1d0c1q1) + v(reset_b_r1d0c1q1)*i(vreset_b_r1d0c1q1) + v(vdd_r1d0c1q1)*i(vvdd_r1d0c1q1) + v(vss_r1d0c1q1)*i(vvss_r1d0c1q1))

* RESET_B=1 D=1 CLK=0 Q=0
xr1d1c0q0 d_r1d1c0q0 clk_r1d1c0q0 reset_b_r1d1c0q0 q_r1d1c0q0 vdd_r1d1c0q0 vss_r1d1c0q0 hiward_tmrdfrq_1
vd_r1d1c0q0 d_r1d1c0q0 0 pwl(0 0 6n 0 6.1n 1.2)
vclk_r1d1c0q0 clk_r1d1c0q0 0 pwl(0 0 4n 0 4.1n 1.2 8n 1.2 8.1n 0)
vreset_b_r1d1c0q0 reset_b_r1d1c0q0 0 pwl(0 0 1n 0 1.1n 1.2)
vvdd_r1d1c0q0 vdd_r1d1c0q0 0 1.2
vvss_r1d1c0q0 vss_r1d1c0q0 0 0
bpower_r1d1c0q0 power_r1d1c0q0 0 v=-(v(d_r1d1c0q0)*i(vd_r1d1c0q0) + v(clk_r1d1c0q0)*i(vclk_r1d1c0q0) + v(reset_b_r1d1c0q0)*i(vreset_b_r1d1c0q0) + v(vdd_r1d1c0q0)*i(vvdd_r1d1c0q0) + v(vss_r1d1c0q0)*i(vvss_r1d1c0q0))

* RESET_B=1 D=1 CLK=0 Q=1
xr1d1c0q1 d_r1d1c0q1 clk_r1d1c0q1 reset_b_r1d1c0q1 q_r1d1c0q1 vdd_r1d1c0q1 vss_r1d1c0q1 hiward_tmrdfrq_1
vd_r1d1c0q1 d_r1d1c0q1 0 pwl(0 0 2n 0 2.1n 1.2)
vclk_r1d1c0q1 clk_r1d1c0q1 0 pwl(0 0 4n 0 4.1n 1.2 8n 1.2 8.1n 0)
vreset_b_r1d1c0q1 reset_b_r1d1c0q1 0 pwl(0 0 1n 0 1.1n 1.2)
vvdd_r1d1c0q1 vdd_r1d1c0q1 0 1.2
vvss_r1d1c0q1 vss_r1d1c0q1 0 0
bpower_r1d1c0q1 power_r1d1c0q1 0 v=-(v(d_r1d1c0q1)*i(vd_r1d1c0q1) + v(clk_r1d1c0q1)*i(vclk_r1d1c0q1) + v(reset_b_r1d1c0q1)*i(vreset_b_r1d1c0q1) + v(vdd_r1d1c0q1)*i(vvdd_r1d1c0q1) + v(vss_r1d1c0q1)*i(vvss_r1d1c0q1))

* RESET_B=1 D=1 CLK=1 Q=0
xr1d1c1q0 d_r1d1c1q0 clk_r1d1c1q0 reset_b_r1d1c1q0 q_r1d1c1q0 vdd_r1d1c1q0 vss_r1d1c1q0 hiward_tmrdfrq_1
vd_r1d1c1q0 d_r1d1c1q0 0 pwl(0 0 6n 0 6.1n 1.2)
vclk_r1d1c1q0 clk_r1d1c1q0 0 pwl(0 0 4n 0 4.1n 1.2)
vreset_b_r1d1c1q0 reset_b_r1d1c1q0 0 pwl(0 0 1n 0 1.1n 1.2)
vvdd_r1d1c1q0 vdd_r1d1c1q0 0 1.2
vvss_r1d1c1q0 vss_r1d1c1q0 0 0
bpower_r1d1c1q0 power_r1d1c1q0 0 v=-(v(d_r1d1c1q0)*i(vd_r1d1c1q0) + v(clk_r1d1c1q0)*i(vclk_r1d1c1q0) + v(reset_b_r1d1c1q0)*i(vreset_b_r1d1c1q0) + v(vdd_r1d1c1q0)*i(vvdd_r1d1c1q0) + v(vss_r1d1c1q0)*i(vvss_r1d1c1q0))

* RESET_B=1 D=1 CLK=1 Q=1
xr1d1c1q1 d_r1d1c1q1 clk_r1d1c1q1 reset_b_r1d1c1q1 q_r1d1c1q1 vdd_r1d1c1q1 vss_r1d1c1q1 hiward_tmrdfrq_1
vd_r1d1c1q1 d_r1d1c1q1 0 pwl(0 0 2n 0 2.1n 1.2)
vclk_r1d1c1q1 clk_r1d1c1q1 0 pwl(0 0 4n 0 4.1n 1.2)
vreset_b_r1d1c1q1 reset_b_r1d1c1q1 0 pwl(0 0 1n 0 1.1n 1.2)
vvdd_r1d1c1q1 vdd_r1d1c1q1 0 1.2
vvss_r1d1c1q1 vss_r1d1c1q1 0 0
bpower_r1d1c1q1 power_r1d1c1q1 0 v=-(v(d_r1d1c1q1)*i(vd_r1d1c1q1) + v(clk_r1d1c1q1)*i(vclk_r1d1c1q1) + v(reset_b_r1d1c1q1)*i(vreset_b_r1d1c1q1) + v(vdd_r1d1c1q1)*i(vvdd_r1d1c1q1) + v(vss_r1d1c1q1)*i(vvss_r1d1c1q1))

* Settle for 2 ms. The nodes between stacked off devices take some hundreds
* of microseconds, and the measures at 1 ms show whether they have settled.
.tran 1n 2m 0 20u

* power of each state
.meas tran leak_r0d0c0q0 find v(power_r0d0c0q0) at=2m
.meas tran leak_r0d0c1q0 find v(power_r0d0c1q0) at=2m
.meas tran leak_r0d1c0q0 find v(power_r0d1c0q0) at=2m
.meas tran leak_r0d1c1q0 find v(power_r0d1c1q0) at=2m
.meas tran leak_r1d0c0q0 find v(power_r1d0c0q0) at=2m
.meas tran leak_r1d0c0q1 find v(power_r1d0c0q1) at=2m
.meas tran leak_r1d0c1q0 find v(power_r1d0c1q0) at=2m
.meas tran leak_r1d0c1q1 find v(power_r1d0c1q1) at=2m
.meas tran leak_r1d1c0q0 find v(power_r1d1c0q0) at=2m
.meas tran leak_r1d1c0q1 find v(power_r1d1c0q1) at=2m
.meas tran leak_r1d1c1q0 find v(power_r1d1c1q0) at=2m
.meas tran leak_r1d1c1q1 find v(power_r1d1c1q1) at=2m

* the same at 1 ms, to show the state has settled
.meas tran early_r0d0c0q0 find v(power_r0d0c0q0) at=1m
.meas tran early_r0d0c1q0 find v(power_r0d0c1q0) at=1m
.meas tran early_r0d1c0q0 find v(power_r0d1c0q0) at=1m
.meas tran early_r0d1c1q0 find v(power_r0d1c1q0) at=1m
.meas tran early_r1d0c0q0 find v(power_r1d0c0q0) at=1m
.meas tran early_r1d0c0q1 find v(power_r1d0c0q1) at=1m
.meas tran early_r1d0c1q0 find v(power_r1d0c1q0) at=1m
.meas tran early_r1d0c1q1 find v(power_r1d0c1q1) at=1m
.meas tran early_r1d1c0q0 find v(power_r1d1c0q0) at=1m
.meas tran early_r1d1c0q1 find v(power_r1d1c0q1) at=1m
.meas tran early_r1d1c1q0 find v(power_r1d1c1q0) at=1m
.meas tran early_r1d1c1q1 find v(power_r1d1c1q1) at=1m

* stored value
.meas tran q_r0d0c0q0 find v(q_r0d0c0q0) at=2m
.meas tran q_r0d0c1q0 find v(q_r0d0c1q0) at=2m
.meas tran q_r0d1c0q0 find v(q_r0d1c0q0) at=2m
.meas tran q_r0d1c1q0 find v(q_r0d1c1q0) at=2m
.meas tran q_r1d0c0q0 find v(q_r1d0c0q0) at=2m
.meas tran q_r1d0c0q1 find v(q_r1d0c0q1) at=2m
.meas tran q_r1d0c1q0 find v(q_r1d0c1q0) at=2m
.meas tran q_r1d0c1q1 find v(q_r1d0c1q1) at=2m
.meas tran q_r1d1c0q0 find v(q_r1d1c0q0) at=2m
.meas tran q_r1d1c0q1 find v(q_r1d1c0q1) at=2m
.meas tran q_r1d1c1q0 find v(q_r1d1c1q0) at=2m
.meas tran q_r1d1c1q1 find v(q_r1d1c1q1) at=2m

.end
