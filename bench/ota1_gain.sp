ota1_gain  OTA1 DC gain at +-0.3 V out
* ----------------------------------------------------------------------------
* ota1_gain.sp  OTA1 gain at +-0.3 V out, extracted or schematic
* ----------------------------------------------------------------------------
* The gain and op_ok figures of bench/ota1_dc.sp with the same servo, load
* and CMFB stand-in. Device probes and the noise runs are left out, because
* an extracted OTA has its devices renumbered.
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
* Output servo, as in bench/ota1_dc.sp
* ----------------------------------------------------------------------------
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
* Clocks low, every CMFB switch open, refresh capacitors replaced by their
* continuous-time conductance fclk*Cr as in bench/ota1_dc.sp.
xota  vip  vin  vop  von  ib   vcmo phi1 phi1 phi2 0 vdd 0 ota1
bcrp  vop  vcmo i = {fclk*cr}*(v(vop) - v(xota.cmc) - v(vcmo) + v(ib))
bcrq  ib   xota.cmc i = {fclk*cr}*(v(vop) - v(xota.cmc) - v(vcmo) + v(ib))
bcrn  von  vcmo i = {fclk*cr}*(v(von) - v(xota.cmc) - v(vcmo) + v(ib))
bcrm  ib   xota.cmc i = {fclk*cr}*(v(von) - v(xota.cmc) - v(vcmo) + v(ib))
clp   vop  0    0.3p
cln   von  0    0.3p

.option gshunt=1e-12

.control
set num_threads=1
set opok = 1
set gainlow = 1e6

* servo target trimmed until vod lands within 1 mV of each level
foreach level -0.3 0.3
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
  ac lin 1 1 1
  let gain = db(mag((v(vop) - v(von))/v(d)))
  if gain < $gainlow
    set gainlow = "$&gain"
  end
end

* The gain is withheld when a level did not land, so the run fails.
echo "op_ok = $opok"
if $opok eq 1
  echo "gain_db = $gainlow"
end
.endc
.end
