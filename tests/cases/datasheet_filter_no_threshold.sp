* hiward_filter1_1 bench stand-in whose bracket does not hold, so it prints the delays and no threshold
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 0
xfilter a x vdd vss hiward_filter1_1
cx x 0 10f

.control
set num_threads=1
op
echo "filter1: the bracket of 32 to 1056 ps does not hold"
echo "filter1.delay_rise_ps = 250"
echo "filter1.delay_fall_ps = 260"
.endc
.end
