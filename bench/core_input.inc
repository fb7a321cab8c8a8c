* ----------------------------------------------------------------------------
* core_input.inc  Normal input and the analog core of whole-core decks
* ----------------------------------------------------------------------------
* The deck that includes this sets vdiff (normal input, differential) and
* includes core_supplies.inc first.

* normal input around VDD/2 through 1 kOhm per side
vip   vips  0     {vdd/2 + vdiff/2}
vin   vins  0     {vdd/2 - vdiff/2}
rip   vips  vinp  1k
rin   vins  vinn  1k

* analog core
xdut  vinp vinn vref ibias clk pd int_rst test_sel bitstream vdd 0 dsm_core
cbit  bitstream 0 100f
