* hiward_tmrdfrq_1 internal energy from CLK and RESET_B at slew 0.0966 ns and load 0.0234 pF, typical corner
.include models.inc
.include netlist.spice
.temp 25

* Tighten the charge tolerance and hold the step to 2 ps. The rise figure is
* what is left of some 94 fJ drawn once the load's 33.7 fJ is taken off.
.option reltol=1e-4 chgtol=1e-18

* One flop per arc, each on a VDD of its own and with its own load. Every
* edge is a 0.161 ns ramp, whose 20-80 part is 0.0966 ns.

* CLK to Q: Q rises on the edge at 2 ns with D high and falls on the edge at 8 ns with D low
vvdd_clock vdd_clock 0 1.2
vvss_clock vss_clock 0 0
vreset_b_clock reset_b_clock 0 pwl(0 0 0.5n 0 0.661n 1.2)
vd_clock d_clock 0 pwl(0 0 1n 0 1.161n 1.2 7n 1.2 7.161n 0)
vclk_clock clk_clock 0 pwl(0 0 2n 0 2.161n 1.2 6n 1.2 6.161n 0 8n 0 8.161n 1.2)
xclock d_clock clk_clock reset_b_clock q_clock vdd_clock vss_clock hiward_tmrdfrq_1
cclock q_clock 0 23.4f

* RESET_B to Q: a 1 is stored at 2 ns and RESET_B falls at 8 ns. Hold D high
* and CLK low through the clear: the clear arc has no when, and its Liberty
* figure is taken in that state.
vvdd_clear vdd_clear 0 1.2
vvss_clear vss_clear 0 0
vreset_b_clear reset_b_clear 0 pwl(0 0 0.5n 0 0.661n 1.2 8n 1.2 8.161n 0)
vd_clear d_clear 0 pwl(0 0 1n 0 1.161n 1.2)
vclk_clear clk_clear 0 pwl(0 0 2n 0 2.161n 1.2 4n 1.2 4.161n 0)
xclear d_clear clk_clear reset_b_clear q_clear vdd_clear vss_clear hiward_tmrdfrq_1
cclear q_clear 0 23.4f

.tran 1p 12n 0 2p

* delays at half swing
.meas tran clock_delay_rise trig v(clk_clock) val=0.6 rise=1 targ v(q_clock) val=0.6 rise=1
.meas tran clock_delay_fall trig v(clk_clock) val=0.6 rise=2 targ v(q_clock) val=0.6 fall=1
.meas tran clear_delay_fall trig v(reset_b_clear) val=0.6 fall=1 targ v(q_clear) val=0.6 fall=1

* charge from VDD over each 4 ns window, VDD's current at its end and Q at both ends
.meas tran clock_charge_rise integ i(vvdd_clock) from=2n to=6n
.meas tran clock_after_rise find i(vvdd_clock) at=6n
.meas tran clock_before_rise find v(q_clock) at=2n
.meas tran clock_settled_rise find v(q_clock) at=6n
.meas tran clock_charge_fall integ i(vvdd_clock) from=8n to=12n
.meas tran clock_after_fall find i(vvdd_clock) at=12n
.meas tran clock_before_fall find v(q_clock) at=8n
.meas tran clock_settled_fall find v(q_clock) at=12n
.meas tran clear_charge_fall integ i(vvdd_clear) from=8n to=12n
.meas tran clear_after_fall find i(vvdd_clear) at=12n
.meas tran clear_before_fall find v(q_clear) at=8n
.meas tran clear_settled_fall find v(q_clear) at=12n

* energy from VDD less its settled current over the window, and less the load's charge where Q rises
.meas tran clock_energy_rise param='-1.2*(clock_charge_rise-4n*clock_after_rise)-23.4f*1.2*(clock_settled_rise-clock_before_rise)'
.meas tran clock_energy_fall param='-1.2*(clock_charge_fall-4n*clock_after_fall)'
.meas tran clear_energy_fall param='-1.2*(clear_charge_fall-4n*clear_after_fall)'

.end
