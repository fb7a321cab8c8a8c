* ----------------------------------------------------------------------------
* bias.spice  Wide-swing cascoded bias mirror with power-down
* ----------------------------------------------------------------------------
* ib1 and ib2 sink currents out of the OTAs' own PMOS reference diodes.
* The cascode line vcn comes from a PMOS turn-around of a 1/10 copy, so
* the loop starts from the bench current itself with no start-up device.

.subckt bias ibias pd ib1 ib2 vdd vss

* power-down control
xpi  pdb  pd   vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u        ; IC=41.7 L=0.13 ID=50u edge, inverter
xni  pdb  pd   vss  vss sg13_lv_nmos w=0.5u  l=0.13u        ; IC=25.3 L=0.13 ID=50u edge, inverter

* input branch, 50 uA from the bench
xc0  ibias vcn n0   vss sg13_lv_nmos w=6.72u l=0.5u ng=4    ; IC=5   L=0.5  ID=50u, input cascode
xm0  n0   ibias vss vss sg13_lv_nmos w=6.4u  l=1u   ng=4    ; IC=10  L=1    ID=50u, reference

* cascode bias line
xm1  np   ibias vss vss sg13_lv_nmos w=0.64u l=1u           ; IC=10  L=1    ID=5u, 1/10 copy
xp1  np   np   vdd  vdd sg13_lv_pmos w=2.4u  l=1u           ; IC=10  L=1    ID=5u, turn-around diode
xp2  vcn  np   vdd  vdd sg13_lv_pmos w=2.4u  l=1u           ; IC=10  L=1    ID=5u, turn-around copy
xmb  vcn  vcn  vss  vss sg13_lv_nmos w=0.62u l=4u           ; IC=40  L=4    ID=5u, sets VDS of the mirror near 0.25 V

* output to OTA1, 10 uA
xc1  ib1  vcn  n1   vss sg13_lv_nmos w=1.35u l=0.5u         ; IC=5   L=0.5  ID=10u, cascode
xm2  n1   ibias vss vss sg13_lv_nmos w=1.28u l=1u           ; IC=10  L=1    ID=10u, mirror

* output to OTA2, 2.5 uA. A single 0.32 um wide device carried the narrow-
* width error of its threshold (-17 % at slow, +19 % at fast against the
* 1.6 um fingers of xm0). The mirror is five of xm0's fingers in series
* (W/L = 1.6/5, 1/20 of xm0's 6.4/1) and the cascode five of xc0's fingers
* in series, so every device has the reference's finger width.
xc2a ib2  vcn  c2a  vss sg13_lv_nmos w=1.68u l=0.5u         ; IC=1   L=0.5  ID=2.5u, cascode unit, top (stack of 5: IC=5, L=2.5)
xc2b c2a  vcn  c2b  vss sg13_lv_nmos w=1.68u l=0.5u         ; IC=1   L=0.5  ID=2.5u, cascode unit (stack of 5: IC=5, L=2.5)
xc2c c2b  vcn  c2c  vss sg13_lv_nmos w=1.68u l=0.5u         ; IC=1   L=0.5  ID=2.5u, cascode unit (stack of 5: IC=5, L=2.5)
xc2d c2c  vcn  c2d  vss sg13_lv_nmos w=1.68u l=0.5u         ; IC=1   L=0.5  ID=2.5u, cascode unit (stack of 5: IC=5, L=2.5)
xc2e c2d  vcn  n2   vss sg13_lv_nmos w=1.68u l=0.5u         ; IC=1   L=0.5  ID=2.5u, cascode unit, bottom (stack of 5: IC=5, L=2.5)
xm3a n2   ibias m3a vss sg13_lv_nmos w=1.6u  l=1u           ; IC=2   L=1    ID=2.5u, mirror unit, top (stack of 5: IC=10, L=5)
xm3b m3a  ibias m3b vss sg13_lv_nmos w=1.6u  l=1u           ; IC=2   L=1    ID=2.5u, mirror unit (stack of 5: IC=10, L=5)
xm3c m3b  ibias m3c vss sg13_lv_nmos w=1.6u  l=1u           ; IC=2   L=1    ID=2.5u, mirror unit (stack of 5: IC=10, L=5)
xm3d m3c  ibias m3d vss sg13_lv_nmos w=1.6u  l=1u           ; IC=2   L=1    ID=2.5u, mirror unit (stack of 5: IC=10, L=5)
xm3e m3d  ibias vss vss sg13_lv_nmos w=1.6u  l=1u           ; IC=2   L=1    ID=2.5u, mirror unit, bottom (stack of 5: IC=10, L=5)

* power-down clamps
xk0  ibias pd  vss  vss sg13_lv_nmos w=1u    l=0.13u        ; IC=12.6 L=0.13 ID=50u, absorbs the bench current
xk1  vcn  pd   vss  vss sg13_lv_nmos w=0.5u  l=0.13u        ; IC=2.53 L=0.13 ID=5u, cascode line off
xk2  np   pdb  vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u        ; IC=4.17 L=0.13 ID=5u, turn-around off
xk3  ib1  pdb  vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u        ; IC=8.34 L=0.13 ID=10u, OTA1 reference off
xk4  ib2  pdb  vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u        ; IC=2.08 L=0.13 ID=2.5u, OTA2 reference off

.ends bias
