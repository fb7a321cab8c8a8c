* ----------------------------------------------------------------------------
* clkgen.spice  Non-overlapping two-phase clock generator
* ----------------------------------------------------------------------------

.subckt clkgen clk pd int_rst test_sel phi1 phi1e phi2 phi2b phi2e phic rst seln selt vdd vss

* Logic devices carry the peak drain current of their switching edge at tt as
* I_D, and a device whose edge the other inputs take carries its sibling's value.

* Every delay is an rppd into a cmim, which varies far less over the corners
* than a gate delay. Each phase starts only when the other phase's loaded
* output has fallen, so the gap is kept at the loads. A main tap delays both
* edges of its phase: after the other phase has fallen it sets the gap
* between the phases (the non-overlap), and its excess over the early tap
* sets how far the early phase leads the main phase at the fall.

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
xn1   clk_n     clk       vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 26.1  L 0.13  ID 31u  input stage
xp1   clk_n     clk       vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u $ IC 20.1  L 0.13  ID 29u  input stage
xn2   clk_buf   clk_n     vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 44.7  L 0.13  ID 53u  second stage
xp2   clk_buf   clk_n     vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u $ IC 35.4  L 0.13  ID 51u  second stage

* ----------------------------------------------------------------------------
* Phase start gates
* ----------------------------------------------------------------------------
* phase 1, clk high with phi2 and pd low
xn3   start1    clk_n     vss       vss  sg13_lv_nmos w=0.4u l=0.13u $ IC 82.2  L 0.13  ID 130u  ends phase 1
xn4   start1    phi2      vss       vss  sg13_lv_nmos w=0.4u l=0.13u $ IC 82.2  L 0.13  ID 130u  phi2 interlock
xn5   start1    pd        vss       vss  sg13_lv_nmos w=0.4u l=0.13u $ IC 69.6  L 0.13  ID 110u  power-down
xp3   start1    phi2      start1_a  vdd  sg13_lv_pmos w=1.2u l=0.13u $ IC 22.6  L 0.13  ID 65u  series pull-up
xp4   start1_a  clk_n     start1_b  vdd  sg13_lv_pmos w=1.2u l=0.13u $ IC 22.9  L 0.13  ID 66u  series pull-up
xp5   start1_b  pd        vdd       vdd  sg13_lv_pmos w=1.2u l=0.13u $ IC 23.6  L 0.13  ID 68u  series pull-up

* phase 2, clk low with phi1 and pd low
xn6   start2    clk_buf   vss       vss  sg13_lv_nmos w=0.4u l=0.13u $ IC 82.2  L 0.13  ID 130u  ends phase 2
xn7   start2    phi1      vss       vss  sg13_lv_nmos w=0.4u l=0.13u $ IC 82.2  L 0.13  ID 130u  phi1 interlock
xn8   start2    pd        vss       vss  sg13_lv_nmos w=0.4u l=0.13u $ IC 82.2  L 0.13  ID 130u  power-down
xp6   start2    phi1      start2_a  vdd  sg13_lv_pmos w=1.2u l=0.13u $ IC 16    L 0.13  ID 46u  series pull-up
xp7   start2_a  clk_buf   start2_b  vdd  sg13_lv_pmos w=1.2u l=0.13u $ IC 16.3  L 0.13  ID 47u  series pull-up
xp8   start2_b  pd        vdd       vdd  sg13_lv_pmos w=1.2u l=0.13u $ IC 18.1  L 0.13  ID 52u  series pull-up

* ----------------------------------------------------------------------------
* Delay taps
* ----------------------------------------------------------------------------
xr1   start1    early1    vss       rppd w=0.5u l=70u                $ 36 kOhm, early tap: phi1e and phic fall
xr2   start1    main1     vss       rppd w=0.5u l=130u               $ 66 kOhm, main tap: phi1 edges, the gap
xr3   start1    late1     vss       rppd w=0.5u l=190u               $ 97 kOhm, phic delay
xc1   early1    vss                      cap_cmim w=10u l=10u        $ 150 fF
xc2   main1     vss                      cap_cmim w=10u l=10u        $ 150 fF
xc3   late1     vss                      cap_cmim w=10u l=10u        $ 150 fF

xr4   start2    early2    vss       rppd w=0.5u l=70u                $ 36 kOhm, early tap: phi2e falls
xr5   start2    main2     vss       rppd w=0.5u l=130u               $ 66 kOhm, main tap: phi2 edges, the gap
xc4   early2    vss                      cap_cmim w=10u l=10u        $ 150 fF
xc5   main2     vss                      cap_cmim w=10u l=10u        $ 150 fF

* tap restoring inverters
xn9   early1_n  early1    vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 7.42  L 0.13  ID 8.8u  sharpens RC edge
xp9   early1_n  early1    vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u $ IC 6.6   L 0.13  ID 9.5u  sharpens RC edge
xn10  main1_n   main1     vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 6.49  L 0.13  ID 7.7u  sharpens RC edge
xp10  main1_n   main1     vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u $ IC 5.62  L 0.13  ID 8.1u  sharpens RC edge
xn11  late1_n   late1     vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 5.73  L 0.13  ID 6.8u  sharpens RC edge
xp11  late1_n   late1     vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u $ IC 4.65  L 0.13  ID 6.7u  sharpens RC edge
xn12  early2_n  early2    vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 6.58  L 0.13  ID 7.8u  sharpens RC edge
xp12  early2_n  early2    vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u $ IC 5.69  L 0.13  ID 8.2u  sharpens RC edge
xn13  main2_n   main2     vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 6.58  L 0.13  ID 7.8u  sharpens RC edge
xp13  main2_n   main2     vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u $ IC 5.69  L 0.13  ID 8.2u  sharpens RC edge

