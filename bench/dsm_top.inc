* ----------------------------------------------------------------------------
* dsm_top.inc  Modulator, logic and bench sources for count runs
* ----------------------------------------------------------------------------
* The deck that includes this sets t_pd (PD falls), t_rst (RST_N low),
* t_rel (RST_N high), t_ten (TEST_EN rises, 0 for never), vdiff (normal
* input, differential), t_ramp (supply ramp), duty (clock high time over
* the period) and t_stop, and gives the model dsm_logic (the compiled
* dsm_test) by its absolute path.

.include ../spice/ota1.spice
.include ../spice/ota2.spice
.include ../spice/integ1.spice
.include ../spice/integ2.spice
.include ../spice/dsm_core.spice

.param tper = {1/fclk}

* supplies and bench references
* The supply ramps up from zero with PD high and the transient starts with
* uic: the switched-capacitor core has no DC operating point, and a
* power-up is what the count benches start from.
vdd   vdd   0     pwl(0 0 {t_ramp} {vdd})
* bench reference through 50 Ohm
vrs   vrefs 0     {vref}
rrs   vrefs vref  50
ibs   vdd   ibias {ibias}
rbs   vdd   ibias 1meg

* clock, 1 ns edges, through 50 Ohm
vck   cks   0     pulse(0 {vdd} {tper*(1-duty)} 1n 1n {tper*duty-1n} {tper})
rck   cks   clk   50

* control pins
vpd   pd    0     pwl(0 {vdd} {t_pd} {vdd} {t_pd+1n} 0)
vrst  rst_n 0     pwl(0 {vdd} {t_rst} {vdd} {t_rst+1n} 0 {t_rel} 0 {t_rel+1n} {vdd})
vten  test_en 0   pwl(0 0 {max(t_ten, 1n)} 0 {max(t_ten, 1n) + 1n} {t_ten > 0 ? vdd : 0})

* normal input around VDD/2 through 1 kOhm per side
vip   vips  0     {vdd/2 + vdiff/2}
vin   vins  0     {vdd/2 - vdiff/2}
rip   vips  vinp  1k
rin   vins  vinn  1k

* analog core
xdut  vinp vinn vref ibias clk pd int_rst test_sel bitstream vdd 0 dsm_core
cbit  bitstream 0 100f

* logic through d_cosim, 1 ns bridges
.model to_logic   adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model to_analog  dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
ain   [clk rst_n pd test_en bitstream] [lclk lrst lpd lten lbit] to_logic
alog  [lclk lrst lpd lten lbit] [lint lsel lc8 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0 lpass] dsm_logic
aout  [lint lsel lc8 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0 lpass]
+     [int_rst test_sel c8 c7 c6 c5 c4 c3 c2 c1 c0 pass] to_analog
cint  int_rst  0 20f
csel  test_sel 0 20f
