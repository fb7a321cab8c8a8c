* ----------------------------------------------------------------------------
* clkgen.sp  Clock generator phases, power-down and current
* ----------------------------------------------------------------------------

.param tper  = {1/fclk}
.param tclk  = 10n
.param tpdon = {tclk + 3.25*tper}
.param trsto = {tclk + 4.25*tper}
.param ttest = {tclk + 7.25*tper}
.param tpdup = {tclk + 8.25*tper}
.param tstop = {tclk + 9.5*tper}

* ----------------------------------------------------------------------------
* Sources and loads
* ----------------------------------------------------------------------------
vsup vdd  0    {vdd}
vclk clks 0    pulse(0 {vdd} {tclk - 0.5n} 1n 1n {tper/2 - 1n} {tper})
rclk clks clk  50

* logic inputs with bridge edges
vpd  pd   0    pwl(0 {vdd} {tpdon - 0.5n} {vdd} {tpdon + 0.5n} 0 {tpdup - 0.5n} 0 {tpdup + 0.5n} {vdd})
vrst irst 0    pwl(0 {vdd} {trsto - 0.5n} {vdd} {trsto + 0.5n} 0)
vsel tsel 0    pwl(0 0 {ttest - 0.5n} 0 {ttest + 0.5n} {vdd})

xdut clk pd irst tsel phi1 phi1e phi2 phi2b phi2e phic rst seln selt vdd 0 clkgen

cphi1  phi1   0  400f
cphi1e phi1e  0  200f
cphi2  phi2   0  400f
cphi2e phi2e  0  200f
cphi2b phi2b  0  100f
cphic  phic   0  50f
crst   rst    0  150f
cseln  seln   0  100f
cselt  selt   0  100f

.tran 0.2n {tstop}

.control
set num_threads=1
save v(vdd) v(clk) v(phi1) v(phi1e) v(phi2) v(phi2b) v(phi2e) v(phic) v(rst) v(seln) v(selt) i(vsup)
run

* Measurement lines go to /dev/null so that only the figures below are printed.
let vsupply = v(vdd)[0]
let half    = 0.5*vsupply
let lo      = 0.1*vsupply
let hi      = 0.9*vsupply

* ----------------------------------------------------------------------------
* Phase timing
* ----------------------------------------------------------------------------
* settled cycle, clk rising at t5 and t6
meas tran t0  when v(clk)=$&half rise=1 > /dev/null
meas tran t5  when v(clk)=$&half rise=6 > /dev/null
meas tran t5f when v(clk)=$&half fall=6 > /dev/null
meas tran t6  when v(clk)=$&half rise=7 > /dev/null
meas tran t7  when v(clk)=$&half rise=8 > /dev/null
let tper = t6 - t5

* phase 1 family
meas tran r_phi1  when v(phi1)=$&half  rise=1 from=$&t5  > /dev/null
meas tran r_phi1e when v(phi1e)=$&half rise=1 from=$&t5  > /dev/null
meas tran r_phic  when v(phic)=$&half  rise=1 from=$&t5  > /dev/null
meas tran f_phi1  when v(phi1)=$&half  fall=1 from=$&t5f > /dev/null
meas tran f_phi1e when v(phi1e)=$&half fall=1 from=$&t5f > /dev/null
meas tran f_phic  when v(phic)=$&half  fall=1 from=$&t5f > /dev/null

* phase 2 family, phi2b inverted
meas tran f_phi2  when v(phi2)=$&half  fall=1 from=$&t5  > /dev/null
meas tran f_phi2e when v(phi2e)=$&half fall=1 from=$&t5  > /dev/null
meas tran r_phi2b when v(phi2b)=$&half rise=1 from=$&t5  > /dev/null
meas tran r_phi2  when v(phi2)=$&half  rise=1 from=$&t5f > /dev/null
meas tran r_phi2e when v(phi2e)=$&half rise=1 from=$&t5f > /dev/null
meas tran f_phi2b when v(phi2b)=$&half fall=1 from=$&t5f > /dev/null
meas tran g_phi2  when v(phi2)=$&half  fall=1 from=$&t6  > /dev/null
meas tran g_phi2e when v(phi2e)=$&half fall=1 from=$&t6  > /dev/null

* last fall of one family to first rise of the other
let last1  = max(max(f_phi1, f_phi1e), f_phic)
let first2 = min(min(r_phi2, r_phi2e), f_phi2b)
let last2  = max(max(f_phi2, f_phi2e), r_phi2b)
let first1 = min(min(r_phi1, r_phi1e), r_phic)
let nonoverlap_ns = 1e9*min(first2 - last1, first1 - last2)
let early_lead_ns = 1e9*min(f_phi1 - f_phi1e, g_phi2 - g_phi2e)
let early_rise_ns = 1e9*max(r_phi1 - r_phi1e, r_phi2 - r_phi2e)
let phase_min_ns  = 1e9*min(f_phi1 - r_phi1, g_phi2 - r_phi2)
let phic_delay_ns = 1e9*(r_phic - r_phi1)
let phic_lead_ns  = 1e9*(f_phi1 - f_phic)

