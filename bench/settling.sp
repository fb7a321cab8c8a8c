* ----------------------------------------------------------------------------
* settling.sp  First-integrator settling for the largest step
* ----------------------------------------------------------------------------
* The integrators start under reset with their clocks running for ncyc
* cycles, 18.4 us after PD falls, where the start-up bench finds them ready
* within 14 us at every corner. After the release five cycles of zero input
* with the decision alternating 1, 0, 1, 0, 1 let OTA1 recover from reset
* and leave y1 at -0.1 V, and the sixth cycle, +FS with bit = 0, steps it
* by 2*a1*FS = +0.2 V, the largest step. tools/measure.py times that last
* phi2. integ2 is the load.
*
* signoff drops the copy of every block that a configuration lists as a cell,
* so the same deck runs on the schematics here and on the drawn integ1 in
* signoff/integ1.toml.

.include $ROOT/spice/ota1.spice
.include $ROOT/spice/ota2.spice
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/swboot.spice
.include $ROOT/spice/swboot_k2.spice
.include $ROOT/spice/swnand.spice
.include $ROOT/spice/swinv.spice
.include $ROOT/spice/nor2x1.spice
.include $ROOT/spice/vrefboost.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vcmi.spice
.include $ROOT/spice/testdiv.spice

.param tper   = {1/fclk}
.param ncyc   = 40
.param t_rel  = {(ncyc + 0.25)*tper}
.param t_u    = {(ncyc + 5.25)*tper}
.param t_b1   = {(ncyc + 1.75)*tper}
.param t_b2   = {(ncyc + 2.75)*tper}
.param t_b3   = {(ncyc + 3.75)*tper}
.param t_b4   = {(ncyc + 4.75)*tper}
.param t_b5   = {(ncyc + 5.75)*tper}
.param t_stop = {(ncyc + 6.6)*tper}
.param fs     = {5/6*vref}

* supplies, references and clock
* uic from a supply ramp: the switched-capacitor core has no operating point
vdd   vdd   0     pwl(0 0 1u {vdd})
* bench reference through 50 Ohm, with the core's on-chip decoupling
vrs   vrefs 0     {vref}
rrs   vrefs vref  50
xcvr  vref  0     cap_cmim w=81.6u l=81.6u
ibs   vdd   ibias {ibias}
rbs   vdd   ibias 1meg
vck   cks   0     pulse(0 {vdd} {tper/2} 1n 1n {tper/2-1n} {tper})
rck   cks   clk   50
vpd   pd    0     pwl(0 {vdd} 1.2u {vdd} 1.201u 0)
vrst  int_rst 0   pwl(0 {vdd} {t_rel} {vdd} {t_rel+1n} 0)
vsel  test_sel 0  0

* input steps from 0 to +FS through 1 kOhm per side
vip   vips  0     pwl(0 {vdd/2} {t_u} {vdd/2} {t_u+1n} {vdd/2 + fs/2})
vin   vins  0     pwl(0 {vdd/2} {t_u} {vdd/2} {t_u+1n} {vdd/2 - fs/2})
rip   vips  vinp  1k
rin   vins  vinn  1k

* decision: 1, 0, 1, 0, 1 after release, then 0 for the step
vbit  bit   0     pwl(0 {vdd} {t_b1} {vdd} {t_b1+1n} 0 {t_b2} 0 {t_b2+1n} {vdd} {t_b3} {vdd} {t_b3+1n} 0
+                     {t_b4} 0 {t_b4+1n} {vdd} {t_b5} {vdd} {t_b5+1n} 0)
vbitb bitb  0     pwl(0 0 {t_b1} 0 {t_b1+1n} {vdd} {t_b2} {vdd} {t_b2+1n} 0 {t_b3} 0 {t_b3+1n} {vdd}
+                     {t_b4} {vdd} {t_b4+1n} 0 {t_b5} 0 {t_b5+1n} {vdd})

xclk  clk pd int_rst test_sel phi1 phi1e phi2 phi2b phi2e phic rst seln selt vdd 0 clkgen
xbias ibias pd ib1 ib2 vdd 0 bias
xcm   vref pd vcmi vdd 0 vcmi
xtd   vref selt vtn 0 testdiv
xi1   vinp vinn vtn vref vcmi y1p y1n ib1 bit bitb
+     phi1 phi1e phi2 phi2b phi2e rst seln selt pd vdd 0 integ1
xi2   y1p y1n vref vcmi y2p y2n ib2 bit bitb
+     phi1 phi1e phi2 phi2b phi2e rst pd vdd 0 integ2
ccmp  y2p  0 20f
ccmn  y2n  0 20f

.tran 2n {t_stop} uic
.control
set num_threads=1
save v(y1p) v(y1n) v(phi2) v(phi2e) v(xi1.sip) v(xi1.sin) v(clk)
run
let y1d = v(y1p) - v(y1n)
let vx1 = (v(xi1.sip) + v(xi1.sin))/2
meas tran vx1_v find vx1 when v(phi2e)=0.5 fall=last
meas tran y1_end find y1d when v(phi2e)=0.5 fall=last
print vx1_v y1_end
wrdata settling.txt y1d v(phi2) v(phi2e)
.endc
.end
