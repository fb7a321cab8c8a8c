ota2_loop  OTA2 differential and common-mode loops in the phi2 configuration
* ----------------------------------------------------------------------------
* ota2_loop.sp  OTA2 loop gain, phase margin and GBW in phi2
* ----------------------------------------------------------------------------
.include spice/ota2.spice

.param vx   = 0.25
.param cr   = 50f
.param gmid = 22.84
.param idp  = 5u
.param cc   = 0.851p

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

* predicted GBW in MHz, gm1/(2 pi Cc) from the pair's IC
vpred pred 0    {1e-6*gmid*idp/(6.2832*cc)}

* ----------------------------------------------------------------------------
* OTA in halves
* ----------------------------------------------------------------------------
* Both clocks are held low, so every CMFB switch is open and only the sense
* capacitors load the outputs, as in phi2. The refresh capacitors are
* replaced by their continuous-time equivalent (a conductance fclk*Cr from
* each output to vcmo and from ib to cmc), which sets cmc at DC and is
* negligible beside the sense capacitors above 100 kHz.
xcore gp   gn   vop  von  ib   cmg  vdd  0    ota2_core
xcmfb vop  von  ib   vcmo cmc  phi1 phi1 phi2 0 vdd 0 ota2_cmfb
bcrp  vop  vcmo i = {fclk*cr}*(v(vop) - v(cmc) - v(vcmo) + v(ib))
bcrq  ib   cmc  i = {fclk*cr}*(v(vop) - v(cmc) - v(vcmo) + v(ib))
bcrn  von  vcmo i = {fclk*cr}*(v(von) - v(cmc) - v(vcmo) + v(ib))
bcrm  ib   cmc  i = {fclk*cr}*(v(von) - v(cmc) - v(vcmo) + v(ib))

* The plates of the refresh capacitors and the switch internals float
* between open switches; 1 TOhm from every node to ground (gshunt) gives them
* a DC value and lets the operating point converge at every corner.
.option gshunt=1e-12

* ----------------------------------------------------------------------------
* Phi2 load, each side
* ----------------------------------------------------------------------------
xcip  von  fp   cap_cmim w=20.4u l=20.4u                     ; Cint2, 625 fF
xcin  vop  fn   cap_cmim w=20.4u l=20.4u
xcsp  fp   0    cap_cmim w=15.8u l=15.8u                     ; Cs2, 375 fF
xcsn  fn   0    cap_cmim w=15.8u l=15.8u
cpp   fp   0    50f
cpn   fn   0    50f
clp   vop  0    120f                                         ; wiring and comparator
cln   von  0    120f

* The virtual grounds float in phi2. A 1 MH choke from each holds it at DC
* against gate leakage, through a weak differential feedback (1e-3) that
* keeps the DC operating point well posed. The choke resonates near 50 Hz,
* far below the loop.
ebp   bp   vx   von  vop  1e-3
ebn   bn   vx   vop  von  1e-3
lbp   fp   bp   1e6
lbn   fn   bn   1e6

* ----------------------------------------------------------------------------
* Loop probes
* ----------------------------------------------------------------------------
* Tian probes: a series source and a shunt current at each break, driven
* differentially at the inputs and alone at the control gate.
.param dv = 0  di = 0  cv = 0  ci = 0
vtp   gp   fp   dc 0 ac {dv}
vtn   gn   fn   dc 0 ac {-dv}
itp   0    gp   dc 0 ac {di}
itn   0    gn   dc 0 ac {-di}
vtc   cmg  cmc  dc 0 ac {cv}
itc   0    cmg  dc 0 ac {ci}

.control
set num_threads=1
save v(gp) v(gn) v(vop) v(von) v(vcmo) v(cmg) v(cmc) v(ib) v(pred) i(vtp) i(vtc)

* operating point
op
let vocm = (v(vop) + v(von))/2
let opok = 0
if abs(v(vop) - v(von)) < 1e-3
  if abs(vocm - v(vcmo)) < 100e-3
    let opok = 1
  end
end
echo "op_ok = $&opok"
let vocm_err_mv = 1000*(vocm - v(vcmo))
echo "vocm_err_mv = $&vocm_err_mv"
let gbw_pred = v(pred)
echo "gbw_pred_mhz = $&gbw_pred"

* differential loop, voltage then current injection
alterparam dv = 1
reset
ac dec 40 1k 1g
let vx1 = v(gp)
let iv1 = i(vtp)
let adm = db((v(vop) - v(von))/(v(gp) - v(gn)))
meas ac adm_1m find adm at=1e6
let gbw = 10^(adm_1m/20)
echo "gbw_mhz = $&gbw"
alterparam dv = 0
alterparam di = 1
reset
ac dec 40 1k 1g
let tdm = -1/(1 - 1/(2*(ac1.iv1*v(gp) - ac1.vx1*i(vtp)) + ac1.vx1 + i(vtp)))
let tdb = db(tdm)
let tph = 180/pi*cph(tdm)
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf
* cph unwraps from the lowest frequency, which may start a turn away, so
* the margin is taken modulo 360 degrees into [-180, 180).
let pm = 180 + ph_ugf
let pm = pm - 360*floor((pm + 180)/360)
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"

* common-mode loop, broken at the control gate
alterparam di = 0
alterparam cv = 1
reset
ac dec 40 1k 1g
let vx3 = v(cmg)
let iv3 = i(vtc)
alterparam cv = 0
alterparam ci = 1
reset
ac dec 40 1k 1g
let tcm = -1/(1 - 1/(2*(ac3.iv3*v(cmg) - ac3.vx3*i(vtc)) + ac3.vx3 + i(vtc)))
let tcdb = db(tcm)
let tcph = 180/pi*cph(tcm)
meas ac cm_ugf when tcdb=0 fall=1
meas ac cm_ph_ugf find tcph at=cm_ugf
let cm_pm = 180 + cm_ph_ugf
let cm_pm = cm_pm - 360*floor((cm_pm + 180)/360)
let cm_ugf_mhz = cm_ugf/1e6
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm"
.endc
.end
