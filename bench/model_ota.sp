model_ota  Gain, loop gain and noise of one OTA in phi2
* ----------------------------------------------------------------------------
* model_ota.sp  OTA gain, loop gain and noise in phi2
* ----------------------------------------------------------------------------
* tools/model_bench.py writes model_ota.inc beside this deck. It holds the
* corner's header and cells and sets ota, vx, gcr and the phi2 load.
*
* The OTA runs in its phi2 configuration with both clocks low, so every CMFB
* switch is open. As in bench/ota1_loop.sp, each refresh capacitor is
* replaced by its switched equivalent, a conductance gcr = fclk*Cr from the
* output to vcmo and from ib to cmc, which gives the floating control node
* cmc its DC level, and gshunt gives the open plates and switch internals
* theirs.

.param ota  = 1
.param vx   = 0.2
.param gcr  = 102n
.param cint = 10p
.param cs   = 2p
.param cp   = 50f
.param cl   = 50f
.param vdm  = 0
.param dv   = 0
.param di   = 0

.include model_ota.inc

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vsup  vdd  0    {vdd}
vgnd  vss  0    0
vcmo  vcmo 0    {vref}
ibs   vdd  ibias {ibias}
vpd   pd   0    0
vph1  phi1 0    0
vph2  phi2 0    0

* ----------------------------------------------------------------------------
* OTA in halves
* ----------------------------------------------------------------------------
* OTA2 drives the comparator in the core, so its input loads OTA2 here.
.if (ota == 1)
xbias ibias pd   ib   ibn  vdd  vss  bias
xcore gp   gn   vop  von  ib   cmc  vdd  vss  ota1_core
xcmfb vop  von  ib   vcmo cmc  phi1 phi1 phi2 vss  vdd  vss  ota1_cmfb
.else
xbias ibias pd   ibn  ib   vdd  vss  bias
xcore gp   gn   vop  von  ib   cmc  vdd  vss  ota2_core
xcmfb vop  von  ib   vcmo cmc  phi1 phi1 phi2 vss  vdd  vss  ota2_cmfb
xcmp  vop  von  0    0    bit  bitb bstream vdd vss comparator
.endif

bcrp  vop  vcmo i = {gcr}*(v(vop) - v(cmc) - v(vcmo) + v(ib))
bcrq  ib   cmc  i = {gcr}*(v(vop) - v(cmc) - v(vcmo) + v(ib))
bcrn  von  vcmo i = {gcr}*(v(von) - v(cmc) - v(vcmo) + v(ib))
bcrm  ib   cmc  i = {gcr}*(v(von) - v(cmc) - v(vcmo) + v(ib))
.option gshunt=1e-12

* ----------------------------------------------------------------------------
* Phi2 load, each side
* ----------------------------------------------------------------------------
cip   von  fp   {cint}
cin   vop  fn   {cint}
csp   fp   0    {cs}
csn   fn   0    {cs}
cpp   fp   0    {cp}
cpn   fn   0    {cp}
clp   vop  0    {cl}
cln   von  0    {cl}

* The pair's gate current would charge the capacitive virtual grounds and
* read as 1/f^2 noise, which the switched integrator resets each period, so
* both grounds are held during the noise run only.
chgp  fp   0    1e-18
chgn  fn   0    1e-18

* ----------------------------------------------------------------------------
* DC servo through chokes
* ----------------------------------------------------------------------------
* The virtual grounds return through chokes to a linear servo that holds the
* differential output near vdm, so the gain can be read at +-0.3 V. Every
* figure is a ratio at the OTA's own pins, which the servo does not change.
* The chokes are 1 GH because 1 MH resonates with the load near 50 Hz and
* disturbs the noise read below 150 Hz.
vsvp  sp   0    {vx + 0.5*vdm}
vsvn  sn   0    {vx - 0.5*vdm}
esvp  svp  sp   von  vop  0.5
esvn  svn  sn   vop  von  0.5
lbp   fp   svp  1e9
lbn   fn   svn  1e9

* ----------------------------------------------------------------------------
* Loop probes, voltage and current injection
* ----------------------------------------------------------------------------
vtp   gp   fp   dc 0 ac {dv}
vtn   gn   fn   dc 0 ac {-dv}
itp   0    gp   dc 0 ac {di}
itn   0    gn   dc 0 ac {-di}

.control
set num_threads=1
set wr_singlescale

* input-referred noise, differential, grounds held
alter chgp = 1
alter chgn = 1
noise v(vop,von) vtp dec 20 10 10meg
setplot noise1
wrdata noise.txt inoise_spectrum
destroy all
alter chgp = 1e-18
alter chgn = 1e-18

* gain at both output levels
alterparam dv = 1
alterparam vdm = 0.3
reset
op
let vod_pos = v(vop) - v(von)
echo "vod_pos = $&vod_pos"
ac lin 1 0.1 0.1
let gain_pos_db = db((v(vop) - v(von))/(v(gp) - v(gn)))
echo "gain_pos_db = $&gain_pos_db"
destroy all
alterparam vdm = -0.3
reset
op
let vod_neg = v(vop) - v(von)
echo "vod_neg = $&vod_neg"
ac lin 1 0.1 0.1
let gain_neg_db = db((v(vop) - v(von))/(v(gp) - v(gn)))
echo "gain_neg_db = $&gain_neg_db"
destroy all

* input offset at vod = 0, the differential input that the servo holds
alterparam vdm = 0
reset
op
let offset_v = v(gp) - v(gn)
echo "offset_v = $&offset_v"

* voltage then current injection for Tian's loop gain
ac dec 20 10k 100meg
let vid = v(gp) - v(gn)
let vod = v(vop) - v(von)
wrdata voltage.txt real(vid) imag(vid) real(vod) imag(vod) real(v(gp)) imag(v(gp)) real(i(vtp)) imag(i(vtp))
destroy all
alterparam dv = 0
alterparam di = 1
reset
ac dec 20 10k 100meg
wrdata current.txt real(v(gp)) imag(v(gp)) real(i(vtp)) imag(i(vtp))
.endc
.end
