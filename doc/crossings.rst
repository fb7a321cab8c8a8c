.. ----------------------------------------------------------------------------
.. crossings.rst  Block benches at the crossings of the ranges
.. ----------------------------------------------------------------------------

==================================
Hoopoe-Delta crossing runs
==================================

1. Runs
=======

The signed-off corners pair slow transistors with the low supply and cold,
and fast transistors with the high supply and heat. The block benches were
also run once at the crossings that the specification's ranges allow, with
``make crossings`` (``bench/crossings.toml``, ``signoff sim`` with the
schematics and estimated wire loads) on 2026-12-25. The corners are listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - rppd and cmim
   * - ``ss_cold_low``
     - ss
     - 1.08
     - -40
     - wcs
   * - ``ff_hot_low``
     - ff
     - 1.08
     - 85
     - bcs
   * - ``ss_hot_high``
     - ss
     - 1.32
     - 85
     - wcs
   * - ``ff_passives_wcs``
     - ff
     - 1.32
     - 85
     - wcs
   * - ``ss_passives_bcs``
     - ss
     - 1.08
     - -40
     - bcs

2. Results
==========

Every bench ran to its end at every crossing and no block stopped working.
The table below gives the main figure of each block. The whole-core benches
were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - ss_hot_high
     - ff_passives_wcs
     - ss_passives_bcs
   * - ``clkgen.nonoverlap_ns``
     - 16.6
     - 9.45
     - 13.2
     - 11.9
     - 12.7
   * - ``clkgen.early_lead_ns``
     - 5.52
     - 3.27
     - 4.69
     - 4.5
     - 3.96
   * - ``clkgen.phase_min_ns``
     - 226
     - 234
     - 230
     - 231
     - 230
   * - ``clkgen.pd_ok``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``clkgen.logic_ok``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``swboot.ron_max_sig``
     - 891
     - 788
     - 543
     - 497
     - 1016
   * - ``swboot.oxide_max_v``
     - 1.16
     - 1.09
     - 1.33
     - 1.33
     - 1.17
   * - ``swboot.excursion_max_v``
     - 0.155
     - 0.0748
     - 0.0936
     - 0.079
     - 0.158
   * - ``switches.input_ohm``
     - 412
     - 366
     - 254
     - 234
     - 456
   * - ``switches.sample2_ohm``
     - 1298
     - 1119
     - 693
     - 618
     - 1564
   * - ``switches.cmfb_ohm``
     - 2045
     - 1542
     - 849
     - 728
     - 2638
   * - ``switches.fixed_vref_ohm``
     - 1969
     - 1470
     - 1070
     - 937
     - 2115
   * - ``comparator.t_dec_ns``
     - 1.8
     - 1.08
     - 1.16
     - 0.791
     - 1.8
   * - ``comparator.resolves``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``comparator.excursion_max_v``
     - 0.144
     - 0.132
     - 0.172
     - 0.16
     - 0.144
   * - ``bias.ib1_ua``
     - 9.77
     - 10.2
     - 10
     - 10.3
     - 9.77
   * - ``bias.ib2_ua``
     - 2.06
     - 2.94
     - 2.35
     - 2.97
     - 2.06
   * - ``dividers.vtest_mv``
     - 124
     - 124
     - 124
     - 124
     - 124
   * - ``dividers.vcmi_v``
     - 0.35
     - 0.35
     - 0.35
     - 0.35
     - 0.35
   * - ``ota1_dc.gain_db``
     - 63.1
     - 60.1
     - 60.9
     - 60.1
     - 63.1
   * - ``ota1_dc.vsd_margin_mv``
     - 200
     - 167
     - 114
     - 128
     - 200
   * - ``ota1_dc.flicker_v2``
     - 5.23e-11
     - 7.29e-11
     - 8.49e-11
     - 7.38e-11
     - 5.23e-11
   * - ``ota1_loop.pm_deg``
     - 85.2
     - 66
     - 73.6
     - 74.5
     - 74.9
   * - ``ota1_loop.cm_pm_deg``
     - 69.4
     - 58.4
     - 64.5
     - 64
     - 63.7
   * - ``ota1_loop.gbw_mhz``
     - 21.7
     - 19.4
     - 15.8
     - 16.1
     - 26.5
   * - ``ota2_loop.pm_deg``
     - 91
     - 77.6
     - 82.6
     - 83.3
     - 83.6
   * - ``ota2_loop.cm_pm_deg``
     - 69.4
     - 54.6
     - 62.7
     - 61.2
     - 63.4
   * - ``powerdown.i_pd_ua``
     - 0.0802
     - 0.443
     - 0.0865
     - 0.535
     - 0.0757
   * - ``model.ota1_beta``
     - 0.754
     - 0.739
     - 0.76
     - 0.756
     - 0.735
   * - ``model.ota1_gbw_mhz``
     - 21.3
     - 19.6
     - 15.7
     - 16.3
     - 26
   * - ``model.sndr_db``
     - 88.5
     - 86.5
     - 86.5
     - 86.8
     - 87.5

3. Observations
===============

