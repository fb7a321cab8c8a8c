model_comparator  Comparator offset, clock-to-bit delay and transfer time
* ----------------------------------------------------------------------------
* model_comparator.sp  Comparator and clock figures for the model
* ----------------------------------------------------------------------------
* tools/model_bench.py writes model_comparator.inc beside this deck, with
* the corner's header and cells.
*
* The comparator is clocked by clkgen from CLK, as in the core, so the delay
* is read from the CLK edge that the model's decision follows. Decision k is
* taken on the CLK rise at tclk + k*tper. The deck also reads back the
* corner's clock, reference and temperature, and the transfer time of the
* integrators, from phi2 and phi2e both high to the first of them falling.

.param vcm   = {vref}
.param voff  = 0
.param swing = 0
.param over  = 10m
.param tper  = {1/fclk}
.param tclk  = 10n

.include model_comparator.inc

* ----------------------------------------------------------------------------
* Supply, clock and corner read-back
* ----------------------------------------------------------------------------
vsup  vdd   0    {vdd}
vgnd  vss   0    0
vclk  clks  0    pulse(0 {vdd} {tclk - 0.5n} 1n 1n {tper/2 - 1n} {tper})
rclk  clks  clk  50
vpd   pd    0    0
virst irst  0    0
vtsel tsel  0    0
vfreq freq  0    {fclk}
vvref vrefs 0    {vref}
btemp tempc 0    v = temper

* ----------------------------------------------------------------------------
* Clock generator and its loads
* ----------------------------------------------------------------------------
xclk  clk pd irst tsel phi1 phi1e phi2 phi2b phi2e phic rst seln selt vdd vss clkgen
cphi1  phi1   0  400f
cphi1e phi1e  0  200f
cphi2  phi2   0  400f
cphi2e phi2e  0  200f
cphi2b phi2b  0  100f
crst   rst    0  150f
cseln  seln   0  100f
cselt  selt   0  100f

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* The differential input is voff, plus over times a square wave when swing
* is 1. The square wave changes in the middle of CLK low, so decisions 1, 2
* and 3 see +over, -over and +over about voff and the bit toggles on each.
vsq   sq    0    pulse(-1 1 {tclk + 0.75*tper} 1n 1n {tper - 1n} {2*tper})
bsp   srcp  0    v = {vcm} + 0.5*({voff} + {swing*over}*v(sq))
bsn   srcn  0    v = {vcm} - 0.5*({voff} + {swing*over}*v(sq))
rsp   srcp  inp  1k
rsn   srcn  inn  1k

* ----------------------------------------------------------------------------
* Comparator and loads
* ----------------------------------------------------------------------------
xdut  inp inn phic rst bit bitb bitstream vdd vss comparator
cbit  bit       0  50f
cbitb bitb      0  50f
cbs   bitstream 0  100f

.control
set num_threads=1
save v(clk) v(bit) v(phi2) v(phi2e) v(vdd) v(freq) v(vrefs) v(tempc)

* ----------------------------------------------------------------------------
* Corner values
* ----------------------------------------------------------------------------
* Vectors used across runs are made in the const plot, so that they survive
* destroy all.
let lo     = -50m
let hi     = 50m
let step   = 0
let mid    = 0
let half   = 0
let tread  = 0
let tstop  = 0
let tlast  = 0
let offset = 0
op
let fclk_hz = v(freq)
let vref_v  = v(vrefs)
let temp_c  = v(tempc)
echo "fclk_hz = $&fclk_hz"
echo "vref_v = $&vref_v"
echo "temp_c = $&temp_c"
setplot const
let half  = op1.v(vdd)/2
let tread = 10n + 1.75/op1.v(freq)
let tstop = tread + 10n
let tlast = 10n + 2.75/op1.v(freq)
destroy all

* ----------------------------------------------------------------------------
* Offset by bisection
* ----------------------------------------------------------------------------
* Each run takes decisions 0 and 1 at the trial input and reads decision 1,
* so the core starts from a settled reset phase and not from the operating
* point.
while step < 16
  let mid = (lo + hi)/2
  alterparam voff = $&mid
  reset
  tran 1n $&tstop
  let bit_read = vecmax(v(bit)*(time gt tread - 20n)*(time lt tread))
  if bit_read > half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end
let offset = (lo + hi)/2
let offset_mv = 1000*offset
let span_mv = 1000*(hi - lo)
echo "offset_mv = $&offset_mv"
echo "span_mv = $&span_mv"

* ----------------------------------------------------------------------------
* Delay and transfer time
* ----------------------------------------------------------------------------
* 10 mV about the offset is less than most steps of integ2's output, so the
* delay read here is longer than the usual one in the loop. The larger of
* the rising and the falling bit is taken.
alterparam voff = $&offset
alterparam swing = 1
reset
tran 0.2n $&tlast
meas tran clk1 when v(clk)=$&half rise=2 > /dev/null
meas tran bit1 when v(bit)=$&half rise=1 from=$&clk1 > /dev/null
meas tran clk2 when v(clk)=$&half rise=3 > /dev/null
meas tran bit2 when v(bit)=$&half fall=1 from=$&clk2 > /dev/null
let delay_ns = 1e9*max(bit1 - clk1, bit2 - clk2)
echo "delay_ns = $&delay_ns"

meas tran clkf when v(clk)=$&half fall=2 > /dev/null
meas tran on2  when v(phi2)=$&half rise=1 from=$&clkf > /dev/null
meas tran on2e when v(phi2e)=$&half rise=1 from=$&clkf > /dev/null
meas tran of2  when v(phi2)=$&half fall=1 from=$&clkf > /dev/null
meas tran of2e when v(phi2e)=$&half fall=1 from=$&clkf > /dev/null
let transfer_ns = 1e9*(min(of2, of2e) - max(on2, on2e))
echo "transfer_ns = $&transfer_ns"
.endc
.end
