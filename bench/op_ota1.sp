op_ota1  OTA1 operating point for the EKV table
* ----------------------------------------------------------------------------
* op_ota1.sp  OTA1 device operating point at vod = 0
* ----------------------------------------------------------------------------
* The fixture of ota1_dc holds the output at vod = 0 through its servo, with
* the CMFB refresh capacitors replaced by their continuous-time equivalent.
* tools/op_points.py writes the device reads in place of the marker below.
.include $ROOT/bench/ota1_fixture.inc
.include $ROOT/spice/swboot.spice
.include $ROOT/spice/swinv.spice
.include $ROOT/spice/vrefboost.spice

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
* reads: ota1_core=xota.xcore ota1_cmfb=xota.xcmfb
.endc
.end
