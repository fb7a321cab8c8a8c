.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=====================================
Hoopoe-Delta design review findings
=====================================

1. Findings of the first review
===============================

The plan was reviewed before any design work by working concrete cases
through it by hand. Each finding below names its failing case, its
severity, the fix carried into the design and the bench or run that covers
it. Benches are named as in ``signoff/dsm.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The fixed unit of Cs1 at VSS puts the first virtual ground near
       0 V (-0.06 V at fast), so the PMOS pair leaves saturation.
     - blocker
     - The fixed unit goes to VDD through a PMOS, and VCMI = (7/12)·VREF
       comes from an rppd divider.
     - Rows ``ota1_vsd_margin`` (the pair's VSD - VDSsat at the plan's
       Vx, ``ota1_devices``) and ``vcmi_level`` (``dividers``) at every
       corner; ``ota1_dc`` and ``ota1_loop`` bias the pair at the plan's
       Vx for their rows.
   * - R2
     - The non-DAC units of Cs2 had no phi2 level, and VSS or VDD kills
       OTA2.
     - serious
     - Those units go to VREF through vrefboost-gated NMOS switches.
     - Rows ``switch_fixed_vref`` (the vrefboost-gated switch to VREF)
       and ``ota2_pm`` (OTA2 biased at Vx = 0.25 V) at every corner; the
       whole-core count rows (in ``signoff/pending``) show that OTA2
       works in the loop.
   * - R3
     - A short-channel second stage drives the PMOS pair into triode.
     - serious
     - Second stage and first-stage loads use L of 0.5 um or more (the
       loads use 4 um).
     - Row ``ota1_vsd_margin`` (``ota1_devices.vsd_margin_mv``, at least
       50 mV) at every corner, on the schematic.
   * - R4
     - SC CMFB transmission gates sit in their dead band at slow.
     - serious
     - No transmission gate between 0.35 V and VDD - 0.35 V. CMFB
       switches are bootstrapped, and Cr is at least Cs/4.
     - Rows ``switch_input`` to ``switch_vg`` (each switch kind at -3, 0
       and +3 sigma of threshold, ``switches``), ``startup``,
       ``ota1_cm_pm`` and ``ota2_cm_pm`` at every corner.
   * - R5
     - The count could start before the analog had started.
     - serious
     - The logic holds INT_RST for 64 clocks after PD falls.
     - ``startup`` (within 24 us) and the count benches in the tester's
       order.
   * - R6
     - Raising TEST_EN after the RST_N pulse counted the wrong mode.
     - serious
     - A change of the retimed TEST_EN restarts a 32-clock hold.
     - ``logic`` checks the hold; the pin-sequence bench (``make pinseq``)
       raises TEST_EN after the pulse at slow on transistors.
   * - R7
     - Two RST_N synchronisers could release the integrators and the count
       window a cycle apart.
     - serious
     - One synchroniser in dsm_test drives INT_RST and opens the window
       from the same edge.
     - ``agreement``, with the model started from the same edge.
   * - R8
     - CI time: five transfer levels in one process reached the run limit.
     - blocker
     - Four transfer levels run as four parallel ngspice processes, and no
       step limit below 5 ns is set.
     - ``transfer``; the CI wall time and the longest run are recorded in
       the README.
   * - R9
     - Settling at 60 degrees of phase margin was estimated with a
       single-pole formula.
     - serious
     - OTA1 aims at 65 to 75 degrees in the phi2 configuration and
       beta·GBW of at least 9 MHz at every corner.
     - ``settling`` and ``ota1_loop`` at every corner.
   * - R10
     - The 8-bit cycle counter wrapped and TEST_PASS was a pulse.
     - minor
     - A done flop freezes both counts and holds TEST_PASS.
     - ``logic``.
   * - R11
     - The bootstrapped-switch stress rule could not hold as written.
     - minor
     - The rule is gate-to-channel and junction voltages within VDD.
     - Rows ``swboot_oxide``, ``swboot_oxide_boost`` and
       ``swboot_excursion`` (``swboot``, inputs from VSS to VDD) at every
       corner.
   * - R12
     - kT/C at 85 C used the typical capacitor.
     - minor
     - The noise budget is quoted at the fast corner.
     - ``model`` reads the capacitor values at each corner.

2. Findings of the second review
================================

The second review read the plan and the specification again. Its case
below held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The start-up hold began only on a retimed PD fall. With PD tied low
       and a RST_N pulse, or with PD pulsed while CLK was stopped, the
       window opened before the OTAs were ready.
     - serious
     - RST_N low or PD high now sets the retimed stop and the 64-clock
       hold asynchronously, and both are released through the one
       synchroniser.
     - ``logic`` (both cases)

3. Findings of the review of the first cut
==========================================

