* ----------------------------------------------------------------------------
* startup.sp  Start-up of both integrators from either rail
* ----------------------------------------------------------------------------
* Two cores share the sources: the first starts with all four OTA outputs
* at VDD, the second at VSS. The time runs from PD falling until every
* output common mode is within 10 mV of VCMO and every virtual ground is
* within 10 mV of its settled level, sampled at the end of phi2.

.param t_pd   = 1.2u
.param t_rst  = 1.5u
.param t_rel  = 2u
.param t_ten  = 0
.param vdiff  = 0
.param t_stop = 50u
.model dsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dsm_test"]
.include $ROOT/bench/dsm_top.inc

* second core, started low
xlow  vinp vinn vref ibias clk pd int_rst test_sel bitlow vdd 0 dsm_core
cblow bitlow 0 100f

.ic v(xdut.y1p)={vdd} v(xdut.y1n)={vdd} v(xdut.y2p)={vdd} v(xdut.y2n)={vdd}
.ic v(xlow.y1p)=0 v(xlow.y1n)=0 v(xlow.y2p)=0 v(xlow.y2n)=0

.tran 5n {t_stop} uic
.control
set num_threads=1
save v(clk) v(vref) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xi1.sip) v(xdut.xi1.sin)
+ v(xdut.xi2.sip) v(xdut.xi2.sin) v(xlow.y1p) v(xlow.y1n) v(xlow.y2p) v(xlow.y2n) v(xlow.xi1.sip)
+ v(xlow.xi1.sin) v(xlow.xi2.sip) v(xlow.xi2.sin)
run
let cm1h = (v(xdut.y1p) + v(xdut.y1n))/2
let cm2h = (v(xdut.y2p) + v(xdut.y2n))/2
let vx1h = (v(xdut.xi1.sip) + v(xdut.xi1.sin))/2
let vx2h = (v(xdut.xi2.sip) + v(xdut.xi2.sin))/2
let cm1l = (v(xlow.y1p) + v(xlow.y1n))/2
let cm2l = (v(xlow.y2p) + v(xlow.y2n))/2
let vx1l = (v(xlow.xi1.sip) + v(xlow.xi1.sin))/2
let vx2l = (v(xlow.xi2.sip) + v(xlow.xi2.sin))/2
wrdata startup.txt v(clk) v(vref) cm1h cm2h vx1h vx2h cm1l cm2l vx1l vx2l
.endc
.end
