* ----------------------------------------------------------------------------
* startup.sp  Start-up of both integrators from one rail
* ----------------------------------------------------------------------------
* The supply is up within 1 ns with PD high, and every OTA output starts
* at start_level (tools/startup_bench.py runs this deck at VDD and at VSS).
* The time runs from PD falling until both output common modes are within
* 10 mV of VCMO and both virtual grounds within 10 mV of their settled
* level, sampled at the end of phi2. The run ends 8 us past the 24 us limit.

.param start_level = {vdd}
.param t_pd   = 1u
.param t_rst  = 1.2u
.param t_rel  = 1.5u
.param t_ten  = 0
.param vdiff  = 0
.param t_ramp = 1n
.param duty   = 0.5
.param t_stop = 33u
.model dsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dsm_test"]
.include $ROOT/bench/dsm_top.inc

.ic v(xdut.y1p)={start_level} v(xdut.y1n)={start_level} v(xdut.y2p)={start_level} v(xdut.y2n)={start_level}

.csparam t_fall = {t_pd}
.tran 5n {t_stop} uic
.control
set num_threads=1
save v(clk) v(vref) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xi1.sip) v(xdut.xi1.sin)
+ v(xdut.xi2.sip) v(xdut.xi2.sin)
run
let cm1 = (v(xdut.y1p) + v(xdut.y1n))/2
let cm2 = (v(xdut.y2p) + v(xdut.y2n))/2
let vx1 = (v(xdut.xi1.sip) + v(xdut.xi1.sin))/2
let vx2 = (v(xdut.xi2.sip) + v(xdut.xi2.sin))/2
meas tran cm1_at_pd find cm1 at=$&t_fall > /dev/null
meas tran cm2_at_pd find cm2 at=$&t_fall > /dev/null
echo "cm1_at_pd = $&cm1_at_pd"
echo "cm2_at_pd = $&cm2_at_pd"
wrdata startup.txt v(clk) v(vref) cm1 cm2 vx1 vx2
.endc
.end