The landed first cut was read and its core decks were rerun at tt before
the corners were closed. The findings below are numbered C1 to C10, and the
design notes (section 5) give the figures of each repair.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The whole-core transients stopped at the phase starts. The early
       phases led at both edges, so bottom plates floated while their top
       plates moved, and Newton trials carried the boot cells' small
       internal nodes volts outside the rails.
     - blocker
     - Early phases lead at the fall only. The boot cells' discharge node
       is driven in both phases by a local inverter, and every inner node
       carries an estimated wire load. The output reset switch closes in
       phi1 only. Every bench runs with gear, reltol = 1e-4 and trtol = 1
       (no 10 fF on every node), and VREF comes through the 50 Ohm bench
       source. Design notes 5.1, 5.3, 5.7 and 5.9 give the runs.
     - Rows ``clkgen_early_rise``, ``clkgen_early_lead``,
       ``clkgen_nonoverlap``, ``swboot_excursion`` and
       ``comparator_excursion`` at every corner; the whole-core benches at
       tt, slow and fast (``power``, ``startup``, ``settling`` in CI; the
       count benches in ``make core``).
   * - C2
     - The boost PMOS of ``swboot`` and ``vrefboost`` had about 2·VDD
       across its gate oxide.
     - serious
     - Its gate is held at VDD while off and follows the input while on,
       driven from an on control that leads off at both edges.
     - Rows ``swboot_oxide`` and ``swboot_oxide_boost`` (at most 1.6 V,
       the kit's limit for sg13_lv devices) at every corner, inputs from
       VSS to VDD.
   * - C3
     - The settling figure could not fail on a wrong end value.
     - serious
     - The step must end within 1 % of its expected size from the level at
       the start of phi2, or no figure is given.
     - ``settling`` and ``tests/test_measure.py`` (a short step, a level
       that never moves and a step of the wrong sign must fail).
   * - C4
     - The start-up bench ran two cores on one bias source and lost its
       high-rail start under the supply ramp.
     - serious
     - Each rail start is its own run with its own sources, the supply is
       up within 1 ns with PD high, and the output levels at PD fall are
       printed.
     - Rows ``startup`` and ``startup_cm1_high``, ``startup_cm2_high``,
       ``startup_cm1_low`` and ``startup_cm2_low`` (the output levels at PD
       fall) at every corner. The
       repaired bench found the output common modes off VCMO at the end of
       the record (design notes 5.11) until OTA2's load bias and CMFB
       charge were mended (design notes 5.12).
   * - C5
     - The CMFB control node floated in power-down, so 66 uA flowed with
       PD high.
     - serious
     - A PMOS holds cmc at VDD while PD is high, in both OTAs.
     - ``powerdown`` and the project's own row ``pd_current`` (at most
       1 uA at every corner).
   * - C6
     - The model missed 80 dB at fast on OTA1's in-band noise.
     - serious
     - The noise was the input pair's gate-current shot noise integrated
       on the capacitive virtual grounds of the noise run. The model now
       reads OTA1's noise with both grounds held. OTA1 is unchanged.
     - Row ``sndr`` (``model``) at every corner, with OTA1's noise read
       from its noise run at the same corner.
   * - C7
     - ``ota1_dc`` printed gain and offset when its operating point failed.
     - minor
     - Both are withheld unless every level landed.
     - Rows ``ota1_gain``, ``ota1_gain_mismatch`` and ``ota1_offset``
       (``ota1_dc``): a withheld figure fails its row.
   * - C8
     - The count decks printed a count of 0 after an aborted run.
     - minor
     - No figure is printed unless the transient reached its end and the
       window closed before the read-back.
     - ``testmode``, ``convert``, ``transfer``, ``pinseq``.
   * - C9
     - The power bench ran as a command bench because of a heap error
       seen only under signoff.
     - minor
     - The cause was not found. The full deck later ran to its end as a
       plain deck under signoff with no error (finding D4). It is a command
       bench again, now so that CI simulates the schematic, whose run is
       43 % shorter (design notes 9.9), not because of the heap error.
     - Row ``power`` at tt.
   * - C10
     - CI time with every core run going through.
     - serious
     - Start-up stops 8 us past its limit and benches save only the vectors
       they read. The agreement figure now comes from the test-mode run,
       and the count runs end two clocks after the count is latched. A
       count run still takes about an hour of one core at tt and about 100
       minutes at slow, because every faster setting tried stopped at some
       corner (design notes 8.3).
     - The bench table and the CI wall time in the README, and finding D1.

4. Findings of the review of the corners and the drawn integrator
==================================================================

