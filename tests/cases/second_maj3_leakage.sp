* hiward_maj3_1 leakage in each of its eight input states, typical corner
.include models.inc
.include netlist.spice
.temp 25

* one voter per state, inputs A B C, each port on a source of its own
x000 a_000 b_000 c_000 x_000 vdd_000 vss_000 hiward_maj3_1
va_000 a_000 0 0
vb_000 b_000 0 0
vc_000 c_000 0 0
vvdd_000 vdd_000 0 1.2
vvss_000 vss_000 0 0

x001 a_001 b_001 c_001 x_001 vdd_001 vss_001 hiward_maj3_1
va_001 a_001 0 0
vb_001 b_001 0 0
vc_001 c_001 0 1.2
vvdd_001 vdd_001 0 1.2
vvss_001 vss_001 0 0

x010 a_010 b_010 c_010 x_010 vdd_010 vss_010 hiward_maj3_1
va_010 a_010 0 0
vb_010 b_010 0 1.2
vc_010 c_010 0 0
vvdd_010 vdd_010 0 1.2
vvss_010 vss_010 0 0

x011 a_011 b_011 c_011 x_011 vdd_011 vss_011 hiward_maj3_1
va_011 a_011 0 0
vb_011 b_011 0 1.2
vc_011 c_011 0 1.2
vvdd_011 vdd_011 0 1.2
vvss_011 vss_011 0 0

x100 a_100 b_100 c_100 x_100 vdd_100 vss_100 hiward_maj3_1
va_100 a_100 0 1.2
vb_100 b_100 0 0
vc_100 c_100 0 0
vvdd_100 vdd_100 0 1.2
vvss_100 vss_100 0 0

x101 a_101 b_101 c_101 x_101 vdd_101 vss_101 hiward_maj3_1
va_101 a_101 0 1.2
vb_101 b_101 0 0
vc_101 c_101 0 1.2
vvdd_101 vdd_101 0 1.2
vvss_101 vss_101 0 0

x110 a_110 b_110 c_110 x_110 vdd_110 vss_110 hiward_maj3_1
va_110 a_110 0 1.2
vb_110 b_110 0 1.2
vc_110 c_110 0 0
vvdd_110 vdd_110 0 1.2
vvss_110 vss_110 0 0

x111 a_111 b_111 c_111 x_111 vdd_111 vss_111 hiward_maj3_1
va_111 a_111 0 1.2
vb_111 b_111 0 1.2
vc_111 c_111 0 1.2
vvdd_111 vdd_111 0 1.2
vvss_111 vss_111 0 0

.op

* ngspice has no .meas of an operating point, so a control block sums the
* power of every source of a state, the input sources' gate current included.
.control
run
let leak_000 = -(v(a_000)*i(va_000) + v(b_000)*i(vb_000) + v(c_000)*i(vc_000) + v(vdd_000)*i(vvdd_000) + v(vss_000)*i(vvss_000))
print leak_000
let leak_001 = -(v(a_001)*i(va_001) + v(b_001)*i(vb_001) + v(c_001)*i(vc_001) + v(vdd_001)*i(vvdd_001) + v(vss_001)*i(vvss_001))
print leak_001
let leak_010 = -(v(a_010)*i(va_010) + v(b_010)*i(vb_010) + v(c_010)*i(vc_010) + v(vdd_010)*i(vvdd_010) + v(vss_010)*i(vvss_010))
print leak_010
let leak_011 = -(v(a_011)*i(va_011) + v(b_011)*i(vb_011) + v(c_011)*i(vc_011) + v(vdd_011)*i(vvdd_011) + v(vss_011)*i(vvss_011))
print leak_011
let leak_100 = -(v(a_100)*i(va_100) + v(b_100)*i(vb_100) + v(c_100)*i(vc_100) + v(vdd_100)*i(vvdd_100) + v(vss_100)*i(vvss_100))
print leak_100
let leak_101 = -(v(a_101)*i(va_101) + v(b_101)*i(vb_101) + v(c_101)*i(vc_101) + v(vdd_101)*i(vvdd_101) + v(vss_101)*i(vvss_101))
print leak_101
let leak_110 = -(v(a_110)*i(va_110) + v(b_110)*i(vb_110) + v(c_110)*i(vc_110) + v(vdd_110)*i(vvdd_110) + v(vss_110)*i(vvss_110))
print leak_110
let leak_111 = -(v(a_111)*i(va_111) + v(b_111)*i(vb_111) + v(c_111)*i(vc_111) + v(vdd_111)*i(vvdd_111) + v(vss_111)*i(vvss_111))
print leak_111
.endc

.end
