* ----------------------------------------------------------------------------
* vrefboost.spice  Boosted gate phase for switches at VREF
* ----------------------------------------------------------------------------
* gate is VSS while clk is low and VREF + VDD*Cb/(Cb + Cload) while clk is
* high. It drives the gates of several NMOS switches whose sources sit at
* VREF or VCMO in the same phase, so each sees VGS near VDD.

.subckt vrefboost clk vref gate vdd vss

* off control
xip  offb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; IC=41.7 L=0.13 ID=50u edge, inverter
xin  offb clk vss vss sg13_lv_nmos w=0.5u l=0.13u  ; IC=25.3 L=0.13 ID=50u edge, inverter

* boot capacitor charge in the off phase
xch  bt   gate vdd bt  sg13_lv_pmos w=2u  l=0.13u  ; IC=83.4 L=0.13 ID=400u edge, top plate to VDD, well on bt
xcl  bb   offb vss vss sg13_lv_nmos w=2u  l=0.13u  ; IC=50.5 L=0.13 ID=400u edge, bottom plate to VSS
xcb  bt   bb   cap_cmim w=18u l=18u                ; 0.5 pF, 10x the gates it drives

* gate boost in the on phase
xtp  gate pg   bt  bt  sg13_lv_pmos w=2u  l=0.13u  ; IC=83.4 L=0.13 ID=400u edge, top plate to gate
xtb  bb   gate vref vss sg13_lv_nmos w=2u l=0.13u  ; IC=50.5 L=0.13 ID=400u edge, bottom plate to VREF

* boost PMOS gate: VDD while off, then the bottom plate, then VREF
xpu  pg   clk  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; IC=41.7 L=0.13 ID=50u edge, to VDD while off
xpk  pg   clk  bb  vss sg13_lv_nmos w=0.5u l=0.13u ; IC=25.3 L=0.13 ID=50u edge, turn-on kick
xpf  pg   gate vref vss sg13_lv_nmos w=0.3u l=0.13u ; IC=42.1 L=0.13 ID=50u edge, follows VREF

* gate discharge through a cascode into a local inverter of offb
xdc  gate vdd  dm   vss sg13_lv_nmos w=1u   l=0.13u ; IC=50.5 L=0.13 ID=200u edge, cascode
xdn  dm   offb vss  vss sg13_lv_nmos w=1u   l=0.13u ; IC=50.5 L=0.13 ID=200u edge, pull-down
xdp  dm   offb vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ; IC=83.4 L=0.13 ID=100u edge, holds dm at VDD while on

* estimated wire loads of the inner nodes
cwo  offb vss 2f
cwp  pg   vss 2f
cwd  dm   vss 2f

.ends vrefboost
