* ----------------------------------------------------------------------------
* bias.sp  Bias mirror currents, headroom and power-down
* ----------------------------------------------------------------------------
* The bench current comes through 1 MOhm of source resistance; each output
* feeds a copy of its OTA's own reference diode (xmref of ota1_core and of
* ota2_core, same W, L and fingers).

vdd   vdd  0 {vdd}
vpd   pd   0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
ibs   vdd  ibias {ibias}
rbs   vdd  ibias 1meg
vm1   vdd  d1 0
vm2   vdd  d2 0
xd1   ib1  ib1  d1 d1 sg13_lv_pmos w=24u l=1u ng=5
xd2   ib2  ib2  d2 d2 sg13_lv_pmos w=6u  l=1u ng=5
xbias ibias pd ib1 ib2 vdd 0 bias

.tran 10n 10u
.control
set num_threads=1
run
meas tran i_ib1 avg i(vm1) from=8u to=10u
meas tran i_ib2 avg i(vm2) from=8u to=10u
meas tran i_vdd avg i(vdd) from=8u to=10u
meas tran i_pd avg i(vdd) from=0.5u to=0.9u
meas tran vcn_v find v(xbias.vcn) at=10u
meas tran n0_v find v(xbias.n0) at=10u
meas tran ib1_v find v(ib1) at=10u
let ib1_ua = i_ib1*1e6
let ib2_ua = i_ib2*1e6
let idd_ua = (-i_vdd - i_ib1 - i_ib2)*1e6
print ib1_ua ib2_ua idd_ua vcn_v n0_v ib1_v
.endc
.end
