* hiward_maj3_1 A to X at slew 0.0966 ns and load 0.0234 pF, typical corner, both side states
.include models.inc
.include netlist.spice
.temp 25

* supplies and the 0.161 ns ramps whose 20-80 part is 0.0966 ns
vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 0 1n 0 1.161n 1.2 6n 1.2 6.161n 0)
vhigh high 0 1.2
vlow low 0 0

* B=1 C=0 and B=0 C=1, each with its own load
xbc a high low xbc vdd vss hiward_maj3_1
xcb a low high xcb vdd vss hiward_maj3_1
cbc xbc 0 23.4f
ccb xcb 0 23.4f

.tran 1p 11n 0 1p

.meas tran bc_delay_rise trig v(a) val=0.6 rise=1 targ v(xbc) val=0.6 rise=1
.meas tran bc_delay_fall trig v(a) val=0.6 fall=1 targ v(xbc) val=0.6 fall=1
.meas tran bc_slew_rise trig v(xbc) val=0.24 rise=1 targ v(xbc) val=0.96 rise=1
.meas tran bc_slew_fall trig v(xbc) val=0.96 fall=1 targ v(xbc) val=0.24 fall=1
.meas tran cb_delay_rise trig v(a) val=0.6 rise=1 targ v(xcb) val=0.6 rise=1
.meas tran cb_delay_fall trig v(a) val=0.6 fall=1 targ v(xcb) val=0.6 fall=1
.meas tran cb_slew_rise trig v(xcb) val=0.24 rise=1 targ v(xcb) val=0.96 rise=1
.meas tran cb_slew_fall trig v(xcb) val=0.96 fall=1 targ v(xcb) val=0.24 fall=1

.end
