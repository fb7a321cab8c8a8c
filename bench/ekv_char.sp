* ----------------------------------------------------------------------------
* ekv_char.sp  Specific current and slope factor of sg13_lv devices
* ----------------------------------------------------------------------------
* Drain sources sit at |VDS| = 0.6 V so every device is saturated above
* threshold; tools/ekv.py reads the currents and fits n and I_0.

vg  g   0 0
vd  d   0 0.6
vdd vdd 0 1.2
egp gp  0 vdd g 1

.subckt ekvpair g d gp dp vdd l=1u
xn d  g  0   0   sg13_lv_nmos w=5u l={l}
xp dp gp vdd vdd sg13_lv_pmos w=5u l={l}
.ends

* length series
vn1 d d1 0
vn2 d d2 0
vn3 d d3 0
vn4 d d4 0
vn5 d d5 0
vn6 d d6 0
vp1 dp1 dp 0
vp2 dp2 dp 0
vp3 dp3 dp 0
vp4 dp4 dp 0
vp5 dp5 dp 0
vp6 dp6 dp 0
vdp dp  0 0.6
x1 g d1 gp dp1 vdd ekvpair l=0.13u
x2 g d2 gp dp2 vdd ekvpair l=0.3u
x3 g d3 gp dp3 vdd ekvpair l=0.5u
x4 g d4 gp dp4 vdd ekvpair l=1u
x5 g d5 gp dp5 vdd ekvpair l=2u
x6 g d6 gp dp6 vdd ekvpair l=4u

.control
set num_threads=1
dc vg 0 1.2 2m
wrdata ekv_char.dat i(vn1) i(vn2) i(vn3) i(vn4) i(vn5) i(vn6) i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6)
.endc
.end
