* ----------------------------------------------------------------------------
* ota1.spice  First-stage fully differential Miller OTA
* ----------------------------------------------------------------------------

.subckt ota1 vip vin vop von ib vcmo phi1 phi1e phi2 pd vdd vss
xcore  vip vin vop von ib cmc vdd vss ota1_core
xcmfb  vop von ib vcmo cmc phi1 phi1e phi2 pd vdd vss ota1_cmfb
.ends ota1

* The two halves meet only at the control node cmc, where the loop bench
* breaks the common-mode loop.
.subckt ota1_core vip vin vop von ib cmc vdd vss

* ----------------------------------------------------------------------------
* Bias and first stage
* ----------------------------------------------------------------------------
xmref  ib   ib   vdd  vdd  sg13_lv_pmos w=24u    l=1u ng=5   ; IC=2    L=1   ID=10u, reference diode
xmtail tail ib   vdd  vdd  sg13_lv_pmos w=96u    l=1u ng=20  ; IC=2    L=1   ID=40u, tail
xm1    n1p  vip  tail vdd  sg13_lv_pmos w=180u   l=1u ng=20  ; IC=0.53 L=1   ID=20u, pair
xm2    n1n  vin  tail vdd  sg13_lv_pmos w=180u   l=1u ng=20  ; IC=0.53 L=1   ID=20u, pair
xm3    n1p  nb   vss  vss  sg13_lv_nmos w=12.8u  l=4u ng=4   ; IC=7.7  L=4   ID=20u, load
xm4    n1n  nb   vss  vss  sg13_lv_nmos w=12.8u  l=4u ng=4   ; IC=7.7  L=4   ID=20u, load

* Load bias. The CMFB control node cmc sets part of the current of the load
* diode, so raising cmc lowers the load current, raises the first-stage
* outputs and lowers the output common mode.
xmnb   nb   nb   vss  vss  sg13_lv_nmos w=3.2u   l=4u        ; IC=7.7  L=4   ID=5u, load diode
xmfix  nb   ib   vdd  vdd  sg13_lv_pmos w=8u     l=1u ng=2   ; IC=2    L=1   ID=3.4u, fixed part
xmpc   nb   cmc  vdd  vdd  sg13_lv_pmos w=3.6u   l=1u        ; IC=2    L=1   ID=1.5u, CMFB part

* ----------------------------------------------------------------------------
* Second stage and compensation
* ----------------------------------------------------------------------------
xm5    vop  n1p  vss  vss  sg13_lv_nmos w=10u    l=0.5u ng=2 ; IC=3    L=0.5 ID=44u, second stage
xm6    von  n1n  vss  vss  sg13_lv_nmos w=10u    l=0.5u ng=2 ; IC=3    L=0.5 ID=44u, second stage
xm7    vop  ib   vdd  vdd  sg13_lv_pmos w=105.6u l=1u ng=22  ; IC=2    L=1   ID=44u, source
xm8    von  ib   vdd  vdd  sg13_lv_pmos w=105.6u l=1u ng=22  ; IC=2    L=1   ID=44u, source

xrzp   n1p  zp   vss  rppd w=1u l=9u                         ; 2.4 kOhm, zero past the second pole
xrzn   n1n  zn   vss  rppd w=1u l=9u
xccp   zp   vop  cap_cmim w=47.6u l=47.6u                    ; 3.4 pF
xccn   zn   von  cap_cmim w=47.6u l=47.6u

.ends ota1_core

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------
.subckt ota1_cmfb vop von ib vcmo cmc phi1 phi1e phi2 pd vdd vss

* cmc settles to v(ib) + vocm - vcmo, so Cr is refreshed between vcmo and ib
* in phi2 and shares its charge with the sense capacitors in phi1.
xcsp   vop  cmc  cap_cmim w=8.2u   l=8.2u                    ; Cs, 100 fF
xcsn   von  cmc  cap_cmim w=8.2u   l=8.2u
xcrp   crtp crbp cap_cmim w=5.8u   l=5.8u                    ; Cr, 50 fF
xcrn   crtn crbn cap_cmim w=5.8u   l=5.8u

* Outputs swing 0.45 to 0.75 V, so their switches are bootstrapped. The
* control node and ib sit at 0.58 V at slow, 0.77 V at tt and 0.97 V at fast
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

* power-down clamp
* Every switch at cmc is open while the clocks are stopped, so cmc is held
* at VDD to keep the CMFB PMOS of the load diode off.
xpdi   pdb  pd   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u  ; IC=13.9 L=0.13 ID=10u edge, inverter
xpdn   pdb  pd   vss  vss sg13_lv_nmos w=0.3u l=0.13u  ; IC=8.42 L=0.13 ID=10u edge, inverter
xpdc   cmc  pdb  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u  ; IC=13.9 L=0.13 ID=10u edge, cmc to VDD

.ends ota1_cmfb
