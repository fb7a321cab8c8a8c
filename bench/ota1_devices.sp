ota1_devices  OTA1 pair headroom and flicker noise by device
* ----------------------------------------------------------------------------
* ota1_devices.sp  Quantities of OTA1's named devices, on its schematic
* ----------------------------------------------------------------------------
* The extraction of the drawn OTA1 renumbers its devices, so this deck reads
* them on the schematic: signoff/dsm.toml runs it as a command bench whose
* cells leave ota1 out (tools/deck_bench.py). The pair's headroom is read
* at the three output levels of ota1_dc, with the pair's sources at the
* plan's Vx, and its lowest value printed; the noise is read at vod = 0,
* the phi2 balance point.
.include $ROOT/bench/ota1_fixture.inc

.control
set num_threads=1
set opok = 1
set margin = 1

* Each level is landed as in ota1_dc; the headroom is withheld when a level
* did not land, so the run fails.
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
  * pair headroom, VSD - VDSsat, the lower side
  let m1 = @n.xota.xcore.xm1.nsg13_lv_pmos[vds] - @n.xota.xcore.xm1.nsg13_lv_pmos[vdss]
  let m2 = @n.xota.xcore.xm2.nsg13_lv_pmos[vds] - @n.xota.xcore.xm2.nsg13_lv_pmos[vdss]
  if m1 < $margin
    set margin = "$&m1"
  end
  if m2 < $margin
    set margin = "$&m2"
  end
end
let vod_mv = 1000*(v(vop) - v(von))
echo "op_ok = $opok"
echo "vod_mv = $&vod_mv"
if $opok eq 1
  let margin_mv = 1000*$margin
  echo "vsd_margin_mv = $&margin_mv"
end

* flicker by device group, input-referred over 1 Hz to 4 kHz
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
.endc
.end
