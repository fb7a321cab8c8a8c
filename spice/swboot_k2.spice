* ----------------------------------------------------------------------------
* swboot_k2.spice  Bootstrapped switch at twice the unit size
* ----------------------------------------------------------------------------
* spice/swboot.spice with k = 2 written out: main switch, bottom-plate
* switch and boot capacitor are scaled, every other device is the unit's.

.subckt swboot_k2 in out off on vdd vss

* boot capacitor charge while off
xch  bt   gate vdd bt  sg13_lv_pmos w=1u    l=0.13u  ; IC=83.4 L=0.13 ID=200u edge, top plate to VDD, well on bt
xcl  bb   off  vss vss sg13_lv_nmos w=1u    l=0.13u  ; IC=50.5 L=0.13 ID=200u edge, bottom plate to VSS
xcb  bt   bb   cap_cmim w={8.2u*sqrt(2)} l={8.2u*sqrt(2)}  ; 200 fF, 10x the gate load

* gate boost while on
xtp  gate pg   bt  bt  sg13_lv_pmos w=1u    l=0.13u  ; IC=83.4 L=0.13 ID=200u edge, top plate to gate, well on bt
xtb  bb   gate in  vss sg13_lv_nmos w=2u    l=0.13u  ; IC=25.3 L=0.13 ID=200u edge, bottom plate to input

* Gate of the boost PMOS, as in swboot
xpu  pg   on   vdd vdd sg13_lv_pmos w=0.5u  l=0.13u  ; IC=41.7 L=0.13 ID=50u edge, to VDD while off
xpk  pg   on   bb  vss sg13_lv_nmos w=0.5u  l=0.13u  ; IC=25.3 L=0.13 ID=50u edge, turn-on kick
xpf  pg   gate in  vss sg13_lv_nmos w=0.3u  l=0.13u  ; IC=42.1 L=0.13 ID=50u edge, follows the input

* gate discharge, as in swboot
xdc  gate vdd  dm  vss sg13_lv_nmos w=0.5u  l=0.13u  ; IC=50.5 L=0.13 ID=100u edge, cascode
xdn  dm   off  vss vss sg13_lv_nmos w=0.5u  l=0.13u  ; IC=50.5 L=0.13 ID=100u edge, pull-down
xdp  dm   off  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  ; IC=69.5 L=0.13 ID=50u edge, holds dm at VDD while on

* main switch
xsw  out  gate in  vss sg13_lv_nmos w=4u    l=0.13u  ; IC=20 L=0.13 ID=300u edge, 0.25 kOhm at tt

* estimated wire loads of the inner nodes
cwg  gate vss 3f
cwp  pg   vss 2f
cwd  dm   vss 2f

.ends swboot_k2
