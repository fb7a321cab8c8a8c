* ----------------------------------------------------------------------------
* testmode.sp  Production test count on transistors
* ----------------------------------------------------------------------------
* Tester order from PD high: PD falls, RST_N is pulsed for four clocks, and
* TEST_EN rises after the pulse, so the mode-change hold runs too.

.param t_pd  = 2u
.param t_rst = 3u
.param t_rel = 5u
.param t_ten = 6u
.param vdiff = 0
.param t_ramp = 1u
.param t_stop = 170u
.model dsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dsm_test"]
.include $ROOT/bench/dsm_top.inc
.include $ROOT/bench/count_readout.inc
.end
