* ----------------------------------------------------------------------------
* swnand.spice  Switch-group control gate, phase and enable
* ----------------------------------------------------------------------------
.subckt swnand off a b vdd vss
xpa  off  a    vdd  vdd sg13_lv_pmos w=1u   l=0.13u   ; IC=6 L=0.13 ID=100u edge
xpb  off  b    vdd  vdd sg13_lv_pmos w=1u   l=0.13u   ; IC=6 L=0.13 ID=100u edge
xna  off  a    mid  vss sg13_lv_nmos w=1u   l=0.13u   ; IC=2 L=0.13 ID=100u edge, series pull-down
xnb  mid  b    vss  vss sg13_lv_nmos w=1u   l=0.13u   ; IC=2 L=0.13 ID=100u edge, series pull-down
.ends swnand

