* ----------------------------------------------------------------------------
* swinv.spice  Switch-group control gate, phase alone
* ----------------------------------------------------------------------------
.subckt swinv off a vdd vss
xp   off  a    vdd  vdd sg13_lv_pmos w=1u   l=0.13u   ; IC=41.7 L=0.13 ID=100u edge
xn   off  a    vss  vss sg13_lv_nmos w=0.5u l=0.13u   ; IC=50.5 L=0.13 ID=100u edge
.ends swinv
