op_ota2  OTA2 operating point for the EKV table
* ----------------------------------------------------------------------------
* op_ota2.sp  OTA2 device operating point at vod = 0
* ----------------------------------------------------------------------------
* As bench/ota2_loop.sp, with the inputs returned from the outputs at unity
* gain so that vod settles at the offset. tools/op_points.py writes the
* device reads in place of the marker below.
.include $ROOT/spice/ota2.spice
.include $ROOT/spice/swboot.spice
.include $ROOT/spice/swinv.spice
.include $ROOT/spice/vrefboost.spice
.include $ROOT/spice/bias.spice

.param vx = 0.25
.param cr = 50f

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd   vdd  0    {vdd}
vcmo  vcmo 0    {vref}
* OTA2's reference current comes from the bias cell, fed with the bench
* current as in the core; its OTA1 output feeds a copy of OTA1's reference
* diode (xmref of ota1_core).
ibs   vdd  ibias {ibias}
vpd   pd   0    0
xd1   ib1  ib1  vdd  vdd  sg13_lv_pmos w=24u l=1u ng=5
xbias ibias pd  ib1  ib   vdd  0  bias
vph1  phi1 0    0
vph2  phi2 0    0
vvx   vx   0    {vx}

* ----------------------------------------------------------------------------
* OTA and servo
* ----------------------------------------------------------------------------
* Both clocks are held low, so every CMFB switch is open, and the refresh
* capacitors are replaced by a conductance fclk*Cr, as in ota2_loop.
xota  vip  vin  vop  von  ib   vcmo phi1 phi1 phi2 0 vdd 0 ota2
bcrp  vop  vcmo i = {fclk*cr}*(v(vop) - v(xota.cmc) - v(vcmo) + v(ib))
bcrq  ib   xota.cmc i = {fclk*cr}*(v(vop) - v(xota.cmc) - v(vcmo) + v(ib))
bcrn  von  vcmo i = {fclk*cr}*(v(von) - v(xota.cmc) - v(vcmo) + v(ib))
bcrm  ib   xota.cmc i = {fclk*cr}*(v(von) - v(xota.cmc) - v(vcmo) + v(ib))
esvp  vip  vx   von  vop  0.5
esvn  vin  vx   vop  von  0.5

* floating plates between open switches
.option gshunt=1e-12

.control
set num_threads=1
op
let vod = v(vop) - v(von)
let vocm = (v(vop) + v(von))/2
let opok = 0
if abs(vod) < 1e-3
  if abs(vocm - v(vcmo)) < 20e-3
    let opok = 1
  end
end
echo "op_ok = $&opok"
* reads: ota2_core=xota.xcore ota2_cmfb=xota.xcmfb
.endc
.end
