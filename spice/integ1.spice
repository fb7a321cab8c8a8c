* ----------------------------------------------------------------------------
* integ1.spice  First integrator with input sampling and DAC
* ----------------------------------------------------------------------------
* Bottom-plate sampling on 6 x 333 fF per side into 30 x 333 fF, a1 = 0.2.
* In phi2 five units go to VREF or VSS by the decision and the sixth to VDD,
* which keeps the virtual ground near 0.2 V at every supply.
* Wire loads are estimates (cw*) until the layout is extracted.

.subckt integ1 vinp vinn vtn vref vcmi vop von ib bit bitb
+ phi1 phi1e phi2 phi2b phi2e rst seln selt pd vdd vss

* ----------------------------------------------------------------------------
* Switch control
* ----------------------------------------------------------------------------
xcn   offn  onn  phi1 seln vdd vss swnand                       ; normal input
xct   offt  ont  phi1 selt vdd vss swnand                       ; test input
xcdp  offdp ondp phi2 bit  vdd vss swnand                       ; DAC to VREF, positive
xcdn  offdn ondn phi2 bitb vdd vss swnand                       ; DAC to VREF, negative
xcr   offr  onr  phi1 rst  vdd vss swnand                       ; reset, phi1 only

* ----------------------------------------------------------------------------
* Positive half
* ----------------------------------------------------------------------------
* input sampling, normal and test
xsnp5 vinp bp5 offn onn vdd vss swboot_k2                         ; 5 units, at most 0.28 kOhm at tt, 0.41 at slow
xsnp1 vinp bp1 offn onn vdd vss swboot                            ; fixed unit
xstp5 vref bp5 offt ont vdd vss swboot_k2                         ; test input is VREF
xstp1 vref bp1 offt ont vdd vss swboot

* DAC, VREF when bit
xdrp  vref bp5 offdp ondp vdd vss swboot_k2
xgzp  gzp  phi2b bit vdd vss nor2x1
xdzp  bp5  gzp  vss  vss sg13_lv_nmos w=2u l=0.13u             ; IC=25.3 L=0.13 ID=200u edge, DAC to VSS
xdvp  bp1  phi2b vdd vdd sg13_lv_pmos w=2u l=0.13u             ; IC=31.3 L=0.13 ID=150u edge, fixed unit to VDD

* capacitors
xcsp5 tpp  bp5  cap_cmim w=14.9u l=14.9u m=5                   ; Cs1 DAC group
xcsp1 tpp  bp1  cap_cmim w=14.9u l=14.9u m=1                   ; Cs1 fixed unit
xcip  sin  vop  cap_cmim w=14.9u l=14.9u m=30                  ; Cint1, top plate on the virtual ground

* top plate
xtcp  tpp  phi1e vcmi vss sg13_lv_nmos w=4u l=0.3u              ; IC=11.1 L=0.3 ID=100u edge, to VCMI
xtop  tpp  phi2e sin  vss sg13_lv_nmos w=8u l=0.3u              ; IC=11.1 L=0.3 ID=200u edge, to the virtual ground

* ----------------------------------------------------------------------------
* Negative half
* ----------------------------------------------------------------------------
xsnn5 vinn bn5 offn onn vdd vss swboot_k2
xsnn1 vinn bn1 offn onn vdd vss swboot
xstn5 vtn  bn5 offt ont vdd vss swboot_k2
xstn1 vtn  bn1 offt ont vdd vss swboot

xdrn  vref bn5 offdn ondn vdd vss swboot_k2
xgzn  gzn  phi2b bitb vdd vss nor2x1
xdzn  bn5  gzn  vss  vss sg13_lv_nmos w=2u l=0.13u             ; IC=25.3 L=0.13 ID=200u edge, DAC to VSS
xdvn  bn1  phi2b vdd vdd sg13_lv_pmos w=2u l=0.13u             ; IC=31.3 L=0.13 ID=150u edge, fixed unit to VDD

xcsn5 tpn  bn5  cap_cmim w=14.9u l=14.9u m=5
xcsn1 tpn  bn1  cap_cmim w=14.9u l=14.9u m=1
xcin  sip  von  cap_cmim w=14.9u l=14.9u m=30

xtcn  tpn  phi1e vcmi vss sg13_lv_nmos w=4u l=0.3u              ; IC=11.1 L=0.3 ID=100u edge, to VCMI
xton  tpn  phi2e sip  vss sg13_lv_nmos w=8u l=0.3u              ; IC=11.1 L=0.3 ID=200u edge, to the virtual ground

* ----------------------------------------------------------------------------
* OTA and reset
* ----------------------------------------------------------------------------
* The positive half feeds the OTA's minus input, whose feedback capacitor
* returns from vop, so vop - von rises with vinp - vinn.
xota  sip  sin  vop  von  ib  vref phi1 phi1e phi2 pd vdd vss ota1

* Reset shorts the outputs and the virtual grounds, which clears the
* differential charge of Cint1 and leaves the common mode to the CMFB. The
* output switch closes in phi1 only, so its boot capacitor is recharged in
* every phi2. Held on through the whole hold, its gate leaked down to VDD
* and the switch opened at slow.
xrso  vop  von  offr onr vdd vss swboot
xrsi  sip  rst  sin  vss  sg13_lv_nmos w=2u l=0.3u              ; IC=11.1 L=0.3 ID=50u edge, virtual grounds

* estimated wire loads
cwtp  tpp  vss  30f
cwtn  tpn  vss  30f
cwsp  sip  vss  20f
cwsn  sin  vss  20f
cwop  vop  vss  50f
cwon  von  vss  50f
cwbp5 bp5  vss  30f
cwbn5 bn5  vss  30f
cwbp1 bp1  vss  10f
cwbn1 bn1  vss  10f

.ends integ1
