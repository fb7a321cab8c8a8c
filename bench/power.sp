* ----------------------------------------------------------------------------
* power.sp  Supply and reference power while converting
* ----------------------------------------------------------------------------
* P = VDD*(I_VDD + IBIAS) + VREF*I_VREF, averaged over 64 cycles after the
* hold ends, which is 132 clocks after the RST_N release; the run ends two
* clocks later. The bench current source hangs from vdd, so -i(vdd) already
* holds IBIAS.

.param t_pd   = 1.2u
.param t_rst  = 1.4u
.param t_rel  = 2.4u
.param t_ten  = 0
.param vdiff  = 0
.param t_ramp = 1u
.param duty   = 0.5
.param t_stop = {t_rel + 134/fclk}
.model dsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dsm_test"]
.include $ROOT/bench/dsm_top.inc

.csparam vsup  = {vdd}
.csparam vrefv = {vref}
.csparam period = {tper}
.csparam t_end = {t_stop}
.tran 5n {t_stop} uic
.control
set num_threads=1
save v(int_rst) v(bitstream) v(clk) i(vdd) i(vrs)
run
let half = vsup/2
meas tran release when v(int_rst)=$&half fall=last
let t_from = release + 2*period
let t_to = t_from + 64*period
if t_to gt t_end
  echo "power window runs past the end of the transient"
  quit 1
end
meas tran i_vdd avg i(vdd) from=$&t_from to=$&t_to
meas tran i_ref avg i(vrs) from=$&t_from to=$&t_to
let power_uw = (-vsup*i_vdd - vrefv*i_ref)*1e6
let i_vdd_ua = -i_vdd*1e6
let i_vref_ua = -i_ref*1e6
print power_uw i_vdd_ua i_vref_ua
.endc
.end
