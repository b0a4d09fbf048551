* hiward_tmrdfrq_1: hold of D falling at a 0.6 ns clock and setup of D rising at a 0.0966 ns clock
*
* The test supplies hold_ps and setup_ps, the Liberty's values at these slews as STA takes them. Every
* instance leaves reset at 0.2 ns with Q at 0, D has a 0.3294 ns slew on straight ramps, Q carries
* 64.8 fF and the clock edge has its middle at 4 ns. xhold loads a 1 set up 2.5 ns before the edge,
* and D falls hold_ps after it. xsetup loads a 1 whose rise has its middle setup_ps before the edge.
* Both must end with Q at 1. xhold_ref and xsetup_ref take the same clocks with 2 ns of margin and
* give the clock-to-Q delays, from which Q at 1.1 times that delay is printed for each case.

.param dramp=0.549n edge=4n
.param hramp=1n sramp=0.161n
vvdd vdd 0 {vdd}
vvss vss 0 0
vrst rst 0 pwl(0 0 0.185n 0 0.215n {vdd})

* hold case and its reference
vhclk hclk 0 pwl(0 0 {edge-hramp/2} 0 {edge+hramp/2} {vdd})
vhd hd 0 pwl(0 0 {edge-2.5n-dramp/2} 0 {edge-2.5n+dramp/2} {vdd} {edge+hold_ps*1p-dramp/2} {vdd}
+ {edge+hold_ps*1p+dramp/2} 0)
vhdref hdref 0 pwl(0 0 {edge-2.5n-dramp/2} 0 {edge-2.5n+dramp/2} {vdd} {edge+2n-dramp/2} {vdd}
+ {edge+2n+dramp/2} 0)
xhold hd hclk rst qh vdd vss hiward_tmrdfrq_1
xhold_ref hdref hclk rst qhref vdd vss hiward_tmrdfrq_1
chold qh 0 64.8f
chold_ref qhref 0 64.8f

* setup case and its reference
vsclk sclk 0 pwl(0 0 {edge-sramp/2} 0 {edge+sramp/2} {vdd})
vsd sd 0 pwl(0 0 {edge-setup_ps*1p-dramp/2} 0 {edge-setup_ps*1p+dramp/2} {vdd})
vsdref sdref 0 pwl(0 0 {edge-2n-dramp/2} 0 {edge-2n+dramp/2} {vdd})
xsetup sd sclk rst qs vdd vss hiward_tmrdfrq_1
xsetup_ref sdref sclk rst qsref vdd vss hiward_tmrdfrq_1
csetup qs 0 64.8f
csetup_ref qsref 0 64.8f

.control
set num_threads=1
tran 1p 8n 0 10p
meas tran supply find v(vdd) at=0.1n
let middle = supply / 2
set half = "$&middle"
meas tran hold_arrival when v(qhref)=$half rise=1
meas tran setup_arrival when v(qsref)=$half rise=1
let hold_check = 4n + 1.1 * (hold_arrival - 4n)
let setup_check = 4n + 1.1 * (setup_arrival - 4n)
set hold_check = "$&hold_check"
set setup_check = "$&setup_check"
meas tran hold_q_check find v(qh) at=$hold_check
meas tran setup_q_check find v(qs) at=$setup_check
meas tran hold_q_end find v(qh) at=7.9n
meas tran setup_q_end find v(qs) at=7.9n
meas tran hold_d_mid when v(hd)=$half fall=1
meas tran setup_d_mid when v(sd)=$half rise=1
let hold_margin_ps = (hold_d_mid - 4n) * 1e12
let setup_margin_ps = (4n - setup_d_mid) * 1e12
let hold_delay_ps = (hold_arrival - 4n) * 1e12
let setup_delay_ps = (setup_arrival - 4n) * 1e12
let hold_end = hold_q_end / supply
let setup_end = setup_q_end / supply
let hold_at_check = hold_q_check / supply
let setup_at_check = setup_q_check / supply
echo "cases.hold_margin_ps = $&hold_margin_ps"
echo "cases.setup_margin_ps = $&setup_margin_ps"
echo "cases.hold_delay_ps = $&hold_delay_ps"
echo "cases.setup_delay_ps = $&setup_delay_ps"
echo "cases.hold_end = $&hold_end"
echo "cases.setup_end = $&setup_end"
echo "cases.hold_at_check = $&hold_at_check"
echo "cases.setup_at_check = $&setup_at_check"
.endc
.end
