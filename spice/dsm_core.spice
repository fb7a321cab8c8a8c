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

* VREF decoupling. The switches to VREF draw their charge a few ns after
* each clock edge. With 10 pF here and the bench reference's 50 Ohm, the
* pin dips by at most 6.4 mV at the start of phi2 and 10.6 mV at the start
* of phi1 while converting 0 and +0.75 FS at tt, and is back within 2 mV
* within 7 ns (design notes 9.6).
xcvr  vref vss cap_cmim w=81.6u l=81.6u

.ends dsm_core
