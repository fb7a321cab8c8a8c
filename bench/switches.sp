* ----------------------------------------------------------------------------
* switches.sp  On-resistance of every switch kind over its node range
* ----------------------------------------------------------------------------
* Each switch holds its node at a fixed level with the far side 1 mV above,
* and the current mid-phase gives the on-resistance. The run is repeated
* with the switching device's threshold moved by -3 sigma, 0 and +3 sigma
* (Pelgrom, the kit's mismatch constants); each figure is the worst of the
* three over the node range. The slow corner is the one that binds.

.param tper = {1/fclk}
.csparam tmid = {20n + 1.25/fclk}
vdd   vdd  0 {vdd}
vclk  clk  0 pulse(0 {vdd} 20n 1n 1n {tper/2-1n} {tper})
vclkb clkb 0 pulse({vdd} 0 20n 1n 1n {tper/2-1n} {tper})
vrf   vref 0 {vref}
xvb   clk vref gvr vdd 0 vrefboost
xoff  off  clk vdd 0 swinv
cgvr  gvr  0 20f

.subckt boot off on vdd level=0 k=1
vin  in  0 {level}
vout out 0 {level + 1m}
xsw  in  out off on vdd 0 swboot k={k}
.ends

.subckt nsw gate level=0 w=1u l=0.13u
vin  in  0 {level}
vout out 0 {level + 1m}
xm   out gate in 0 sg13_lv_nmos w={w} l={l}
.ends

.subckt psw gate vdd w=1u
vout out 0 {vdd - 1m}
xm   out gate vdd vdd sg13_lv_pmos w={w} l=0.13u
.ends

* input sampling, 0.29 to 0.79 V, 5-unit and fixed-unit switches
xi1  off clk vdd boot level=0.29 k=2
xi2  off clk vdd boot level=0.54 k=2
xi3  off clk vdd boot level=0.79 k=2
xi4  off clk vdd boot level=0.79 k=1

* DAC to VREF, both integrators
xd1  off clk vdd boot level={vref} k=2
xd2  off clk vdd boot level={vref} k=1

* integ2 sampling and CMFB at the outputs, 0.45 to 0.75 V
xs1  off clk vdd boot level=0.45 k=1
xs2  off clk vdd boot level=0.75 k=1
xc1  off clk vdd boot level=0.45 k=1
xc2  off clk vdd boot level=0.75 k=1

* DAC to VSS, fixed unit to VDD, fixed units to VREF
xz1  clk  nsw level=0 w=2u
xv1  clkb vdd psw w=2u
xf1  gvr  nsw level={vref} w=1u

* top plates and virtual grounds, 0.1 to 0.35 V
xt1  clk  nsw level=0.1  w=4u l=0.3u
xt2  clk  nsw level=0.35 w=4u l=0.3u
xt3  clk  nsw level=0.1  w=8u l=0.3u
xt4  clk  nsw level=0.35 w=8u l=0.3u

.tran 0.5n {2*tper+20n}
.control
set num_threads=1
let sig_boot2 = 16.2m
let sig_boot1 = 22.9m
let sig_cmfb  = 45.9m
let sig_dac   = 22.9m
let sig_vdd   = 12.9m
let sig_fix   = 32.4m
let sig_top4  = 10.7m
let sig_top8  = 7.6m
let input_ohm = 0
let dac_vref_ohm = 0
let sample2_ohm = 0
let cmfb_ohm = 0
let dac_vss_ohm = 0
let vdd_ohm = 0
let fixed_vref_ohm = 0
let top_ohm = 0
let vg_ohm = 0
foreach shift -3 0 3
  alter @n.xi1.xsw.xsw.nsg13_lv_nmos[delvto] = $shift*sig_boot2
  alter @n.xi2.xsw.xsw.nsg13_lv_nmos[delvto] = $shift*sig_boot2
  alter @n.xi3.xsw.xsw.nsg13_lv_nmos[delvto] = $shift*sig_boot2
  alter @n.xi4.xsw.xsw.nsg13_lv_nmos[delvto] = $shift*sig_boot1
  alter @n.xd1.xsw.xsw.nsg13_lv_nmos[delvto] = $shift*sig_boot2
  alter @n.xd2.xsw.xsw.nsg13_lv_nmos[delvto] = $shift*sig_boot1
  alter @n.xs1.xsw.xsw.nsg13_lv_nmos[delvto] = $shift*sig_boot1
  alter @n.xs2.xsw.xsw.nsg13_lv_nmos[delvto] = $shift*sig_boot1
  alter @n.xc1.xsw.xsw.nsg13_lv_nmos[delvto] = $shift*sig_cmfb
  alter @n.xc2.xsw.xsw.nsg13_lv_nmos[delvto] = $shift*sig_cmfb
  alter @n.xz1.xm.nsg13_lv_nmos[delvto] = $shift*sig_dac
  alter @n.xv1.xm.nsg13_lv_pmos[delvto] = $shift*sig_vdd
  alter @n.xf1.xm.nsg13_lv_nmos[delvto] = $shift*sig_fix
  alter @n.xt1.xm.nsg13_lv_nmos[delvto] = $shift*sig_top4
  alter @n.xt2.xm.nsg13_lv_nmos[delvto] = $shift*sig_top4
  alter @n.xt3.xm.nsg13_lv_nmos[delvto] = $shift*sig_top8
  alter @n.xt4.xm.nsg13_lv_nmos[delvto] = $shift*sig_top8
  tran 0.5n 1000n
  meas tran cur_xi1 find i(v.xi1.vout) at=$&tmid > /dev/null
  meas tran cur_xi2 find i(v.xi2.vout) at=$&tmid > /dev/null
  meas tran cur_xi3 find i(v.xi3.vout) at=$&tmid > /dev/null
  meas tran cur_xi4 find i(v.xi4.vout) at=$&tmid > /dev/null
  meas tran cur_xd1 find i(v.xd1.vout) at=$&tmid > /dev/null
  meas tran cur_xd2 find i(v.xd2.vout) at=$&tmid > /dev/null
  meas tran cur_xs1 find i(v.xs1.vout) at=$&tmid > /dev/null
  meas tran cur_xs2 find i(v.xs2.vout) at=$&tmid > /dev/null
  meas tran cur_xc1 find i(v.xc1.vout) at=$&tmid > /dev/null
  meas tran cur_xc2 find i(v.xc2.vout) at=$&tmid > /dev/null
  meas tran cur_xz1 find i(v.xz1.vout) at=$&tmid > /dev/null
  meas tran cur_xv1 find i(v.xv1.vout) at=$&tmid > /dev/null
  meas tran cur_xf1 find i(v.xf1.vout) at=$&tmid > /dev/null
  meas tran cur_xt1 find i(v.xt1.vout) at=$&tmid > /dev/null
  meas tran cur_xt2 find i(v.xt2.vout) at=$&tmid > /dev/null
  meas tran cur_xt3 find i(v.xt3.vout) at=$&tmid > /dev/null
  meas tran cur_xt4 find i(v.xt4.vout) at=$&tmid > /dev/null
  let input_ohm = max(input_ohm, max(1m/abs(cur_xi1), max(1m/abs(cur_xi2), 1m/abs(cur_xi3))))
  let dac_vref_ohm = max(dac_vref_ohm, 1m/abs(cur_xd1))
  let sample2_ohm = max(sample2_ohm, max(1m/abs(cur_xs1), 1m/abs(cur_xs2)))
  let cmfb_ohm = max(cmfb_ohm, max(1m/abs(cur_xc1), 1m/abs(cur_xc2)))
  let dac_vss_ohm = max(dac_vss_ohm, 1m/abs(cur_xz1))
  let vdd_ohm = max(vdd_ohm, 1m/abs(cur_xv1))
  let fixed_vref_ohm = max(fixed_vref_ohm, 1m/abs(cur_xf1))
  let top_ohm = max(top_ohm, max(1m/abs(cur_xt1), 1m/abs(cur_xt2)))
  let vg_ohm = max(vg_ohm, max(1m/abs(cur_xt3), 1m/abs(cur_xt4)))
end
print input_ohm dac_vref_ohm sample2_ohm cmfb_ohm dac_vss_ohm vdd_ohm fixed_vref_ohm top_ohm vg_ohm
.endc
.end
