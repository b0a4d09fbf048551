* hiward_filter1_1: pulses 5% under and over the threshold of each polarity, at fixed widths
*
* The test supplies narrow_high, wide_high, narrow_low and wide_low (ps), measured from the middle of
* the leading edge to the middle of the trailing one on 30 ps ramps, as in benches/filter1.sp. The
* transient is stepped at 1 ps at most. The widths are measured back from the waveforms. Each pulse
* drives its own instance. Each peak is printed as a share of the supply, so X must stay under half for
* the narrow pulses and pass half for the wide ones, and each wide pulse's end shows X back at its rail.

.param ramp=30p start=1n
vvdd vdd 0 {vdd}
vvss vss 0 0
vnh anh 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {start+narrow_high*1p} {vdd} {start+narrow_high*1p+ramp} 0)
vwh awh 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {start+wide_high*1p} {vdd} {start+wide_high*1p+ramp} 0)
vnl anl 0 pwl(0 {vdd} {start} {vdd} {start+ramp} 0 {start+narrow_low*1p} 0 {start+narrow_low*1p+ramp} {vdd})
vwl awl 0 pwl(0 {vdd} {start} {vdd} {start+ramp} 0 {start+wide_low*1p} 0 {start+wide_low*1p+ramp} {vdd})
xnh anh xnh vdd vss hiward_filter1_1
xwh awh xwh vdd vss hiward_filter1_1
xnl anl xnl vdd vss hiward_filter1_1
xwl awl xwl vdd vss hiward_filter1_1
cnh xnh 0 10f
cwh xwh 0 10f
cnl xnl 0 10f
cwl xwl 0 10f

.control
set num_threads=1
tran 0.5p 4n 0 1p
meas tran supply find v(vdd) at=0.5n
let middle = supply / 2
set half = "$&middle"
meas tran width_nh trig v(anh) val=$half rise=1 targ v(anh) val=$half fall=1
meas tran width_wh trig v(awh) val=$half rise=1 targ v(awh) val=$half fall=1
meas tran width_nl trig v(anl) val=$half fall=1 targ v(anl) val=$half rise=1
meas tran width_wl trig v(awl) val=$half fall=1 targ v(awl) val=$half rise=1
meas tran peak_nh max v(xnh) from=1n to=4n
meas tran peak_wh max v(xwh) from=1n to=4n
meas tran dip_nl min v(xnl) from=1n to=4n
meas tran dip_wl min v(xwl) from=1n to=4n
meas tran end_wh find v(xwh) at=3.9n
meas tran end_wl find v(xwl) at=3.9n
let narrow_high_peak = peak_nh / supply
let wide_high_peak = peak_wh / supply
let narrow_low_dip = 1 - dip_nl / supply
let wide_low_dip = 1 - dip_wl / supply
let wide_high_end = end_wh / supply
let wide_low_end = end_wl / supply
let narrow_high_ps = width_nh * 1e12
let wide_high_ps = width_wh * 1e12
let narrow_low_ps = width_nl * 1e12
let wide_low_ps = width_wl * 1e12
echo "pulses.narrow_high_ps = $&narrow_high_ps"
echo "pulses.wide_high_ps = $&wide_high_ps"
echo "pulses.narrow_low_ps = $&narrow_low_ps"
echo "pulses.wide_low_ps = $&wide_low_ps"
echo "pulses.narrow_high_peak = $&narrow_high_peak"
echo "pulses.wide_high_peak = $&wide_high_peak"
echo "pulses.narrow_low_dip = $&narrow_low_dip"
echo "pulses.wide_low_dip = $&wide_low_dip"
echo "pulses.wide_high_end = $&wide_high_end"
echo "pulses.wide_low_end = $&wide_low_end"
.endc
.end
