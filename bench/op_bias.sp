op_bias  Bias mirror operating point for the EKV table
* ----------------------------------------------------------------------------
* op_bias.sp  Bias mirror device operating point
* ----------------------------------------------------------------------------
* As bench/bias.sp at DC: the bench current through 1 MOhm, PD low and the
* outputs into copies of the OTAs' own reference diodes (xmref of ota1_core
* and ota2_core).
* tools/op_points.py writes the device reads in place of the marker below.
.include $ROOT/spice/bias.spice

vdd   vdd  0 {vdd}
vpd   pd   0 0
ibs   vdd  ibias {ibias}
rbs   vdd  ibias 1meg
vm1   vdd  d1 0
vm2   vdd  d2 0
xd1   ib1  ib1  d1 d1 sg13_lv_pmos w=24u l=1u ng=5
xd2   ib2  ib2  d2 d2 sg13_lv_pmos w=6u  l=1u ng=5
xbias ibias pd ib1 ib2 vdd 0 bias

.control
set num_threads=1
op
let ib1_ua = 1e6*i(vm1)
let ib2_ua = 1e6*i(vm2)
let opok = 0
if abs(ib1_ua - 10) < 1
  if abs(ib2_ua - 2.5) < 0.25
    let opok = 1
  end
end
echo "op_ok = $&opok"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
* reads: bias=xbias
.endc
.end
