* kit voter of sg13g2_or2_1, sg13g2_and2_1 and sg13g2_a21o_1 from A at slew 0.0966 ns and load 0.0234 pF, typical corner
.include models.inc
.include kit_cells.inc
.temp 25

* supplies and the 0.161 ns ramps whose 20-80 part is 0.0966 ns
vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 0 0.5n 0 0.661n 1.2 3.5n 1.2 3.661n 0)

* B=1 C=0, where A reaches X through the and2
vb_bc b_bc 0 1.2
vc_bc c_bc 0 0
xbc_or2 ab_or_bc a b_bc vdd vss sg13g2_or2_1
xbc_and2 ab_and_bc a b_bc vdd vss sg13g2_and2_1
xbc_a21o x_bc ab_or_bc c_bc ab_and_bc vdd vss sg13g2_a21o_1
cbc x_bc 0 23.4f

* B=0 C=1, where A reaches X through the or2
vb_cb b_cb 0 0
vc_cb c_cb 0 1.2
xcb_or2 ab_or_cb a b_cb vdd vss sg13g2_or2_1
xcb_and2 ab_and_cb a b_cb vdd vss sg13g2_and2_1
xcb_a21o x_cb ab_or_cb c_cb ab_and_cb vdd vss sg13g2_a21o_1
ccb x_cb 0 23.4f

* Hold the step to 5 ps, not 2 ps: with 2 ps ngspice ends this run at its stop
* time with "Timestep too small". From 3 to 5 ps the delays move by under 0.1 ps.
.tran 1p 7n 0 5p

.meas tran bc_delay_rise trig v(a) val=0.6 rise=1 targ v(x_bc) val=0.6 rise=1
.meas tran bc_delay_fall trig v(a) val=0.6 fall=1 targ v(x_bc) val=0.6 fall=1
.meas tran cb_delay_rise trig v(a) val=0.6 rise=1 targ v(x_cb) val=0.6 rise=1
.meas tran cb_delay_fall trig v(a) val=0.6 fall=1 targ v(x_cb) val=0.6 fall=1

.end