No crossing case missed a row of the specification or a limit of the design
notes, so no case was added as a row. Fast transistors at the low supply
give the shortest non-overlap (9.5 ns) and slow transistors hot at the high
supply the lowest OTA1 bandwidth (15.7 MHz, beta·GBW of 11.9 MHz against the
9 MHz the settling needs). The boot cells' largest oxide voltage tracks the
supply (1.33 V at 1.32 V), and their largest node excursion beyond a rail
is 0.16 V, at the bottom plate of a switch whose input sits at VSS.

4. OTA1 benches after the split
===============================

The pair's headroom and the flicker noise by device group were first
printed by ``ota1_dc``; they are now printed by ``ota1_devices`` on OTA1's
schematic, and ``ota1_dc`` prints only what is read at OTA1's pins, with
its output loop closed at AC as well (design notes 6.14). Both benches were
rerun at the five crossings with ``signoff sim bench/crossings.toml ota1_dc
ota1_devices`` on 2026-12-26 (commit 736bcc2 with ``bench/ota1_devices.sp``
reading the headroom at all three output levels, as committed after it).
The gain, ``flicker_v2`` and the headroom are those of the table above to
the printed digits.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - ss_hot_high
     - ff_passives_wcs
     - ss_passives_bcs
   * - ``ota1_dc.gain_db``
     - 63.06
     - 60.12
     - 60.90
     - 60.14
     - 63.06
   * - ``ota1_dc.flicker_v2``
     - 5.23e-11
     - 7.29e-11
     - 8.49e-11
     - 7.38e-11
     - 5.23e-11
   * - ``ota1_devices.vsd_margin_mv``
     - 200.4
     - 166.8
     - 114.5
     - 127.9
     - 200.4
   * - ``ota1_devices.noise_pair_v2``
     - 4.01e-11
     - 5.62e-11
     - 6.61e-11
     - 5.71e-11
     - 4.01e-11
   * - ``ota1_devices.noise_load_v2``
     - 1.21e-11
     - 1.64e-11
     - 1.85e-11
     - 1.64e-11
     - 1.21e-11

5. Model bench on simulated capacitors
======================================

The model bench now takes each capacitor from an AC run of the kit's
cap_cmim at the corner and measures the comparator's delay through the
clock generator (design notes 7.3). It was rerun at the five crossings with
``signoff sim bench/crossings.toml model`` on 2026-12-26 (commit a8ffd55).
The SNDR moved by at most 0.5 dB from the table above, within the spread of
one noise realisation, and no case missed a row.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - ss_hot_high
     - ff_passives_wcs
     - ss_passives_bcs
   * - ``model.cs1_pf``
     - 2.212
     - 1.813
     - 2.213
     - 2.213
     - 1.812
   * - ``model.comparator_delay_ns``
     - 36.5
     - 22.0
     - 30.4
     - 27.9
     - 27.9
   * - ``model.transfer_ns``
     - 220.8
     - 230.6
     - 225.4
     - 227.1
     - 226.4
   * - ``model.ota1_gbw_mhz``
     - 21.3
     - 19.6
     - 15.7
     - 16.3
     - 26.0
   * - ``model.ota1_flicker_v2``
     - 2.19e-11
     - 3.05e-11
     - 3.55e-11
     - 3.09e-11
     - 2.19e-11
   * - ``model.sndr_db``
     - 88.47
     - 86.18
     - 86.55
     - 86.64
     - 87.98

6. OTA2's bias mirror and the loop benches' phase
=================================================

``bias.ib2_ua`` above ran 2.06 to 2.97 uA, 17 % under and 19 % over its
2.5 uA: the 0.32 um wide mirror device carried a narrow-width error. The
mirror and its cascode are now stacks of the reference's fingers, the
bias bench loads each output with a copy of its OTA's reference diode, and
the OTA2 benches take their current from the bias cell (design notes 9.2).
``signoff sim bench/crossings.toml bias ota2_loop`` (2026-12-26, this
circuit) gave the figures below. At ``ff_hot_low`` the common-mode phase
margin printed 413.8 degrees: the unwrapped phase of that run started a
turn away, so the margin was a turn too large. Both loop benches now take
the margin modulo 360 degrees (design notes 9.3), and ``signoff sim
bench/crossings.toml ota1_loop ota2_loop --corner ff_hot_low`` gave 53.8
degrees for OTA2 and 58.4 for OTA1 there. Every other margin in the
table of section 2, in the runs below and in the CI run of commit 9ee6f44
at tt, slow and fast lay between 50 and 100 degrees.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - ss_hot_high
     - ff_passives_wcs
     - ss_passives_bcs
   * - ``bias.ib1_ua``
     - 9.82
     - 10.20
     - 10.06
     - 10.29
     - 9.82
   * - ``bias.ib2_ua``
     - 2.529
     - 2.540
     - 2.548
     - 2.550
     - 2.529
   * - ``ota2_loop.pm_deg``
     - 98.6
     - 83.9
     - 89.5
     - 89.9
     - 90.8
   * - ``ota2_loop.cm_pm_deg``
     - 66.2
     - 53.8
     - 61.4
     - 60.4
     - 59.1
