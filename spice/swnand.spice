* ----------------------------------------------------------------------------
* swnand.spice  Switch-group control gate, phase and enable
* ----------------------------------------------------------------------------
* on is the AND of the phase and the enable, and off is on inverted, so on
* leads off at both edges as the bootstrapped switches need.
.subckt swnand off on a b vdd vss
xpa  onb  a    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u   ; IC=41.7 L=0.13 ID=50u edge
xpb  onb  b    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u   ; IC=41.7 L=0.13 ID=50u edge
xna  onb  a    mid  vss sg13_lv_nmos w=0.5u l=0.13u   ; IC=25.3 L=0.13 ID=50u edge, series pull-down
xnb  mid  b    vss  vss sg13_lv_nmos w=0.5u l=0.13u   ; IC=25.3 L=0.13 ID=50u edge, series pull-down
xpo  on   onb  vdd  vdd sg13_lv_pmos w=1u   l=0.13u   ; IC=41.7 L=0.13 ID=100u edge
xno  on   onb  vss  vss sg13_lv_nmos w=0.5u l=0.13u   ; IC=50.5 L=0.13 ID=100u edge
xpf  off  on   vdd  vdd sg13_lv_pmos w=1u   l=0.13u   ; IC=41.7 L=0.13 ID=100u edge
xnf  off  on   vss  vss sg13_lv_nmos w=0.5u l=0.13u   ; IC=50.5 L=0.13 ID=100u edge
cwm  mid  vss  1f                                     ; estimated wire load
.ends swnand
