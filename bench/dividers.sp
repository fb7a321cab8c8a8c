* ----------------------------------------------------------------------------
* dividers.sp  Test divider and top-plate reset levels
* ----------------------------------------------------------------------------

vdd  vdd  0    {vdd}
vr   vrs  0    {vref}
rr   vrs  vref 50
ven  en   0    pwl(0 0 2u 0 2.001u {vdd})
vpd  pd   0    0
xtd  vref en vtn 0 testdiv
xcm  vref pd vcmi vdd 0 vcmi

.tran 10n 6u
.control
set num_threads=1
run
meas tran vtn_v  find v(vtn) at=5u
meas tran vcmi_v find v(vcmi) at=5u
meas tran iref_off avg i(vr) from=1u to=1.9u
meas tran iref_on  avg i(vr) from=4u to=5u
meas tran vref_v find v(vref) at=5u
let vtest_mv = (vref_v - vtn_v)*1e3
let vcmi_ratio = vcmi_v/vref_v
let itest_ua = (iref_off - iref_on)*1e6
let ivcmi_ua = -iref_off*1e6
print vtest_mv vcmi_v vcmi_ratio itest_ua ivcmi_ua
.endc
.end