* ----------------------------------------------------------------------------
* Phase drivers
* ----------------------------------------------------------------------------
* The early phases are NORs of the early and main taps, so they rise with
* their main phase and lead it only at the fall. A lead at the rise would
* move the top plates while every bottom-plate switch is still open.
xn14  phi1e     early1_n  vss       vss  sg13_lv_nmos w=0.5u l=0.13u $ IC 80.9  L 0.13  ID 160u  200 fF load, early fall
xn14b phi1e     main1_n   vss       vss  sg13_lv_nmos w=0.5u l=0.13u $ IC 80.9  L 0.13  ID 160u  200 fF load
xp14  phi1e     early1_n  phi1e_a   vdd  sg13_lv_pmos w=2u l=0.13u   $ IC 35.4  L 0.13  ID 170u  series pull-up
xp14b phi1e_a   main1_n   vdd       vdd  sg13_lv_pmos w=2u l=0.13u   $ IC 35.4  L 0.13  ID 170u  rises with phi1
xn15  phi1      main1_n   vss       vss  sg13_lv_nmos w=1u l=0.13u   $ IC 80.9  L 0.13  ID 320u  400 fF load
xp15  phi1      main1_n   vdd       vdd  sg13_lv_pmos w=2u l=0.13u   $ IC 62.5  L 0.13  ID 300u  400 fF load
xn16  phi2e     early2_n  vss       vss  sg13_lv_nmos w=0.5u l=0.13u $ IC 80.9  L 0.13  ID 160u  200 fF load, early fall
xn16b phi2e     main2_n   vss       vss  sg13_lv_nmos w=0.5u l=0.13u $ IC 80.9  L 0.13  ID 160u  200 fF load
xp16  phi2e     early2_n  phi2e_a   vdd  sg13_lv_pmos w=2u l=0.13u   $ IC 35.4  L 0.13  ID 170u  series pull-up
xp16b phi2e_a   main2_n   vdd       vdd  sg13_lv_pmos w=2u l=0.13u   $ IC 35.4  L 0.13  ID 170u  rises with phi2
xn17  phi2      main2_n   vss       vss  sg13_lv_nmos w=1u l=0.13u   $ IC 80.9  L 0.13  ID 320u  400 fF load
xp17  phi2      main2_n   vdd       vdd  sg13_lv_pmos w=2u l=0.13u   $ IC 62.5  L 0.13  ID 300u  400 fF load
xn18  phi2b     phi2      vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 71.7  L 0.13  ID 85u  100 fF load
xp18  phi2b     phi2      vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u $ IC 64.6  L 0.13  ID 93u  100 fF load

* comparator clock
* phic falls with the early tap, so it is low before phi1 falls.
xn19  phic      early1_n  vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 72.5  L 0.13  ID 86u  falls with phi1e
xn20  phic      late1_n   vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 72.5  L 0.13  ID 86u  held low until late tap
xp19  phic      late1_n   phic_a    vdd  sg13_lv_pmos w=1.2u l=0.13u $ IC 21.2  L 0.13  ID 61u  50 fF load
xp20  phic_a    early1_n  vdd       vdd  sg13_lv_pmos w=1.2u l=0.13u $ IC 21.2  L 0.13  ID 61u  50 fF load

* ----------------------------------------------------------------------------
* Static controls
* ----------------------------------------------------------------------------
* reset
xn21  rst_n     int_rst   vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 18.5  L 0.13  ID 22u  int_rst
xn22  rst_n     pd        vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 18.5  L 0.13  ID 22u  pd
xp21  rst_n     pd        rst_a     vdd  sg13_lv_pmos w=0.6u l=0.13u $ IC 13.9  L 0.13  ID 20u  series pull-up
xp22  rst_a     int_rst   vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u $ IC 16    L 0.13  ID 23u  series pull-up
xn23  rst       rst_n     vss       vss  sg13_lv_nmos w=0.4u l=0.13u $ IC 94.8  L 0.13  ID 150u  150 fF load
xp23  rst       rst_n     vdd       vdd  sg13_lv_pmos w=0.8u l=0.13u $ IC 83.3  L 0.13  ID 160u  150 fF load

* input selects
* selt is taken as NOR(seln, pd), which equals test_sel and not pd.
xn24  seln      test_sel  vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 92.7  L 0.13  ID 110u  test_sel
xn25  seln      pd        vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 92.7  L 0.13  ID 110u  pd
xp24  seln      pd        seln_a    vdd  sg13_lv_pmos w=0.6u l=0.13u $ IC 40.3  L 0.13  ID 58u  100 fF load
xp25  seln_a    test_sel  vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u $ IC 40.3  L 0.13  ID 58u  100 fF load
xn26  selt      seln      vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 30.4  L 0.13  ID 36u  seln
xn27  selt      pd        vss       vss  sg13_lv_nmos w=0.3u l=0.13u $ IC 92.7  L 0.13  ID 110u  pd
xp26  selt      pd        selt_a    vdd  sg13_lv_pmos w=0.6u l=0.13u $ IC 38.2  L 0.13  ID 55u  100 fF load
xp27  selt_a    seln      vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u $ IC 38.2  L 0.13  ID 55u  100 fF load

.ends clkgen