The landed project was reviewed again after the corners, the drawn first
integrator and the model were in. Its findings are numbered D1 to D9. D1,
D2, D3 and D5 concern the whole-core runs and are answered in design notes
section 8. D4 and D6 to D9 concern the power deck, the block rows, OTA2's
bias and the comments, and are answered in design notes section 9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - No whole-core count row is measured in CI. One count run takes 75
       to 139 minutes of one core, and thirteen were due.
     - blocker
     - One test-mode run gives the test count, TEST_PASS and the agreement,
       and the runs end two clocks after the count is latched (5 %
       shorter). Three attempts at a faster setting (looser truncation,
       wire loads on every node, step guards) each stopped at some corner
       (design notes 8.3), so the present setting stays, and one count run
       still takes about an hour of one core at tt on a quiet machine and
       100 minutes or more beside CI's other runs. The count rows are not
       measured in CI: they are ``make core`` runs and stay in
       ``signoff/pending`` with their figures. Unresolved.
     - ``make core``; the bench table in the README.
   * - D2
     - At slow with the CI's setting, test mode after a 20 ns RST_N pulse
       stopped at 13.2 us and test mode with a 45 % clock duty at 27.3 us.
     - serious
     - Not reproduced: both stimuli ran through at slow in scratch reruns
       of the review's pin times, with only a few bounded trial excursions
       in the negative DAC switch's boot cell. No circuit change was made.
       The pin-sequence bench runs eight sequences and duties at slow with
       the present setting, and all eight ran through (design notes 8.2).
       Under every looser setting tried the runs stopped at a phase edge,
       which is why the count runs keep the present setting.
     - ``make pinseq`` (``bench/pinseq.toml``): eight pin sequences and
       clock duties at slow, with counts of 160 at 45 % and 55 % duty.
   * - D3
     - The test-mode bench raised TEST_EN after the RST_N pulse, while the
       test-count row names the tester order.
     - minor
     - The test-mode bench runs the tester order, runs the model from the
       same reset edge and prints the count, TEST_PASS and the count
       difference; the agreement bench is gone. TEST_EN raised after the
       pulse stays in the logic bench and the pin-sequence bench.
     - ``testmode`` (rows test_count, test_pass and agreement), ``logic``.
   * - D4
     - The power deck's 'tool:' row had not been rechecked on the full
       deck.
     - minor
     - The full deck ran to its end as a plain deck under signoff with no
       error (78 minutes, extracted integ1, design notes 9.7), and the
       'tool:' row is gone. On the extracted integ1 the deck was CI's
       longest run and put CI over its time, so CI now runs it on the
       schematic as a command bench, and ``make core`` on the extracted
       integ1 (design notes 9.9).
     - Row ``power`` at tt (schematic, in CI); bench ``power`` of
       ``bench/core.toml`` (extracted integ1, ``make core``).
   * - D5
     - The settling bench spent 64 of its 70 cycles in reset.
     - minor
     - The reset hold is 40 cycles, 18.4 us after PD falls, where the
       start-up bench is ready within 14 us at every corner.
     - ``settling`` at tt, slow and fast in both configurations; design
       notes 8.4.
   * - D6
     - The first integrator kicks the wrong way at the start of phi2.
     - minor
     - Explained, no circuit change (design notes 9.5): the DAC units'
       bottom-plate step reaches the virtual grounds through Cs faster
       than OTA1's loop answers, and Cint carries the jump to the outputs;
       at slow the output is back at its starting level 32 ns into the
       129 ns settling time.
     - Row ``settling`` at tt, slow and fast.
   * - D7
     - Many block figures are printed and judged by no row.
     - serious
     - Rows of the project's own configuration on every block figure that
       this table names, each limit with its reason (design notes 9.1),
       and a planted fault (a tenth of clkgen's main delay resistors)
       that ``clkgen_nonoverlap`` catches. The "covered by" column above
       names rows.
     - Rows ``clkgen_*``, ``swboot_*``, ``switch_*``, ``comparator_*``,
       ``bias_ib1``, ``bias_ib2``, ``test_level``, ``vcmi_level``,
       ``ota1_vsd_margin`` and ``startup_cm*`` at every corner; the fault
       ``tests/faults/nonoverlap_slip.patch``.
   * - D8
     - OTA2's bias is 2.07 to 2.97 uA where 2.5 uA is designed.
     - moderate
     - The 2.5 uA mirror and its cascode are stacks of the reference's
       fingers: 2.529 to 2.552 uA at tt, slow, fast and the five
       crossings. The bias bench loads the outputs with the OTAs' own
       reference diodes and the OTA2 benches take their current from the
       bias cell (design notes 9.2).
     - Rows ``bias_ib2`` and ``bias_ib1`` (within 5 %), ``ota2_pm`` and
       ``ota2_cm_pm`` at every corner.
   * - D9
     - Comments that contradict their devices.
     - minor
     - Each comment now states what its device does, from a run named in
       design notes 9.4 and 9.6: the sign of ``early_rise_ns`` (design
       notes 5.1), clkgen's delay taps, VREF at the phase starts in
       dsm_core, the enable switches of testdiv and vcmi (158 Ohm at tt,
       183 at slow) and the level of ib and the CMFB control node in both
       OTAs (0.58 V at slow to 0.98 V at fast).
     - The comments; no row.
