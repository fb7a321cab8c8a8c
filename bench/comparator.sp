comparator bench
* ----------------------------------------------------------------------------
* comparator.sp  Offset, decision time, reset and current of the comparator
* ----------------------------------------------------------------------------
* offset_mv is the input v(inp) - v(inn) at which the decision flips, so bit
* is 1 above it. t_dec_ns is taken 1 mV either side of that offset, while
* resolves uses +1 mV and -1 mV about zero at 0.45, 0.6 and 0.75 V.

.param vcm    = 0.6
.param tper   = {1/fclk}
.param tdel   = {0.5*tper}
.param pw     = {0.5*tper - 6n}
.param rhold  = 0
.param vd0    = 0
.param vd1    = 0
.param vd2    = 0
.param vd3    = 0
.param vd4    = 0
.param vd5    = 0

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------
vsup     vdd   0  {vdd}
vgnd     vss   0  0
vfreq    freq  0  {fclk}
vphic    phic  0  pulse(0 {vdd} {tdel} 1n 1n {pw} {tper})
vrst     rst   0  pwl(0 {rhold} {tdel+0.75*tper} {rhold} {tdel+0.75*tper+1n} 0)

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Decision k is taken at tdel + k*tper; its input is set in the middle of the
* low phase before it.
.param t1 = {tdel+0.75*tper}
.param t2 = {tdel+1.75*tper}
.param t3 = {tdel+2.75*tper}
.param t4 = {tdel+3.75*tper}
.param t5 = {tdel+4.75*tper}
vsrc_p   src_p 0  pwl(0 {vcm+vd0/2} {t1} {vcm+vd0/2} {t1+1n} {vcm+vd1/2}
+                     {t2} {vcm+vd1/2} {t2+1n} {vcm+vd2/2} {t3} {vcm+vd2/2}
+                     {t3+1n} {vcm+vd3/2} {t4} {vcm+vd3/2} {t4+1n} {vcm+vd4/2}
+                     {t5} {vcm+vd4/2} {t5+1n} {vcm+vd5/2})
vsrc_n   src_n 0  pwl(0 {vcm-vd0/2} {t1} {vcm-vd0/2} {t1+1n} {vcm-vd1/2}
+                     {t2} {vcm-vd1/2} {t2+1n} {vcm-vd2/2} {t3} {vcm-vd2/2}
+                     {t3+1n} {vcm-vd3/2} {t4} {vcm-vd3/2} {t4+1n} {vcm-vd4/2}
+                     {t5} {vcm-vd4/2} {t5+1n} {vcm-vd5/2})
rsrc_p   src_p inp 1k
rsrc_n   src_n inn 1k

* ----------------------------------------------------------------------------
* Comparator and loads
* ----------------------------------------------------------------------------
xdut     inp inn phic rst bit bitb bitstream vdd vss comparator
cbit     bit       0  50f
cbitb    bitb      0  50f
cstream  bitstream 0  100f

.control
set num_threads=1
save v(bit) v(bitb) v(vdd) v(freq) i(vsup)

* ----------------------------------------------------------------------------
* Corner values
* ----------------------------------------------------------------------------
* Every vector used across runs is made here, in the const plot, so that it
* survives destroy all and the plots of later runs. Figures are computed from
* vectors rather than meas, which would print each of its results.
let vsupply  = 0
let half     = 0
let period   = 0
let tfirst   = 0
let tedge    = 0
let lo       = -50m
let hi       = 50m
let step     = 0
let mid      = 0
let offset   = 0
let over_p   = 0
let over_n   = 0
let excursion = 0
let bit_read = 0
let t_cross  = 0
let t_dec_ns = 0
let rst_ok   = 0
let i_avg_ua = 0
let resolves = 1
op
setplot const
let vsupply  = op1.v(vdd)
let half     = vsupply/2
let period   = 1/op1.v(freq)
let tfirst   = 0.5*period
let tread    = tfirst + 0.4*period
let tread2   = tread + period
let tread3   = tread + 2*period
let tstop2   = tfirst + 1.5*period
let tstop3   = tfirst + 2.5*period
let tstop    = tfirst + 5.75*period
let trst_end = tfirst + 0.7*period
let tavg0    = tfirst + 1.75*period
let tavg1    = tfirst + 5.75*period
destroy all

