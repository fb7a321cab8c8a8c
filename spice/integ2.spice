* ----------------------------------------------------------------------------
* integ2.spice  Second integrator with DAC
* ----------------------------------------------------------------------------
* 3 x 125 fF per side sample y1 into 5 x 125 fF, c2 = 0.6. In phi2 one
* unit goes to VREF or VSS by the decision and two go to VREF, which is
* the common mode of y1, so the virtual ground stays near 0.25 V.
* Wire loads are estimates (cw*) until the layout is extracted.

.subckt integ2 y1p y1n vref vcmi vop von ib bit bitb
+ phi1 phi1e phi2 phi2b phi2e rst pd vdd vss

* switch control and the fixed-unit gate phase, VREF + VDD in phi2
xvb   phi2 vref gvr vdd vss vrefboost
xcs   offs  phi1 vdd vss swinv                               ; sampling of y1
xgdp  offdp ondp phi2 bit  vdd vss swnand                       ; DAC to VREF, positive
xgdn  offdn ondn phi2 bitb vdd vss swnand                       ; DAC to VREF, negative
xcr   offr  onr  phi1 rst  vdd vss swnand                       ; reset, phi1 only

* ----------------------------------------------------------------------------
* Positive half
* ----------------------------------------------------------------------------
xsdp  y1p  bdp  offs phi1  vdd vss swboot k=1                       ; DAC unit
xsfp  y1p  bfp  offs phi1  vdd vss swboot k=1                       ; fixed units

xdrp  vref bdp  offdp ondp vdd vss swboot k=1                       ; DAC to VREF when bit
xgzp  gzp  phi2b bit vdd vss nor2x1
xdzp  bdp  gzp  vss  vss sg13_lv_nmos w=1u l=0.13u             ; IC=25.3 L=0.13 ID=100u edge, DAC to VSS
xdfp  bfp  gvr  vref vss sg13_lv_nmos w=1u l=0.13u             ; IC=25.3 L=0.13 ID=100u edge, fixed units to VREF

xcdp  tpp  bdp  cap_cmim w=9.12u l=9.12u m=1                   ; Cs2 DAC unit
xcfp  tpp  bfp  cap_cmim w=9.12u l=9.12u m=2                   ; Cs2 fixed units
xcip  sin  vop  cap_cmim w=9.12u l=9.12u m=5                   ; Cint2

xtcp  tpp  phi1e vcmi vss sg13_lv_nmos w=1u l=0.3u              ; IC=11.1 L=0.3 ID=25u edge, to VCMI
xtop  tpp  phi2e sin  vss sg13_lv_nmos w=2u l=0.3u              ; IC=11.1 L=0.3 ID=50u edge, to the virtual ground

* ----------------------------------------------------------------------------
* Negative half
* ----------------------------------------------------------------------------
xsdn  y1n  bdn  offs phi1  vdd vss swboot k=1
xsfn  y1n  bfn  offs phi1  vdd vss swboot k=1

xdrn  vref bdn  offdn ondn vdd vss swboot k=1
xgzn  gzn  phi2b bitb vdd vss nor2x1
xdzn  bdn  gzn  vss  vss sg13_lv_nmos w=1u l=0.13u             ; IC=25.3 L=0.13 ID=100u edge, DAC to VSS
xdfn  bfn  gvr  vref vss sg13_lv_nmos w=1u l=0.13u             ; IC=25.3 L=0.13 ID=100u edge, fixed units to VREF

xcdn  tpn  bdn  cap_cmim w=9.12u l=9.12u m=1
xcfn  tpn  bfn  cap_cmim w=9.12u l=9.12u m=2
xcin  sip  von  cap_cmim w=9.12u l=9.12u m=5

xtcn  tpn  phi1e vcmi vss sg13_lv_nmos w=1u l=0.3u              ; IC=11.1 L=0.3 ID=25u edge, to VCMI
xton  tpn  phi2e sip  vss sg13_lv_nmos w=2u l=0.3u              ; IC=11.1 L=0.3 ID=50u edge, to the virtual ground

* ----------------------------------------------------------------------------
* OTA and reset
* ----------------------------------------------------------------------------
xota  sip  sin  vop  von  ib  vref phi1 phi1e phi2 pd vdd vss ota2

xrso  vop  von  offr onr  vdd vss swboot k=1
xrsi  sip  rst  sin  vss  sg13_lv_nmos w=1u l=0.3u              ; IC=11.1 L=0.3 ID=25u edge, virtual grounds

* estimated wire loads
cwtp  tpp  vss  10f
cwtn  tpn  vss  10f
cwsp  sip  vss  10f
cwsn  sin  vss  10f
cwop  vop  vss  30f
cwon  von  vss  30f

.ends integ2
