* ----------------------------------------------------------------------------
* swboot.sp  Bootstrapped switch on-resistance and gate stress
* ----------------------------------------------------------------------------
* Six switches hold their inputs at fixed levels across and beyond the
* signal range; each output is held 1 mV above its input, so the current
* through the output source gives the on-resistance mid-phase. Inputs at
* both rails show the gate-to-channel stress.

.param tper = {1/fclk}
.csparam tmid = {20n + 1.25/fclk}
.csparam vsup = {vdd}
vdd  vdd  0 {vdd}
vclk clk  0 pulse(0 {vdd} 20n 1n 1n {tper/2-1n} {tper})
xoff off  clk vdd 0 swinv

.subckt swtest off vdd level=0
vin  in  0   {level}
vout out 0   {level + 1m}
xsw  in  out off vdd 0 swboot
.ends

x0 off vdd swtest level=0
x1 off vdd swtest level=0.29
x2 off vdd swtest level=0.45
x3 off vdd swtest level=0.6
x4 off vdd swtest level=0.79
x5 off vdd swtest level={vdd}

.tran 0.5n {2*tper+20n}
.control
set num_threads=1
save v(clk) v(x0.xsw.gate) v(x5.xsw.gate) v(x0.xsw.bt) v(x5.xsw.bt) v(x5.xsw.bb) i(v.x0.vout) i(v.x1.vout) i(v.x2.vout) i(v.x3.vout) i(v.x4.vout) i(v.x5.vout)
run
meas tran i0 find i(v.x0.vout) at=$&tmid
meas tran i1 find i(v.x1.vout) at=$&tmid
meas tran i2 find i(v.x2.vout) at=$&tmid
meas tran i3 find i(v.x3.vout) at=$&tmid
meas tran i4 find i(v.x4.vout) at=$&tmid
let ron_0v = 1m/abs(i0)
let ron_0v29 = 1m/abs(i1)
let ron_0v45 = 1m/abs(i2)
let ron_0v6 = 1m/abs(i3)
let ron_0v79 = 1m/abs(i4)
let ron_max_sig = max(ron_0v29, max(ron_0v45, max(ron_0v6, ron_0v79)))
let vgc0 = v(x0.xsw.gate) - 0
let vgc5 = v(x5.xsw.gate) - v(x5.xsw.bb)
meas tran gate_top max v(x5.xsw.gate)
meas tran stress_low max vgc0
meas tran bt_top max v(x5.xsw.bt)
let stress_high = gate_top - vsup
let stress_max = max(stress_low, stress_high)
print ron_0v ron_0v29 ron_0v45 ron_0v6 ron_0v79 ron_max_sig
print gate_top stress_max bt_top
.endc
.end