* ----------------------------------------------------------------------------
* Offset by bisection
* ----------------------------------------------------------------------------
* Each run takes two decisions at the trial input and reads the second, so the
* core starts from a settled reset phase rather than from the operating point.
while step < 16
  let mid = (lo + hi)/2
  alterparam vd0 = $&mid
  alterparam vd1 = $&mid
  reset
  tran 1n $&tstop2
  let bit_read = vecmax(v(bit)*(time gt tread2 - 20n)*(time lt tread2))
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
echo offset_mv = $&offset_mv

* ----------------------------------------------------------------------------
* Decision time, reset and current
* ----------------------------------------------------------------------------
* Decision 0 runs with rst high and 10 mV in favour of bit = 1. Decisions 1 to
* 5 alternate 1 mV above and below the offset so every one toggles bit.
let over_p = offset + 1m
let over_n = offset - 1m
alterparam rhold = $&vsupply
alterparam vd0 = 10m
alterparam vd1 = $&over_p
alterparam vd2 = $&over_n
alterparam vd3 = $&over_p
alterparam vd4 = $&over_n
alterparam vd5 = $&over_p
reset
tran 0.5n $&tstop
let npoints = length(time)
let index   = vector(npoints)

* reset hold
let bit_max  = vecmax(v(bit)*(time lt trst_end))
let bitb_min = vecmin(v(bitb) + 10*(time lt tfirst) + 10*(time gt trst_end))
if bit_max < half & bitb_min > half
  let rst_ok = 1
end
echo rst_ok = $&rst_ok

* decision time, bit rising at decision 1 and falling at decision 2
let tedge = tfirst + period
let after = (v(bit) gt half) & (time gt tedge)
let k1 = vecmin(index + npoints*(1 - after))
let k0 = k1 - 1
let t_cross = time[k0] + (half - v(bit)[k0])*(time[k1] - time[k0])/(v(bit)[k1] - v(bit)[k0])
let t_dec_ns = 1e9*(t_cross - tedge - 0.5n)
let tedge = tfirst + 2*period
let after = (v(bit) lt half) & (time gt tedge)
let k1 = vecmin(index + npoints*(1 - after))
let k0 = k1 - 1
let t_cross = time[k0] + (half - v(bit)[k0])*(time[k1] - time[k0])/(v(bit)[k1] - v(bit)[k0])
if 1e9*(t_cross - tedge - 0.5n) > t_dec_ns
  let t_dec_ns = 1e9*(t_cross - tedge - 0.5n)
end
echo t_dec_ns = $&t_dec_ns

* supply current over decisions 2 to 5
let charge = integ(i(vsup))
let inside = (time ge tavg0) & (time le tavg1)
let k0 = vecmin(index + npoints*(1 - inside))
let k1 = vecmax(index*inside)
let i_avg_ua = -1e6*(charge[k1] - charge[k0])/(time[k1] - time[k0])
echo i_avg_ua = $&i_avg_ua
destroy all

* ----------------------------------------------------------------------------
* Resolution at 1 mV across the common-mode range
* ----------------------------------------------------------------------------
* The first decision only settles the core, the second and third are read.
* Each run also gives the largest excursion of the core and latch nodes
* beyond the rails.
save v(bit) v(bitb) v(vdd) v(xdut.tail) v(xdut.drain_p) v(xdut.drain_n) v(xdut.sa_p) v(xdut.sa_n)
+ v(xdut.set_n) v(xdut.reset_n) v(xdut.q) v(xdut.q_n)
alterparam rhold = 0
alterparam vd0 = -1m
alterparam vd1 = 1m
alterparam vd2 = -1m
foreach common 0.45 0.6 0.75
  alterparam vcm = $common
  reset
  tran 1n $&tstop3
  foreach node tail drain_p drain_n sa_p sa_n set_n reset_n q q_n
    let beyond = max(vecmax(v(xdut.$node)) - vsupply, -vecmin(v(xdut.$node)))
    if beyond gt excursion
      let excursion = beyond
    end
  end
  let bit_p = vecmax(v(bit)*(time gt tread2 - 20n)*(time lt tread2))
  let bit_n = vecmax(v(bit)*(time gt tread3 - 20n)*(time lt tread3))
  if bit_p < half | bit_n > half
    let resolves = 0
  end
  destroy all
end
echo resolves = $&resolves
echo excursion_max_v = $&excursion
.endc

.end
