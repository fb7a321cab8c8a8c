ota1_dc  OTA1 DC gain, offset, current and noise
* ----------------------------------------------------------------------------
* ota1_dc.sp  OTA1 gain at +-0.3 V out, offset, current and noise
* ----------------------------------------------------------------------------
* Every figure is read at OTA1's pins or the bench's sources, so the deck
* runs on the extracted OTA1 as on its schematic. The pair's headroom and
* the noise of each device are read by device name in bench/ota1_devices.sp.
.include $ROOT/bench/ota1_fixture.inc

.control
set num_threads=1
set opok = 1
set gainlow = 1e6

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
  let offset = 1000*(v(vip) - v(vin))
  set offset = "$&offset"
  let idd = 1e6*(-i(vdd)) - 10
  set idd = "$&idd"
  if $level ne 0
    ac lin 1 1 1
    let gain = db(mag((v(vop) - v(von))/(v(vip) - v(vin))))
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

* pair gate current
* Its shot noise is shorted by the sources here, but on the capacitive
* virtual ground of the phi2 load it rises as 1/f^2 below a few kHz.
op
let ig_pair_pa = 1e12*abs(i(bip))
echo "ig_pair_pa = $&ig_pair_pa"
.endc
.end
