* ----------------------------------------------------------------------------
* testdiv.spice  Test-input divider of the reference
* ----------------------------------------------------------------------------
* 24 equal rppd units from VREF with vtn 19 units up. The positive test
* input is VREF itself, so VREF - vtn = (5/24)*VREF = 125 mV. The tap sees
* 6.6 kOhm and no averaging capacitor, so each sample settles within phi1.
* The string carries 15 uA only while en is high.

.subckt testdiv vref en vtn vss

* upper string, 5 units
xru1  vref  u1    vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xru2  u1    u2    vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xru3  u2    u3    vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xru4  u3    u4    vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xru5  u4    vtn   vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit

* lower string, 19 units
xrd1  vtn   d1    vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd2  d1    d2    vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd3  d2    d3    vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd4  d3    d4    vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd5  d4    d5    vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd6  d5    d6    vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd7  d6    d7    vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd8  d7    d8    vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd9  d8    d9    vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd10 d9    d10   vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd11 d10   d11   vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd12 d11   d12   vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd13 d12   d13   vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd14 d13   d14   vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd15 d14   d15   vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd16 d15   d16   vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd17 d16   d17   vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd18 d17   d18   vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit
xrd19 d18   bot   vss rppd w=0.5u l=3.2u  ; 1.67 kOhm unit

* enable
xen  bot  en   vss  vss sg13_lv_nmos w=4u l=0.13u   ; IC=0.948 L=0.13 ID=15u, 158 Ohm at tt and 183 at slow against 32 kOhm below the tap

.ends testdiv
