ota1_dc  OTA1 DC gain, offset, pair headroom, current and noise
* ----------------------------------------------------------------------------
* ota1_dc.sp  OTA1 gain at +-0.3 V out, offset, headroom and noise
* ----------------------------------------------------------------------------
.include spice/ota1.spice

.param vx = {0.35 + (1.5 - 2*vdd)/6}
.param cr = 50f

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd   vdd  0    {vdd}
vcmo  vcmo 0    {vref}
iref  ib   0    10u
vph1  phi1 0    0
vph2  phi2 0    0
vvx   vx   0    {vx}

* ----------------------------------------------------------------------------
* Output servo
* ----------------------------------------------------------------------------
* At DC the differential input is vtgt - vod, a unity feedback that forces
* vod close to vtgt; the control block then trims vtgt until vod lands on
* the wanted level. A 1 MH choke into 1 F opens this path above 1 mHz, so
* the AC source vac sees the OTA open loop.
eod   od   0    vop  von  1
esrv  se   0    tgt  od   1
vtgt  tgt  0    0
lsrv  se   sd   1e6
csrv  sd   0    1
vac   d    sd   dc 0 ac 1
bip   vip  vx   v = 0.5*v(d)
bin   vin  vx   v = -0.5*v(d)

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------
* Both clocks are held low, so every CMFB switch is open. The refresh
* capacitors are replaced by their continuous-time equivalent (a conductance
* fclk*Cr from each output to vcmo and from ib to cmc), which sets cmc at DC.
xota  vip  vin  vop  von  ib   vcmo phi1 phi1 phi2 0 vdd 0 ota1
bcrp  vop  vcmo i = {fclk*cr}*(v(vop) - v(xota.cmc) - v(vcmo) + v(ib))
bcrq  ib   xota.cmc i = {fclk*cr}*(v(vop) - v(xota.cmc) - v(vcmo) + v(ib))
bcrn  von  vcmo i = {fclk*cr}*(v(von) - v(xota.cmc) - v(vcmo) + v(ib))
bcrm  ib   xota.cmc i = {fclk*cr}*(v(von) - v(xota.cmc) - v(vcmo) + v(ib))
clp   vop  0    0.3p
cln   von  0    0.3p

* The plates of the refresh capacitors and the switch internals float
* between open switches; 1 TOhm from every node to ground (gshunt) gives them
* a DC value and lets the operating point converge at every corner.
.option gshunt=1e-12

.control
set num_threads=1
set opok = 1
set gainlow = 1e6
set margin = 1

* Gain at each output level. The servo target is trimmed until vod lands
* within 1 mV of the level; a retry also recovers an operating point that
* fell back to a transient start.
foreach level -0.3 0.3 0
  set vset = $level
  set landed = 0
  repeat 4
    if $landed eq 0
      alter vtgt dc = $vset
      op
      let vod = v(vop) - v(von)
      let vocm = (v(vop) + v(von))/2
      if abs(vod - $level) < 1e-3
        if abs(vocm - v(vcmo)) < 20e-3
          set landed = 1
        end
      end
      let vnext = $vset + ($level - vod)
      set vset = "$&vnext"
    end
  end
  if $landed eq 0
    set opok = 0
  end
  let m1 = @n.xota.xcore.xm1.nsg13_lv_pmos[vds] - @n.xota.xcore.xm1.nsg13_lv_pmos[vdss]
  let m2 = @n.xota.xcore.xm2.nsg13_lv_pmos[vds] - @n.xota.xcore.xm2.nsg13_lv_pmos[vdss]
  if m1 < $margin
    set margin = "$&m1"
  end
  if m2 < $margin
    set margin = "$&m2"
  end
  let offset = 1000*v(d)
  set offset = "$&offset"
  let idd = 1e6*(-i(vdd)) - 10
  set idd = "$&idd"
  if $level ne 0
    ac lin 1 1 1
    let gain = db(mag((v(vop) - v(von))/v(d)))
    if gain < $gainlow
      set gainlow = "$&gain"
    end
  end
end

* the reference current is counted by the bias block, not here
* Gain and offset are withheld when a level did not land, so the run fails.
echo "op_ok = $opok"
if $opok eq 1
  echo "gain_db = $gainlow"
  echo "offset_mv = $offset"
end
let margin_mv = 1000*$margin
echo "vsd_margin_mv = $&margin_mv"
echo "idd_ua = $idd"

* input noise at vod = 0
noise v(vop,von) vac dec 50 1 4k
let flicker = inoise_total^2
set flicker = "$&flicker"
noise v(vop,von) vac lin 1 1meg 1meg
let white = 1e9*inoise_spectrum
let flicker = $flicker - (1e-9*white)^2*4e3
echo "flicker_v2 = $&flicker"
echo "white_nv_rthz = $&white"

* flicker by device group, input-referred
* The per-device vectors exist only when the noise run is given a summary
* count, and they sit in the spectrum plot, one before the current one.
noise v(vop,von) vac dec 50 1 4k 1
setplot previous
let gain2 = (onoise_spectrum/inoise_spectrum)^2
foreach device xm1 xm2 xmtail xm7 xm8 xmfix xmpc xmref
  let density = onoise_n.xota.xcore.{$device}.nsg13_lv_pmos_flicker^2/gain2
  let area = integ(density)
  let band_{$device} = area[length(area) - 1]
end
foreach device xm3 xm4 xm5 xm6 xmnb
  let density = onoise_n.xota.xcore.{$device}.nsg13_lv_nmos_flicker^2/gain2
  let area = integ(density)
  let band_{$device} = area[length(area) - 1]
end
let noise_pair_v2      = band_xm1 + band_xm2
let noise_load_v2      = band_xm3 + band_xm4
let noise_tail_v2      = band_xmtail
let noise_second_v2    = band_xm5 + band_xm6
let noise_source_v2    = band_xm7 + band_xm8
let noise_load_bias_v2 = band_xmnb + band_xmfix + band_xmpc
let noise_reference_v2 = band_xmref
echo "noise_pair_v2 = $&noise_pair_v2"
echo "noise_load_v2 = $&noise_load_v2"
echo "noise_tail_v2 = $&noise_tail_v2"
echo "noise_second_v2 = $&noise_second_v2"
echo "noise_source_v2 = $&noise_source_v2"
echo "noise_load_bias_v2 = $&noise_load_bias_v2"
echo "noise_reference_v2 = $&noise_reference_v2"

* pair gate current
* Its shot noise is shorted by the sources here, but on the capacitive
* virtual ground of the phi2 load it rises as 1/f^2 below a few kHz.
op
let ig_pair_pa = 1e12*abs(i(bip))
echo "ig_pair_pa = $&ig_pair_pa"
.endc
.end
