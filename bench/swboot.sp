* ----------------------------------------------------------------------------
* swboot.sp  Bootstrapped switch on-resistance, oxide and node excursions
* ----------------------------------------------------------------------------
* Six switches hold their inputs at fixed levels across and beyond the
* signal range; each output is held 1 mV above its input, so the current
* through the output source gives the on-resistance mid-phase. Inputs at
* both rails give the largest oxide voltages and node excursions.

.param tper = {1/fclk}
.csparam tmid = {20n + 1.25/fclk}
.csparam vsup = {vdd}
vdd  vdd  0 {vdd}
vclk clk  0 pulse(0 {vdd} 20n 1n 1n {tper/2-1n} {tper})
xoff off  clk vdd 0 swinv

.subckt swtest off on vdd level=0
vin  in  0   {level}
vout out 0   {level + 1m}
xsw  in  out off on vdd 0 swboot
.ends

x0 off clk vdd swtest level=0
x1 off clk vdd swtest level=0.29
x2 off clk vdd swtest level=0.45
x3 off clk vdd swtest level=0.6
x4 off clk vdd swtest level=0.79
x5 off clk vdd swtest level={vdd}

.tran 0.1n {3*tper+20n}
.control
set num_threads=1
run

* ----------------------------------------------------------------------------
* On-resistance
* ----------------------------------------------------------------------------
meas tran i0 find i(v.x0.vout) at=$&tmid > /dev/null
meas tran i1 find i(v.x1.vout) at=$&tmid > /dev/null
meas tran i2 find i(v.x2.vout) at=$&tmid > /dev/null
meas tran i3 find i(v.x3.vout) at=$&tmid > /dev/null
meas tran i4 find i(v.x4.vout) at=$&tmid > /dev/null
let ron_0v = 1m/abs(i0)
let ron_0v29 = 1m/abs(i1)
let ron_0v45 = 1m/abs(i2)
let ron_0v6 = 1m/abs(i3)
let ron_0v79 = 1m/abs(i4)
let ron_max_sig = max(ron_0v29, max(ron_0v45, max(ron_0v6, ron_0v79)))
meas tran gate_top max v(x5.xsw.gate) > /dev/null

* ----------------------------------------------------------------------------
* Oxide voltages and node excursions, every instance
* ----------------------------------------------------------------------------
* Oxide is the larger of gate-to-source and gate-to-drain of each device
* (gate-to-bulk too where the bulk is a boosted well), and the boost PMOS
* is also given alone. An excursion is how
* far a node goes below VSS or above its own ceiling: VDD for the bottom
* plate and the small gate nodes, v(in) + VDD for the boosted nodes.
let oxide_max = 0
let oxide_boost = 0
let excursion_max = 0
let level = vector(6)
compose level values 0 0.29 0.45 0.6 0.79 $&vsup
let inst = 0
foreach name x0 x1 x2 x3 x4 x5
  let vin  = level[inst]
  let g    = v({$name}.xsw.gate)
  let bt   = v({$name}.xsw.bt)
  let bb   = v({$name}.xsw.bb)
  let pg   = v({$name}.xsw.pg)
  let dm   = v({$name}.xsw.dm)
  let onv  = v(clk)
  let offv = v(off)
  let vo   = v({$name}.out)
  let ox = vector(17)
  let ox[0]  = vecmax(abs(g - bt))
  let ox[1]  = vecmax(abs(g - vsup))
  let ox[2]  = vecmax(abs(offv - bb))
  let ox[3]  = vecmax(abs(pg - g))
  let ox[4]  = vecmax(abs(pg - bt))
  let ox[5]  = vecmax(abs(g - bb))
  let ox[6]  = vecmax(abs(g - vin))
  let ox[7]  = vecmax(abs(onv - pg))
  let ox[8]  = vecmax(abs(onv - vsup))
  let ox[9]  = vecmax(abs(onv - bb))
  let ox[10] = vecmax(abs(vsup - g))
  let ox[11] = vecmax(abs(vsup - dm))
  let ox[12] = vecmax(abs(offv - dm))
  let ox[13] = vecmax(abs(offv))
  let ox[14] = vecmax(abs(g - vo))
  let ox[15] = vecmax(abs(offv - vsup))
  let ox[16] = max(ox[3], ox[4])
  let oxide_max = max(oxide_max, vecmax(ox))
  let oxide_boost = max(oxide_boost, ox[16])
  let ex = vector(5)
  let ex[0] = max(vecmax(bb) - vsup, -vecmin(bb))
  let ex[1] = max(vecmax(pg) - vsup, -vecmin(pg))
  let ex[2] = max(vecmax(dm) - vsup, -vecmin(dm))
  let ex[3] = max(vecmax(g) - vin - vsup, -vecmin(g))
  let ex[4] = max(vecmax(bt) - vin - vsup, -vecmin(bt))
  let excursion_max = max(excursion_max, vecmax(ex))
  let inst = inst + 1
end

echo "ron_0v = $&ron_0v"
echo "ron_0v29 = $&ron_0v29"
echo "ron_0v45 = $&ron_0v45"
echo "ron_0v6 = $&ron_0v6"
echo "ron_0v79 = $&ron_0v79"
echo "ron_max_sig = $&ron_max_sig"
echo "gate_top = $&gate_top"
echo "oxide_max_v = $&oxide_max"
echo "oxide_boost_pmos_v = $&oxide_boost"
echo "excursion_max_v = $&excursion_max"
.endc
.end
