* ----------------------------------------------------------------------------
* swboot.spice  Bootstrapped NMOS sampling switch
* ----------------------------------------------------------------------------
* Conducts from in to out while on is high and off is low. The gate rides
* at v(in) + VDD*Cb/(Cb + Cg), so gate-to-channel stays within VDD; only the
* main switch's gate-to-bulk sees VDD + v(in). The group gate that makes on
* and off is shared by the switches of a group, and on must lead off at both
* edges (off is on inverted).
* Switches carry the IC and I_D of their edge: I_D is the peak current that
* charges the boot or signal capacitor, IC is taken at that current.
* Parameter k scales the main switch and the boot capacitor together.

.subckt swboot in out off on vdd vss k=1

* boot capacitor charge while off
xch  bt   gate vdd bt  sg13_lv_pmos w=1u    l=0.13u  ; IC=83.4 L=0.13 ID=200u edge, top plate to VDD, well on bt
xcl  bb   off  vss vss sg13_lv_nmos w=1u    l=0.13u  ; IC=50.5 L=0.13 ID=200u edge, bottom plate to VSS
xcb  bt   bb   cap_cmim w={8.2u*sqrt(k)} l={8.2u*sqrt(k)}  ; 100 fF at k=1, 10x the gate load

* gate boost while on
xtp  gate pg   bt  bt  sg13_lv_pmos w=1u    l=0.13u  ; IC=83.4 L=0.13 ID=200u edge, top plate to gate, well on bt
xtb  bb   gate in  vss sg13_lv_nmos w={1u*k} l=0.13u ; IC=50.5 L=0.13 ID=200u edge, bottom plate to input

* Gate of the boost PMOS. It is held at VDD while off, pulled to the bottom
* plate when on rises, and then follows the input through xpf, so the boost
* PMOS sees VDD across its oxide, never v(in) + VDD.
xpu  pg   on   vdd vdd sg13_lv_pmos w=0.5u  l=0.13u  ; IC=41.7 L=0.13 ID=50u edge, to VDD while off
xpk  pg   on   bb  vss sg13_lv_nmos w=0.5u  l=0.13u  ; IC=25.3 L=0.13 ID=50u edge, turn-on kick
xpf  pg   gate in  vss sg13_lv_nmos w=0.3u  l=0.13u  ; IC=42.1 L=0.13 ID=50u edge, follows the input

* Gate discharge through a cascode into a local inverter of off, so dm is
* driven in both phases and each gate discharges into its own switch.
xdc  gate vdd  dm  vss sg13_lv_nmos w=0.5u  l=0.13u  ; IC=50.5 L=0.13 ID=100u edge, cascode
xdn  dm   off  vss vss sg13_lv_nmos w=0.5u  l=0.13u  ; IC=50.5 L=0.13 ID=100u edge, pull-down
xdp  dm   off  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  ; IC=69.5 L=0.13 ID=50u edge, holds dm at VDD while on

* main switch
xsw  out  gate in  vss sg13_lv_nmos w={2u*k} l=0.13u ; IC=37.9 L=0.13 ID=300u edge, 0.5 kOhm at tt

* estimated wire loads of the inner nodes
cwg  gate vss 3f
cwp  pg   vss 2f
cwd  dm   vss 2f

.ends swboot
