* ----------------------------------------------------------------------------
* vcmi.spice  Top-plate reset level from the reference
* ----------------------------------------------------------------------------
* 12 equal rppd units from VREF with the tap 7 units up, so
* vcmi = (7/12)*VREF = 0.35 V. A 10 pF cmim holds the tap against the
* top-plate charge of each phi1; the average current into the tap is zero
* at charge balance.

.subckt vcmi vref pd vcmi vdd vss

* power-down control
xpi  pdb  pd   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u   ; IC=41.7 L=0.13 ID=50u edge, inverter
xni  pdb  pd   vss  vss sg13_lv_nmos w=0.5u l=0.13u   ; IC=25.3 L=0.13 ID=50u edge, inverter

* upper string, 5 units
xru1  vref  u1    vss rppd w=0.5u l=6.4u  ; 3.33 kOhm unit
xru2  u1    u2    vss rppd w=0.5u l=6.4u  ; 3.33 kOhm unit
xru3  u2    u3    vss rppd w=0.5u l=6.4u  ; 3.33 kOhm unit
xru4  u3    u4    vss rppd w=0.5u l=6.4u  ; 3.33 kOhm unit
xru5  u4    vcmi  vss rppd w=0.5u l=6.4u  ; 3.33 kOhm unit

* lower string, 7 units
xrd1  vcmi  d1    vss rppd w=0.5u l=6.4u  ; 3.33 kOhm unit
xrd2  d1    d2    vss rppd w=0.5u l=6.4u  ; 3.33 kOhm unit
xrd3  d2    d3    vss rppd w=0.5u l=6.4u  ; 3.33 kOhm unit
xrd4  d3    d4    vss rppd w=0.5u l=6.4u  ; 3.33 kOhm unit
xrd5  d4    d5    vss rppd w=0.5u l=6.4u  ; 3.33 kOhm unit
xrd6  d5    d6    vss rppd w=0.5u l=6.4u  ; 3.33 kOhm unit
xrd7  d6    bot   vss rppd w=0.5u l=6.4u  ; 3.33 kOhm unit

* enable and decoupling
xen  bot  pdb  vss  vss sg13_lv_nmos w=4u l=0.13u     ; IC=0.948 L=0.13 ID=15u, 158 Ohm at tt and 183 at slow against 23 kOhm below the tap
xcd  vcmi vss  cap_cmim w=81.6u l=81.6u               ; 10 pF

.ends vcmi
