* ----------------------------------------------------------------------------
* swboot.spice  Bootstrapped NMOS sampling switch
* ----------------------------------------------------------------------------
* Conducts from in to out while off is low. The gate rides at
* v(in) + VDD*Cb/(Cb + Cg), so gate-to-channel stays within VDD; only the
* main switch's gate-to-bulk sees VDD + v(in). The enable gate that makes
* off (a NAND of the phase and the enable) is shared by the switches of a
* group and sits with them.
* Switches carry the IC and I_D of their edge: I_D is the peak current that
* charges the boot or signal capacitor, IC is taken at that current.
* Parameter k scales the main switch and the boot capacitor together.

.subckt swboot in out off vdd vss k=1

* boot capacitor charge while off
xch  bt   gate vdd bt  sg13_lv_pmos w=1u    l=0.13u  ; IC=6  L=0.13 ID=200u edge, top plate to VDD, well on bt
xcl  bb   off  vss vss sg13_lv_nmos w=1u    l=0.13u  ; IC=2  L=0.13 ID=200u edge, bottom plate to VSS
xcb  bt   bb   cap_cmim w={8.2u*sqrt(k)} l={8.2u*sqrt(k)}  ; 100 fF at k=1, 10x the gate load

* gate boost while on
xtp  gate off  bt  bt  sg13_lv_pmos w=1u    l=0.13u  ; IC=6  L=0.13 ID=200u edge, top plate to gate, well on bt
xtb  bb   gate in  vss sg13_lv_nmos w={1u*k} l=0.13u ; IC=2  L=0.13 ID=200u edge, bottom plate to input

* gate discharge, cascoded so no device sees VDD + v(in)
xdc  gate vdd  dm  vss sg13_lv_nmos w=0.5u  l=0.13u  ; IC=2  L=0.13 ID=100u edge, cascode
xdn  dm   off  vss vss sg13_lv_nmos w=0.5u  l=0.13u  ; IC=2  L=0.13 ID=100u edge, pull-down

* main switch
xsw  out  gate in  vss sg13_lv_nmos w={2u*k} l=0.13u ; IC=20 L=0.13 ID=300u edge, 0.5 kOhm at tt

.ends swboot
