* ----------------------------------------------------------------------------
* dsm_top.inc  Modulator, logic and bench sources for count runs
* ----------------------------------------------------------------------------
* The deck that includes this sets t_pd (PD falls), t_rst (RST_N low),
* t_rel (RST_N high), t_ten (TEST_EN rises, 0 for never), vdiff (normal
* input, differential), t_ramp (supply ramp), duty (clock high time over
* the period) and t_stop, and gives the model dsm_logic (the compiled
* dsm_test) by its absolute path.

.include core_supplies.inc

* control pins
vrst  rst_n 0     pwl(0 {vdd} {t_rst} {vdd} {t_rst+1n} 0 {t_rel} 0 {t_rel+1n} {vdd})
vten  test_en 0   pwl(0 0 {max(t_ten, 1n)} 0 {max(t_ten, 1n) + 1n} {t_ten > 0 ? vdd : 0})

.include core_input.inc

* logic through d_cosim, 1 ns bridges
.model to_logic   adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model to_analog  dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
ain   [clk rst_n pd test_en bitstream] [lclk lrst lpd lten lbit] to_logic
alog  [lclk lrst lpd lten lbit] [lint lsel lc8 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0 lpass] dsm_logic
aout  [lint lsel lc8 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0 lpass]
+     [int_rst test_sel c8 c7 c6 c5 c4 c3 c2 c1 c0 pass] to_analog
cint  int_rst  0 20f
csel  test_sel 0 20f
