* ----------------------------------------------------------------------------
* core_supplies.inc  Blocks, supplies, references, clock and PD of whole-core decks
* ----------------------------------------------------------------------------
* The deck that includes this sets t_pd (PD falls), t_ramp (supply ramp)
* and duty (clock high time over the period), and drives the rest of the
* core's pins: dsm_top.inc through the logic, power.sp from its own
* sources.

.include ../spice/ota1.spice
.include ../spice/ota2.spice
.include ../spice/integ1.spice
.include ../spice/integ2.spice
.include ../spice/dsm_core.spice

.param tper = {1/fclk}

* supplies and bench references
* The supply ramps up from zero with PD high and the transient starts with
* uic: the switched-capacitor core has no DC operating point, and a
* power-up is what the count benches start from.
vdd   vdd   0     pwl(0 0 {t_ramp} {vdd})
* bench reference through 50 Ohm
vrs   vrefs 0     {vref}
rrs   vrefs vref  50
ibs   vdd   ibias {ibias}
rbs   vdd   ibias 1meg

* clock, 1 ns edges, through 50 Ohm
vck   cks   0     pulse(0 {vdd} {tper*(1-duty)} 1n 1n {tper*duty-1n} {tper})
rck   cks   clk   50

* power-down pin
vpd   pd    0     pwl(0 {vdd} {t_pd} {vdd} {t_pd+1n} 0)
