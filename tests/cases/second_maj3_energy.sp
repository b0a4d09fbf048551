* hiward_maj3_1 internal energy from A at slew 0.0966 ns and load 0.0234 pF, typical corner
.include models.inc
.include netlist.spice
.temp 25

* Tighten the charge tolerance and hold the step to 2 ps. The rise figure is
* the few fJ left of some 37 fJ drawn once the load's 33.7 fJ is taken off,
* so the drawn charge must be right to a fraction of a percent.
.option reltol=1e-4 chgtol=1e-18

* one VDD per side state, so that each draws its own charge
vddbc vddbc 0 1.2
vddcb vddcb 0 1.2
vss vss 0 0

* the 0.161 ns ramps whose 20-80 part is 0.0966 ns, 4 ns apart
va a 0 pwl(0 0 0.5n 0 0.661n 1.2 4.5n 1.2 4.661n 0)
vhigh high 0 1.2
vlow low 0 0

* B=1 C=0 and B=0 C=1, each with its own load
xbc a high low xbc vddbc vss hiward_maj3_1
xcb a low high xcb vddcb vss hiward_maj3_1
cbc xbc 0 23.4f
ccb xcb 0 23.4f

.tran 1p 8.5n 0 2p

* delays that pick the slower side state of each edge
.meas tran bc_delay_rise trig v(a) val=0.6 rise=1 targ v(xbc) val=0.6 rise=1
.meas tran bc_delay_fall trig v(a) val=0.6 fall=1 targ v(xbc) val=0.6 fall=1
.meas tran cb_delay_rise trig v(a) val=0.6 rise=1 targ v(xcb) val=0.6 rise=1
.meas tran cb_delay_fall trig v(a) val=0.6 fall=1 targ v(xcb) val=0.6 fall=1

* charge from VDD in each window, VDD's current at its end and X at both ends
.meas tran bc_charge_rise integ i(vddbc) from=0.5n to=4.5n
.meas tran bc_after_rise find i(vddbc) at=4.5n
.meas tran bc_before_rise find v(xbc) at=0.5n
.meas tran bc_settled_rise find v(xbc) at=4.5n
.meas tran bc_charge_fall integ i(vddbc) from=4.5n to=8.5n
.meas tran bc_after_fall find i(vddbc) at=8.5n
.meas tran cb_charge_rise integ i(vddcb) from=0.5n to=4.5n
.meas tran cb_after_rise find i(vddcb) at=4.5n
.meas tran cb_before_rise find v(xcb) at=0.5n
.meas tran cb_settled_rise find v(xcb) at=4.5n
.meas tran cb_charge_fall integ i(vddcb) from=4.5n to=8.5n
.meas tran cb_after_fall find i(vddcb) at=8.5n

* energy from VDD less its settled current over the window, and less the load's charge where X rises
.meas tran bc_energy_rise param='-1.2*(bc_charge_rise-4n*bc_after_rise)-23.4f*1.2*(bc_settled_rise-bc_before_rise)'
.meas tran bc_energy_fall param='-1.2*(bc_charge_fall-4n*bc_after_fall)'
.meas tran cb_energy_rise param='-1.2*(cb_charge_rise-4n*cb_after_rise)-23.4f*1.2*(cb_settled_rise-cb_before_rise)'
.meas tran cb_energy_fall param='-1.2*(cb_charge_fall-4n*cb_after_fall)'

.end
