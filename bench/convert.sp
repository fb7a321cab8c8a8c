* ----------------------------------------------------------------------------
* convert.sp  Normal-input conversion of +0.25 FS on transistors
* ----------------------------------------------------------------------------
* +125 mV differential DC through 1 kOhm per side, TEST_EN low, counted
* over the same 256-cycle window as the test mode.

.param t_pd   = 2u
.param t_rst  = 3u
.param t_rel  = 5u
.param t_ten  = 0
.param vdiff  = 0.125
.param t_ramp = 1u
.param t_stop = 170u
.model dsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dsm_test"]
.include $ROOT/bench/dsm_top.inc
.include $ROOT/bench/count_readout.inc
.end
