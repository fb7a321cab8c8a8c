model_testdiv  Test-input tap of the reference divider at the corner
* ----------------------------------------------------------------------------
* model_testdiv.sp  Test-input divider ratio for the model
* ----------------------------------------------------------------------------
* tools/model_bench.py writes model_testdiv.inc beside this deck, with the
* corner's header and cells.

.include model_testdiv.inc

vsup  vdd  0    {vdd}
vref  vref 0    {vref}
ven   en   0    {vdd}
xtd   vref en   vtn  0    testdiv

* print, not echo, so that numdgt gives the figure all its digits
.control
set num_threads=1
set numdgt=12
op
let test_ratio = v(vtn)/v(vref)
print test_ratio
.endc
.end
