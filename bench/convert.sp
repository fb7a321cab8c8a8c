* ----------------------------------------------------------------------------
* convert.sp  Normal-input conversion of +0.25 FS on transistors
* ----------------------------------------------------------------------------
* +125 mV differential DC through 1 kOhm per side, TEST_EN low, counted
* over the same 256-cycle window as the test mode. The count is latched
* 324 clocks after the RST_N release, and the run ends two clocks later.

.param t_pd   = 1.2u
.param t_rst  = 1.4u
.param t_rel  = 2.4u
.param t_ten  = 0
.param vdiff  = 0.125
.param t_ramp = 1u
.param duty   = 0.5
.param need_window = 1
.param t_stop = {t_rel + 326/fclk}
.model dsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dsm_test"]
.include $ROOT/bench/dsm_top.inc
.include $ROOT/bench/count_readout.inc
.end
