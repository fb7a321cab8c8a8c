* ----------------------------------------------------------------------------
* power.sp  Supply and reference power while converting
* ----------------------------------------------------------------------------
* P = VDD*(I_VDD + IBIAS) + VREF*I_VREF, averaged over 64 cycles of zero
* input, from two clocks after the integrators are released; the run ends
* two clocks after the window. The bench current source hangs from vdd, so
* -i(vdd) already holds IBIAS.
*
* The bench drives the core's INT_RST and TEST_SEL itself, as the settling
* bench does: it releases the integrators 40 cycles after the start, 18.4 us
* after PD falls, where the start-up bench finds both integrators ready
* within 14 us at every corner. The logic's 64-clock hold after PD (31 us)
* would add no current to the analog core: the logic is not simulated as
* transistors, in this deck or through d_cosim.

.param t_pd   = 1.2u
.param t_ramp = 1u
.param duty   = 0.5
.param vdiff  = 0
.param ncyc   = 40
.param nwin   = 64
.param t_rel  = {(ncyc + 0.25)/fclk}
.param t_from = {t_rel + 2/fclk}
.param t_to   = {t_from + nwin/fclk}
.param t_stop = {t_to + 2/fclk}
.include $ROOT/bench/core_supplies.inc

* integrators released by the bench, normal input selected
vrst  int_rst  0  pwl(0 {vdd} {t_rel} {vdd} {t_rel+1n} 0)
vsel  test_sel 0  0

.include $ROOT/bench/core_input.inc

.csparam vsup   = {vdd}
.csparam vrefv  = {vref}
.csparam t_from = {t_from}
.csparam t_to   = {t_to}
.tran 5n {t_stop} uic
.control
set num_threads=1
save v(bitstream) i(vdd) i(vrs)
run
meas tran i_vdd avg i(vdd) from=$&t_from to=$&t_to
meas tran i_ref avg i(vrs) from=$&t_from to=$&t_to
let power_uw = (-vsup*i_vdd - vrefv*i_ref)*1e6
let i_vdd_ua = -i_vdd*1e6
let i_vref_ua = -i_ref*1e6
print power_uw i_vdd_ua i_vref_ua
.endc
.end
