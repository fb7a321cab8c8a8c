* ----------------------------------------------------------------------------
* powerdown.sp  Whole-core supply current with PD held high
* ----------------------------------------------------------------------------
* The supply ramps up with PD high and stays there. The bench current
* source and its 1 MOhm hang from vdd, so their currents are taken out of
* i(vdd) to leave the core's own current.

.param t_pd   = 10u
.param t_rst  = 0.5u
.param t_rel  = 0.6u
.param t_ten  = 0
.param vdiff  = 0
.param t_ramp = 1u
.param duty   = 0.5
.param t_stop = 3u
.model dsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dsm_test"]
.include $ROOT/bench/dsm_top.inc

.csparam vsup = {vdd}
.csparam ibench = {ibias}
.tran 5n {t_stop} uic
.control
set num_threads=1
save i(vdd) v(ibias) v(xdut.xi1.xota.cmc) v(xdut.xi2.xota.cmc)
run
meas tran i_sup avg i(vdd) from=2u to=3u > /dev/null
meas tran v_ib avg v(ibias) from=2u to=3u > /dev/null
meas tran cmc1 find v(xdut.xi1.xota.cmc) at=2.9u > /dev/null
meas tran cmc2 find v(xdut.xi2.xota.cmc) at=2.9u > /dev/null
let i_pd_ua = 1e6*(-i_sup - ibench - (vsup - v_ib)/1e6)
echo "i_pd_ua = $&i_pd_ua"
echo "cmc1_v = $&cmc1"
echo "cmc2_v = $&cmc2"
.endc
.end
