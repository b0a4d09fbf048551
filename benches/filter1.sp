* hiward_filter1_1 threshold bench: the narrowest high and low pulse on A that reaches X
*
* Two instances take a high and a low pulse of width wh and wl (ps, from the middle of the rising
* edge to the middle of the falling one, on straight 30 ps ramps). The first transient gives both the
* widest pulse of the search (it must reach X) and the second the narrowest (it must not); then ten
* bisection steps halve the 1024 ps between them down to 1 ps, each transient moving both searches
* one step. X has reached when it crosses half the supply. A bracket that does not hold prints no
* threshold, so the figures are missing and the bench fails. The last transient holds A at each level
* for 2 ns and gives the filter's delay from A to X, for a rising and for a falling level.
*
* Prints filter1.threshold_ps twice (high and low pulse, each judged against the class), then
* filter1.threshold_high_ps, filter1.threshold_low_ps, filter1.skew_pct (difference over mean),
* filter1.delay_rise_ps and filter1.delay_fall_ps.

.param wh=1056 wl=1056 ramp=30p start=1n
vvdd vdd 0 {vdd}
vvss vss 0 0
vah ah 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {start+wh*1p} {vdd} {start+wh*1p+ramp} 0)
val al 0 pwl(0 {vdd} {start} {vdd} {start+ramp} 0 {start+wl*1p} 0 {start+wl*1p+ramp} {vdd})
xhigh ah xh vdd vss hiward_filter1_1
xlow al xl vdd vss hiward_filter1_1
chigh xh 0 10f
clow xl 0 10f

.control
set num_threads=1
* The search lives in shell variables, which outlive the plot of each transient.
set lo_h = 32
set hi_h = 1056
set lo_l = 32
set hi_l = 1056
set held = 1

* the bracket: the widest pulse reaches X, the narrowest does not
foreach width 1056 32
  alterparam wh = $width
  alterparam wl = $width
  reset
  tran 1p 4.5n 0 5p
  meas tran supply find v(vdd) at=0.5n
  meas tran xh_peak max v(xh) from=1n to=4.5n
  meas tran xl_dip min v(xl) from=1n to=4.5n
  let middle = supply / 2
  set half = "$&middle"
  if $width = 1056
    if xh_peak < $half
      set held = 0
    end
    if xl_dip > $half
      set held = 0
    end
  else
    if xh_peak > $half
      set held = 0
    end
    if xl_dip < $half
      set held = 0
    end
  end
end

* bisection, both searches moving one step in each transient
repeat 10
  let mid_h = ($lo_h + $hi_h) / 2
  let mid_l = ($lo_l + $hi_l) / 2
  alterparam wh = $&mid_h
  alterparam wl = $&mid_l
  set probe_h = "$&mid_h"
  set probe_l = "$&mid_l"
  reset
  tran 1p 4.5n 0 5p
  meas tran xh_peak max v(xh) from=1n to=4.5n
  meas tran xl_dip min v(xl) from=1n to=4.5n
  if xh_peak > $half
    set hi_h = $probe_h
  else
    set lo_h = $probe_h
  end
  if xl_dip < $half
    set hi_l = $probe_l
  else
    set lo_l = $probe_l
  end
end

* delay of a level held for 2 ns
alterparam wh = 2000
alterparam wl = 2000
reset
tran 1p 6n 0 5p
meas tran delay_rise trig v(ah) val=$half rise=1 targ v(xh) val=$half rise=1
meas tran delay_fall trig v(al) val=$half fall=1 targ v(xl) val=$half fall=1
let delay_rise_ps = delay_rise * 1e12
let delay_fall_ps = delay_fall * 1e12
let skew = 200 * abs($hi_h - $hi_l) / ($hi_h + $hi_l)

if $held = 1
  echo "filter1.threshold_ps = $hi_h"
  echo "filter1.threshold_ps = $hi_l"
  echo "filter1.threshold_high_ps = $hi_h"
  echo "filter1.threshold_low_ps = $hi_l"
  echo "filter1.skew_pct = $&skew"
else
  echo "filter1: the bracket of 32 to 1056 ps does not hold"
end
echo "filter1.delay_rise_ps = $&delay_rise_ps"
echo "filter1.delay_fall_ps = $&delay_fall_ps"
.endc
.end