* output edges, 10 to 90 percent
meas tran e1r trig v(phi1)  val=$&lo rise=1 from=$&t5  targ v(phi1)  val=$&hi rise=1 from=$&t5  > /dev/null
meas tran e1f trig v(phi1)  val=$&hi fall=1 from=$&t5f targ v(phi1)  val=$&lo fall=1 from=$&t5f > /dev/null
meas tran e2r trig v(phi2)  val=$&lo rise=1 from=$&t5f targ v(phi2)  val=$&hi rise=1 from=$&t5f > /dev/null
meas tran e2f trig v(phi2)  val=$&hi fall=1 from=$&t6  targ v(phi2)  val=$&lo fall=1 from=$&t6  > /dev/null
meas tran e3r trig v(phi1e) val=$&lo rise=1 from=$&t5  targ v(phi1e) val=$&hi rise=1 from=$&t5  > /dev/null
meas tran e3f trig v(phi1e) val=$&hi fall=1 from=$&t5f targ v(phi1e) val=$&lo fall=1 from=$&t5f > /dev/null
meas tran e4r trig v(phi2e) val=$&lo rise=1 from=$&t5f targ v(phi2e) val=$&hi rise=1 from=$&t5f > /dev/null
meas tran e4f trig v(phi2e) val=$&hi fall=1 from=$&t6  targ v(phi2e) val=$&lo fall=1 from=$&t6  > /dev/null
meas tran e5r trig v(phic)  val=$&lo rise=1 from=$&t5  targ v(phic)  val=$&hi rise=1 from=$&t5  > /dev/null
meas tran e5f trig v(phic)  val=$&hi fall=1 from=$&t5f targ v(phic)  val=$&lo fall=1 from=$&t5f > /dev/null
meas tran e6r trig v(phi2b) val=$&lo rise=1 from=$&t6  targ v(phi2b) val=$&hi rise=1 from=$&t6  > /dev/null
meas tran e6f trig v(phi2b) val=$&hi fall=1 from=$&t5f targ v(phi2b) val=$&lo fall=1 from=$&t5f > /dev/null
let edges = vector(12)
compose edges values e1r e1f e2r e2f e3r e3f e4r e4f e5r e5f e6r e6f
let edge_max_ns = 1e9*vecmax(edges)

* ----------------------------------------------------------------------------
* Supply current
* ----------------------------------------------------------------------------
meas tran i_run  avg i(vsup) from=$&t5 to=$&t7 > /dev/null
let i_avg_ua = -1e6*i_run

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* before the release, and after pd is asserted again in phase 1
compose down_start values 1 8.5
compose down_end   values 3 9.5
let pd_ok = 1
let window = 0
while window < 2
  let ta = t0 + down_start[window]*tper
  let tb = t0 + down_end[window]*tper
  foreach node phi1 phi1e phi2 phi2e phic
    meas tran peak max v($node) from=$&ta to=$&tb > /dev/null
    if peak > lo
      let pd_ok = 0
    end
  end
  meas tran peak min v(phi2b) from=$&ta to=$&tb > /dev/null
  if peak < hi
    let pd_ok = 0
  end
  let window = window + 1
end
let ta = t0 + tper
let tb = t0 + 3*tper
meas tran i_down avg i(vsup) from=$&ta to=$&tb > /dev/null
let i_pd_ua = -1e6*i_down

* ----------------------------------------------------------------------------
* Static controls
* ----------------------------------------------------------------------------
* one row for each input state, times in clock periods
compose state_start values 1 3.5 4.5 7.5 8.5
compose state_end   values 3 4.2 7.0 8.2 9.5
compose want_rst    values 1 1   0   0   1
compose want_seln   values 0 1   1   0   0
compose want_selt   values 0 0   0   1   0
let logic_ok = 1
let row = 0
while row < 5
  let ta = t0 + state_start[row]*tper
  let tb = t0 + state_end[row]*tper
  foreach node rst seln selt
    meas tran level_min min v($node) from=$&ta to=$&tb > /dev/null
    meas tran level_max max v($node) from=$&ta to=$&tb > /dev/null
    let wanted = want_$node
    let want = wanted[row]
    if want = 1
      if level_min < hi
        let logic_ok = 0
      end
    else
      if level_max > lo
        let logic_ok = 0
      end
    end
  end
  let row = row + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "early_rise_ns = $&early_rise_ns"
echo "phase_min_ns = $&phase_min_ns"
echo "phic_delay_ns = $&phic_delay_ns"
echo "phic_lead_ns = $&phic_lead_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "pd_ok = $&pd_ok"
echo "logic_ok = $&logic_ok"
echo "i_avg_ua = $&i_avg_ua"
echo "i_pd_ua = $&i_pd_ua"
.endc

.end
