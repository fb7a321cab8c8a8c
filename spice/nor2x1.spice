* ----------------------------------------------------------------------------
* nor2x1.spice  Two-input NOR for the DAC pull-down gates
* ----------------------------------------------------------------------------
.subckt nor2x1 y a b vdd vss
xpa  m    a    vdd  vdd sg13_lv_pmos w=1u   l=0.13u   ; IC=41.7 L=0.13 ID=100u edge, series pull-up
xpb  y    b    m    vdd sg13_lv_pmos w=1u   l=0.13u   ; IC=41.7 L=0.13 ID=100u edge, series pull-up
xna  y    a    vss  vss sg13_lv_nmos w=0.5u l=0.13u   ; IC=50.5 L=0.13 ID=100u edge
xnb  y    b    vss  vss sg13_lv_nmos w=0.5u l=0.13u   ; IC=50.5 L=0.13 ID=100u edge
.ends nor2x1
