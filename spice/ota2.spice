* ----------------------------------------------------------------------------
* ota2.spice  Second-stage fully differential Miller OTA
* ----------------------------------------------------------------------------
* A quarter of ota1 in currents and Cc, with the same lengths and
* the same CMFB capacitors.

.subckt ota2 vip vin vop von ib vcmo phi1 phi1e phi2 pd vdd vss
xcore  vip vin vop von ib cmc vdd vss ota2_core
xcmfb  vop von ib vcmo cmc phi1 phi1e phi2 pd vdd vss ota2_cmfb
.ends ota2

.subckt ota2_core vip vin vop von ib cmc vdd vss

* ----------------------------------------------------------------------------
* Bias and first stage
* ----------------------------------------------------------------------------
xmref  ib   ib   vdd  vdd  sg13_lv_pmos w=6u     l=1u ng=5   ; IC=2    L=1   ID=2.5u, reference diode
xmtail tail ib   vdd  vdd  sg13_lv_pmos w=24u    l=1u ng=20  ; IC=2    L=1   ID=10u, tail
xm1    n1p  vip  tail vdd  sg13_lv_pmos w=45u    l=1u ng=5   ; IC=0.53 L=1   ID=5u, pair
xm2    n1n  vin  tail vdd  sg13_lv_pmos w=45u    l=1u ng=5   ; IC=0.53 L=1   ID=5u, pair
xm3    n1p  nb   vss  vss  sg13_lv_nmos w=8u     l=4u ng=10  ; IC=3.9  L=4   ID=5u, load
xm4    n1n  nb   vss  vss  sg13_lv_nmos w=8u     l=4u ng=10  ; IC=3.9  L=4   ID=5u, load

* Load bias, cmc acts as in ota1. Each mirror repeats its reference's
* finger (0.8 um loads, 1.2 um feeds), because 0.8 um against 3.2 um
* fingers moved the load ratio from 4.4 to 5.1 between corners.
xmnb   nb   nb   vss  vss  sg13_lv_nmos w=2.4u   l=4u ng=3   ; IC=3.9  L=4   ID=1.5u, load diode
xmfix  nb   ib   vdd  vdd  sg13_lv_pmos w=2.4u   l=1u ng=2   ; IC=2    L=1   ID=1u, fixed part
xmpc   nb   cmc  vdd  vdd  sg13_lv_pmos w=1.2u   l=1u        ; IC=2    L=1   ID=0.5u, CMFB part

* ----------------------------------------------------------------------------
* Second stage and compensation
* ----------------------------------------------------------------------------
xm5    vop  n1p  vss  vss  sg13_lv_nmos w=6u     l=0.5u      ; IC=1.25 L=0.5 ID=11u, second stage, VGS near the load diode
xm6    von  n1n  vss  vss  sg13_lv_nmos w=6u     l=0.5u      ; IC=1.25 L=0.5 ID=11u, second stage, VGS near the load diode
xm7    vop  ib   vdd  vdd  sg13_lv_pmos w=26.4u  l=1u ng=22  ; IC=2    L=1   ID=11u, source
xm8    von  ib   vdd  vdd  sg13_lv_pmos w=26.4u  l=1u ng=22  ; IC=2    L=1   ID=11u, source

xrzp   n1p  zp   vss  rppd w=1u l=36.5u                      ; 9.5 kOhm
xrzn   n1n  zn   vss  rppd w=1u l=36.5u
xccp   zp   vop  cap_cmim w=23.8u  l=23.8u                   ; 0.85 pF
xccn   zn   von  cap_cmim w=23.8u  l=23.8u

.ends ota2_core

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------
.subckt ota2_cmfb vop von ib vcmo cmc phi1 phi1e phi2 pd vdd vss

xcsp   vop  cmc  cap_cmim w=8.2u   l=8.2u                    ; Cs, 100 fF
xcsn   von  cmc  cap_cmim w=8.2u   l=8.2u
xcrp   crtp crbp cap_cmim w=5.8u   l=5.8u                    ; Cr, 50 fF
xcrn   crtn crbn cap_cmim w=5.8u   l=5.8u

* Outputs swing 0.45 to 0.75 V, so their switches are bootstrapped. The
* control node and ib sit at 0.58 V at slow, 0.78 V at tt and 0.98 V at fast
* (bench/bias.sp with the OTAs' reference diodes; cmc follows ib) and vcmo
* at VREF, all well below the boosted gate phases (VREF + VDD) that their
* switches share.
xcs    offs phi1 vdd vss swinv

* The control-node switches open on the early phase, ahead of the output
* switches, so the charge that the output switches release at the end of
* phi1 stays on Cr, which phi2 refreshes, instead of reaching cmc. With
* both on phi1 the output common mode sat 22 mV above VCMO at tt.
xvb1   phi1e vcmo gb1 vdd vss vrefboost
xvb2   phi2 vcmo gb2 vdd vss vrefboost

xs1p   vop  crtp offs phi1 vdd vss swboot k=1
xs2p   crbp gb1  cmc  vss sg13_lv_nmos w=0.5u l=0.13u  ; IC=10 L=0.13 ID=20u edge, boosted gate, fixed node
xs3p   crtp gb2  vcmo vss sg13_lv_nmos w=0.5u l=0.13u  ; IC=10 L=0.13 ID=20u edge, boosted gate, fixed node
xs4p   crbp gb2  ib   vss sg13_lv_nmos w=0.5u l=0.13u  ; IC=10 L=0.13 ID=20u edge, boosted gate, fixed node
xs1n   von  crtn offs phi1 vdd vss swboot k=1
xs2n   crbn gb1  cmc  vss sg13_lv_nmos w=0.5u l=0.13u  ; IC=10 L=0.13 ID=20u edge, boosted gate, fixed node
xs3n   crtn gb2  vcmo vss sg13_lv_nmos w=0.5u l=0.13u  ; IC=10 L=0.13 ID=20u edge, boosted gate, fixed node
xs4n   crbn gb2  ib   vss sg13_lv_nmos w=0.5u l=0.13u  ; IC=10 L=0.13 ID=20u edge, boosted gate, fixed node

* The channel charge that xs2p and xs2n leave on cmc when phi1e falls
* raised the output common mode by about 5 mV. A dummy of their joint
* half width on phi2's boosted gate takes it back for the integrating phase.
xd2    cmc  gb2  cmc  vss sg13_lv_nmos w=0.5u l=0.13u  ; IC=10 L=0.13 ID=20u edge, dummy, source and drain on cmc

* power-down clamp
* Every switch at cmc is open while the clocks are stopped, so cmc is held
* at VDD to keep the CMFB PMOS of the load diode off.
xpdi   pdb  pd   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u  ; IC=13.9 L=0.13 ID=10u edge, inverter
xpdn   pdb  pd   vss  vss sg13_lv_nmos w=0.3u l=0.13u  ; IC=8.42 L=0.13 ID=10u edge, inverter
xpdc   cmc  pdb  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u  ; IC=13.9 L=0.13 ID=10u edge, cmc to VDD

.ends ota2_cmfb
