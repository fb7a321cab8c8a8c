* ----------------------------------------------------------------------------
* dsm_core.spice  Analog top level of the modulator
* ----------------------------------------------------------------------------

.subckt dsm_core vinp vinn vref ibias clk pd int_rst test_sel bitstream vdd vss

xclk  clk pd int_rst test_sel phi1 phi1e phi2 phi2b phi2e phic rst seln selt vdd vss clkgen
xbias ibias pd ib1 ib2 vdd vss bias
xcm   vref pd vcmi vdd vss vcmi
xtd   vref selt vtn vss testdiv

xi1   vinp vinn vtn vref vcmi y1p y1n ib1 bit bitb
+     phi1 phi1e phi2 phi2b phi2e rst seln selt pd vdd vss integ1
xi2   y1p y1n vref vcmi y2p y2n ib2 bit bitb
+     phi1 phi1e phi2 phi2b phi2e rst pd vdd vss integ2
xcmp  y2p y2n phic rst bit bitb bitstream vdd vss comparator

* VREF decoupling. The DAC switches draw their charge from VREF a few ns
* after each clock edge, and 10 pF keeps the pin within a few mV of the
* bench reference through its 50 Ohm.
xcvr  vref vss cap_cmim w=81.6u l=81.6u

.ends dsm_core
