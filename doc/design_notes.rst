.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=============================
Hoopoe-Delta design notes
=============================

Each note below records a failure met while the blocks were designed and
simulated, its cause and the fix that is now in the design.
All figures are from the schematic. Those in sections 1 to 3 come from the
block benches, run with ``signoff sim`` at the corner named, while each
block was designed. Those in section 4 come from scratch ngspice runs of
the core decks and from the clean-clone CI run named in 4.5. Section 5
covers the repairs made after the first cut, with figures from
``signoff sim`` runs of the benches named there.

1. OTAs
=======

1.1 Common-mode loop sign
   Driving the first-stage NMOS load gates from the CMFB control node gave
   positive common-mode feedback, because the second stage inverts. The
   control node now drives a small PMOS that feeds the load diode, which
   adds the missing inversion.

1.2 Load flicker noise
   With a fixed load current the loads' input-referred flicker noise falls
   as 1/L², so loads of 2 um or less outweighed a 180 um² input pair. The
   first-stage loads use L = 4 um.

1.3 Floating nodes in DC benches
   The plates between open CMFB switches float, so operating points failed
   at slow and after small edits, and ngspice fell back to a transient
   start without saying so. The OTA benches set ``gshunt=1e-12`` and print
   ``op_ok``, their own convergence check.

1.4 Gate leakage of the input pair
   Biasing the virtual grounds through 1 GOhm moved them by 90 mV, which is
   about 90 pA of gate leakage per side into the 180 um² pair at tt. The
   benches hold the inputs through a 1 MH choke instead. In the integrator
   the same leakage only moves the settled virtual ground, by
   I/(fclk·Cs1), about 20 uV.

1.5 Output common-mode error
   Channel-length modulation between the fixed bias PMOS and the diodes
   left 12 mV of output common-mode error at slow. The control PMOS now
   carries a larger share of the load-diode current (1.5 uA) and the fixed
   PMOS was trimmed, which brings the error within 2.5 mV.

2. Comparator
=============

2.1 Hysteresis
   The SR latch loaded the StrongARM outputs unequally, depending on the
   state it held, which gave about 6 mV of hysteresis. Two inverters per
   side now isolate the core from the latch.

2.2 Offset
   The cross-coupled NMOS pair (1 um x 0.13 um) contributed nearly as much
   offset as the input pair, for 8.5 mV sigma. The input pair is now
   5.35/0.3 and the cross-coupled NMOS 2.06/0.3, for 4.3 mV sigma over 20
   samples at tt.

2.3 Kickback
   The tail switch's fast edge kicked 60 mV of common mode onto the inputs
   through the 1 kOhm bench source. A 0.5 um tail switch brought it to
   37 mV, which settles within 3 ns.

3. Clock generator
==================

3.1 Slow output edges
   Output inverters driven straight from the RC delay nodes gave 5.9 ns
   edges and only 0.6 ns of phic delay. NOR start gates with a small
   restoring inverter ahead of each driver give 1.7 ns edges.

4. Core and benches
===================

4.1 No DC operating point
   The switched-capacitor core has floating nodes in every phase, so the
   operating point of the whole modulator failed and became a transient
   start with metastable latches. The core benches ramp the supply from
   zero with PD high and start the transient with ``uic``, which is the
   power-up the count benches need anyway.

4.2 Time step too small at VREF
   With the trapezoidal method the core stopped at the first clock edges
   after PD fell (time step too small at ``vref``). All core runs use
   ``method=gear``.

4.3 Simulation time
   The first full core took about 3 ms for each Newton iteration and about
   1,700 iterations a clock cycle, so a count run of 330 cycles would have
   taken over 30 minutes. Three changes cut it: the bootstrapped switch
   lost its own enable NAND (one shared gate per switch group drives the
   ``off`` input of every switch in it), the CMFB switches at the control
   node, ib and VCMO became NMOS switches on shared VREF + VDD gate phases
   (only the output-side switches stay bootstrapped), and ``xtrtol`` is set
   to 7, because ngspice otherwise cuts ``trtol`` to 1 wherever the d_cosim
   bridges are present.

4.4 Cells with helper subcircuits
   signoff takes only the subcircuit named after a listed cell from its
   file, so gates defined beside ``swboot`` were missing from the decks.
   Every gate the switches use is a cell of its own (``swnand``,
   ``swinv``, ``nor2x1``).

4.5 Time step too small
   With the whole core, ngspice stopped at a phase edge, 18 to 20 ns after a
   clock edge, with "timestep too small" and node ``vref`` named, at random
   times between 1.5 and 54 us. The integrators alone failed the same way,
   so neither the comparator nor the logic bridges caused it. Tighter
   tolerances (reltol 1e-4 or 3e-4), 1 Ohm between VREF and each block,
   ideal resistors in place of the rppd dividers and a plain capacitor in
   place of the cmim model each moved the stop to another time but none
   removed it. First-order integration and a looser truncation-error test
   (trtol 20 or 50) only moved it later, to just after INT_RST released the
   integrators. What removed it was holding VREF by an ideal source at the
   pin: the same 60 us test-mode run that stopped at 37 us with the 50 Ohm
   bench source ran through with the ideal one, at 130 to 170 time points a
   cycle. The core benches therefore drive VREF from an ideal source (the
   on-chip 10 pF decoupling stays), and every run uses gear with trtol = 20
   (xtrtol where the d_cosim bridges are present) and ngspice's ``cshunt``,
   10 fF from every node to ground as an estimated wire load. The stop then
   moved to the other nodes that a bench source feeds through a resistor
   (ibias through 1 MOhm, vinp through 1 kOhm). In the clean-clone CI run
   of 2026-12-25 the whole-core runs went through at the fast corner only
   (test count 161, convert 160, start-up 10.8 us, model difference 1) and
   stopped at tt and slow, the closest at 155.5 us in the test-mode run,
   with the window closing near 163 us. The runs are repeatable: the same
   deck stops at the same time. Why a solved node fed through a resistor
   makes the step control fail was not found, and the plan's 50 Ohm
   reference source is not simulated (listed in signoff/pending).

4.6 Virtual-ground reset switch miswired
   The NMOS that shorts the two virtual grounds during reset was written
   with its gate and source exchanged (``sip sin rst``), so in reset it fed
   current from the reset line into one virtual ground, the outputs sat 56 mV
   apart at 0.43 V common mode, and after release it leaked the virtual
   ground towards the low reset line. The instance reads ``sip rst sin`` in
   both integrators.

5. Repairs after the first cut
==============================

5.1 Early phases leading at both edges
   phi1e and phi2e rose about 5 ns before their main phases, so the top
   plates were switched while every bottom-plate switch was open, and the
   bottom plates were pushed past the rails (1.34 V at tt). Each early
   phase is now a NOR of the early and main taps' inverted outputs, so it
   rises with its main phase and leads only at the fall. The ``clkgen``
   bench gives ``early_rise_ns`` of 0.15 to 0.21 ns over the corners and
   an early lead at the fall of 3.6 to 6.4 ns. The figure is phi1's rise
   minus phi1e's (and the same for phi2), so phi1e still rises that much
   before phi1: the NOR's own delay, against the 3 to 6 ns lead at the fall
   that it replaced.

5.2 Boost PMOS gate at VSS
   The boost PMOS of ``swboot`` and ``vrefboost`` had its gate on the off
   control, so in the on phase its oxide saw v(in) + VDD, up to 2.6 V.
   Its gate now sits at VDD while off, is pulled to the bottom plate when
   the switch turns on, and then follows the input through an NMOS gated
   by the boosted gate. This needs an on control that leads off at both
   edges, which the group gates now give (``swnand`` has both outputs, and
   the phase itself is the on control of ``swinv`` groups). The ``swboot``
   bench prints the largest oxide voltage of every device and of the boost
   PMOS alone over inputs from VSS to VDD.

5.3 Floating discharge node
   The cascode node between the gate discharge devices floated while the
   switch was on. A first repair discharged the gate straight into the on
   control, which coupled every boosted gate of a group into one shared
   line, and Newton trials then carried whole clock lines volts outside
   the rails (phi1 at -1.8 V at slow, seen with a diagnostic build of the
   PSP source). The cascode now discharges into a local inverter of off,
   so the node is driven in both phases and each gate discharges into its
   own switch.

5.4 Options that made the block benches wrong
   The core options (gear, trtol = 20, 10 fF on every node) applied to
   every bench. With them the comparator bench found a 3.1 mV offset with
   no mismatch and failed its 1 mV resolution check. ``signoff/dsm.toml``
   now sets gear with reltol = 1e-4 for every bench, with which the
   comparator bench gives an offset below 1 uV and resolves 1 mV, and the
   boot cells reach 2.16 V of gate at tt instead of 1.84 V.

5.5 Gate current read as flicker noise
   The model gave 77.9 dB at fast because OTA1's noise, read at the
   capacitive virtual grounds of the phi2 load, held 4.2e-10 V^2 of the
   input pair's gate-current shot noise (400 pA a device at 85 C)
   integrated on those capacitors, which the fit counted as flicker.
   A per-device read of ``.noise`` in ``ota1_dc`` showed the pair's true
   flicker at 5.7e-11 V^2 and the loads' at 1.6e-11 V^2. In the switched
   integrator that current only adds charge each period, about 2e-13 V^2
   referred to the input, so the model's noise run now holds both virtual
   grounds. The model then gives 87.1, 88.5 and 86.2 dB at tt, slow and
   fast with OTA1 unchanged.

5.6 Power-down current through the CMFB control node
   Every switch at the CMFB control node is open in power-down, so cmc
   floated low and the CMFB PMOS fed the load diode (66 uA at tt). A PMOS
   now holds cmc at VDD while PD is high. The ``powerdown`` bench gives
   0.12, 0.10 and 0.55 uA at tt, slow and fast.

5.7 Reset switch held on through the hold
   The bootstrapped switch that shorts the integrator outputs in reset was
   held on for the whole 64-clock hold. Its boosted gate leaked down to
   VDD within it, so at slow the switch opened and the first integrator
   left reset with -0.41 V across its outputs (``settling`` at slow, seen
   with the outputs' and the switch's nodes saved). That was why the
   settling step at slow ended at -9 mV in the first cut. The switch now
   closes in phi1 only, gated by ``swnand`` from phi1 and rst, so its boot
   capacitor is recharged in every phi2. In the same run at slow the
   outputs end each reset phi1 within 22 mV of each other.

5.8 CMFB output switches
   The CMFB output switches were scaled to a quarter (k = 0.25), so their
   25 fF boot capacitor lifted the gate only a little over the fixed gate
   load, and the ``switches`` bench gave 1.1 MOhm at slow (-3 sigma of
   threshold). They now use k = 1, which gives 2.0 kOhm there.

5.9 Newton trials outside the rails
   With the repairs above the core runs still stopped with "timestep too
   small" at random edges when the truncation test was loose (trtol of 3
   to 20, with or without 10 fF on every node, gear or trapezoidal, with
   20 or 100 Newton iterations allowed). A diagnostic build of the kit's
   PSP source showed the first trial of each failing step carrying small
   logic nodes (the outputs of the group gates and of the boost cells'
   inverters) 1 to 2 V past a rail as a clock phase switched within a
   long step, and the boot-cell nodes behind them to several volts. The
   kit's PSP has no Newton limiting, and ngspice evaluates its devices at
   the last iterate when it retries a step with a shorter one, so the
   retries start from the runaway and the step is cut to its minimum.
   With trtol = 1 every run went through: the settling bench at slow ran
   in 15 to 18 minutes (132 to 134 ns with trtol of 1 and 2, the KLU and
   Sparse solvers), against stops at 4 to 21 us with trtol = 7. The price
   is about 850 time points and 3,700 Newton iterations a clock cycle
   (``.options acct`` over ten cycles of the settling bench at slow, 11 s
   of one core a cycle), and 16 s a cycle for the whole core at tt, so a
   count run of about 350 cycles takes about 90 minutes. Device evaluation
   is 87 % of that time, and the KLU solver did not change it much.

5.10 Count runs and CI time
   A 12 us convert deck at tt (PD falling at 2 us, about 25 clock cycles)
   took 244 to 261 s of one core: 25,397 time points (6,735 of them
   rejected) and 86,655 Newton iterations, 87 % of the time in device
   evaluation (the core holds 621 instances of the kit's compact models,
   2.6 ms an iteration). About nine time points in ten fall in the 28 ns
   after each clock edge, in six bursts (the phase ends, the early and main
   phase starts, the comparator clock); between the bursts the step sits at
   its 5 ns limit. Runs of the same deck with trtol = 2 and 3 and with
   itl4 = 30 in the options gave the same 25,397 points and 86,655
   iterations: with d_cosim in a deck, ngspice prints "Reducing trtol to 1
   for xspice 'A' devices" and uses trtol = 1 whatever the options say
   (only the control variable xtrtol overrides it, as section 4.3 did, and
   section 5.9 shows those runs stopping). The trapezoidal method at
   trtol = 1 took 187 s (19,003 points), 23 % less, far from the factor of
   about four that the thirteen whole-core count runs need to fit in CI,
   and section 4.2 saw it stop at VREF, so gear stays. These three tries
   (a looser truncation test, the options that ngspice overrides, the
   trapezoidal method) are recorded here; the count rows are run to their
   end by ``make core`` and stay in ``signoff/pending`` for CI.

5.11 Output common mode of the switched-capacitor CMFB
   The first clean-clone CI run with the start-up bench repaired (commit
   85d3013) gave no start-up time at any corner: from either rail both
   integrators came to the same levels within about 10 us, but the output
   common modes, read at the end of phi2, stayed 22 and 46 mV (OTA1 and
   OTA2) above VCMO at tt, 26 and 67 mV at slow and 10 and 14 mV at fast,
   against the 10 mV that the start-up row allows. Three changes were
   tried in 14 us runs of the start-up bench at tt and slow (``signoff sim``
   of scratch copies of commit 85d3013, schematic, 2026-12-25):

   - Cr four times larger (200 and 100 fF): 14 and 33 mV at tt, 18 and
     55 mV at slow.
   - The control-node switches of the CMFB (xs2p, xs2n) on the early phase
     phi1e, so that they open before the output switches and the charge
     that the output switches release stays on Cr, which phi2 refreshes:
     2.2 and 10.6 mV at tt, 6.1 and 33.9 mV at slow. This is now in the
     design, with a phi1e port on both OTAs.
   - With that, OTA2's Cs and Cr doubled: OTA2 at 6.1 mV at tt and 30.1 mV
     at slow; or OTA2's control-node switches narrowed to 0.3 um: 14.4 and
     36.8 mV. Neither is in the design.

   What is left in OTA2 is mostly static. The operating point of
   ``ota2_loop``, whose CMFB is the continuous-time equivalent, puts OTA2's
   output common mode 25 mV above VCMO at slow and 23 mV below it at fast
   (OTA1 within 2.4 and -10.1 mV) in the same CI run. The likely cause,
   not yet shown by a run, is OTA2's load bias: its loads are single 3.2 um
   fingers against a 0.8 um load diode (OTA1's loads repeat the diode's
   3.2 um finger), and the fixed and CMFB feeds of that diode use 0.85 and
   0.9 um fingers against the reference diode's 1.2 um, so narrow-width
   effects can move the mirror ratios with the corner. Redrawing that bias
   from equal fingers is the next step, and until it is done the start-up
   row stays in ``signoff/pending``. In the clean-clone CI run of commit 4032be2, with
   the phi1e change, the start-up bench's full 33 us runs end with OTA1 at
   2.1, 5.9 and -5.5 mV and OTA2 at 10.6, 34.0 and -15.2 mV from VCMO at
   tt, slow and fast. The count figures of ``make core`` come from
   the circuit before the phi1e change (commits c226d8f and 46e1ebf). With
   the change (commit 4032be2), ``make core`` gave 160 and TEST_PASS 1 in
   test mode and for +0.25 FS at tt, slow and fast, and a model difference
   of 1 at tt and slow.

5.12 OTA2's load-bias mirrors and CMFB charge
   The operating point of ``ota2_loop`` with device currents printed
   (``signoff sim`` of a scratch copy of commit 3f82798, schematic,
   2026-12-26) showed the cause named in 5.11. OTA2's 3.2 um loads carried
   4.4, 5.1 and 4.0 times the current of their 0.8 um diode at tt, slow and
   fast against the drawn 4, so the CMFB had to move cmc 25 mV above ib at
   slow and 15 mV below it at fast to hold the load current. The loads and
   their diode now repeat one 0.8 um finger (ten and three fingers), the
   diode's feeds repeat the reference diode's 1.2 um finger (two fixed and
   one under cmc, the same third under CMFB control as before), and the
   second-stage NMOS are widened from 2.5 to 6 um so that the first-stage
   outputs sit nearer the diode's voltage. The static offset of
   ``ota2_loop`` fell to 2.8, 6.2 and -3.9 mV.

   A first version gave the CMFB half of the diode current, which raised
   the common-mode loop gain and dropped OTA2's common-mode phase margin to
   40.5 degrees at fast. The start-up bench still found OTA2's common mode
   12.1 mV (tt) and 12.8 mV (slow) above VCMO, about 7 to 9 mV more than
   the static offset, because the control-node switches release their
   channel charge onto cmc when phi1e falls. OTA2's Cs and Cr were doubled
   to OTA1's values (slow 9.4 mV, fast 1.0 mV, tt 7.6 mV), and a dummy
   switch of half their joint width on phi2's boosted gate now takes that
   charge back for the integrating phase. The start-up bench then gave
   OTA2 at 1.8, 4.3 and -5.8 mV and OTA1 at 2.1, 5.9 and -5.5 mV, ready
   after 13.9, 13.9 and 13.4 us at tt, slow and fast (``signoff sim`` of
   the same scratch copy), so the row leaves ``signoff/pending``.

6. Layout
=========

The notes below come from the first drawings of OTA1's core
(``layout/ota1.py``), the switch and gate cells (``layout/switches.py``) and
the first integrator's capacitor array (``layout/caparray.py``), each checked
with ``signoff run --only drc,lvs,pex`` on a scratch configuration that
lists the cell (2026-12-25, commit cd2af73). The schematics of the switch
cells were compared without their estimated wire-load capacitors, which
LVS refuses.

6.1 Implant gaps between PMOS rows
   PMOS PCells placed 0.5 um apart left gaps in the P+ implant below its
   minimum space (29 pSD.b errors in OTA1's core). One P+ rectangle now
   covers each PMOS row.

6.2 Small Metal2 pads and via ends
   The vdd buses of OTA1's core stopped at the dummies' outer strips, so
   their vias had no Metal2 end margin (M2.c1), and the pads under the ib
   and nb vias were below the minimum Metal2 area (M2.d). The buses run
   0.2 um past the dummies and the pads are 0.6 um wide.

6.3 Input pair too far from a well tie
   The maximal deck found P+ of the input pair more than 20 um from an
   n-well tie (LU.a). An ntap1 strip now runs between the pair row and the
   bias row.

6.4 Buried-layer spacing of the well ties
   The ntap1 PCell draws nBuLay, and a strip and a column of ties 1.02 um
   apart broke NBL.b (1.5 um). The strips end 2.2 um from the columns. In
   the switch cells the same layer near a cell edge would break NBL.c to
   NBL.e against a neighbour, so every well and tie keeps a fixed distance
   from the edges, and all cells were placed mirrored and flipped in two
   abutting rows and run through the kit's main and maximal decks without an
   error.

6.5 Close vias on one track
   Two vias of one net on one track of the boot cells were closer than
   0.22 um (V1.b, M1.b). The second via is now a Metal1 bridge to the first.

6.6 Boot-node capacitance
   The first floorplan of ``swboot`` gave 6.9 fF on the boosted gate and
   5.6 fF on pg against the schematic's estimates of 3 and 2 fF. Moving the
   PMOS gates into the middle channel gave 5.0, 3.5 and 2.7 fF on gate, pg
   and dm. The benches still use the estimates, so the boost with the drawn
   capacitance is not simulated yet.

6.7 Coupling between the integrator outputs
   The vop and von tracks of the capacitor array ran side by side 0.6 um
   apart in every channel, for 168 fF between them. They now run on the
   opposite sides of each channel, which gives 89 fF, and sin and sip are
   3.6 um apart (101 fF).

6.8 Top-level spacing and the dummy ring
   In the first drawing of ``integ1`` (``layout/integ1.py``) a via stack of
   phi1e sat 0.15 um from a top-plate switch's source strip (M1.b), and the
   first extraction showed the array's dummy ring as a net of its own. The
   stack moved 0.1 um, and a Metal4 strap ties the ring to the vss rail of
   each switch row.

6.9 Wiring of the drawn integrator against the estimates
   The schematic carries 20 fF on each virtual ground and 50 fF on each
   output. The extraction of the drawn ``integ1`` (Magic, capacitance only,
   ``signoff extract`` on a scratch configuration at commit c8cd193) gives 382 and 386 fF on sip and sin and 517 and 515 fF on vop and von,
   nearly all of it the array's own routing (315 and 413 fF in the array
   alone), and about 100 fF of each is coupling between the two nets of
   the pair. The top plates (54 fF against 30 fF) and the bottom plates
   (85 and 37 fF against 30 and 10 fF) are closer. The larger virtual-ground
   capacitance lowers the feedback factor of the first integrator by about
   3 % and the larger output load slows its second pole, so the settling,
   gain and loop rows must be rerun on the extracted netlist before the
   drawn block stands in for the schematic.

6.10 Floating substrate ties
   The tie beside the virtual-ground reset NMOS reached vss only through the
   substrate. A Metal5 strap now joins it to both tie rows of OTA1's NMOS
   row inside ``integ1``. A trace of the drawn nets showed that the inner of
   those two rows has no metal path to vss within ``ota1`` itself, so in
   ``ota1`` alone it is tied through the substrate only. That is left as it
   is until ``ota1`` is drawn again for extraction.

6.11 Facing wide lines in the project's rule script
   The first version of ``tools/layout_rules.py`` checked each layer
   against its own wide part and found nothing at 0.59 um between two
   11 um lines. It now takes every close pair on the layer and keeps those
   that run along a wide line for more than the rule's run, and a test case
   holds the two facing lines.

6.12 What the extracted integrator still needs
   The drawn ``integ1`` matches its schematic only when the schematics are
   read without their estimated wire-load capacitors and with the k = 2
   switches written as a cell of their own (``swboot_k2``), so both changes
   must reach ``spice/`` before the drawn cells can stand in the decks. The
   decks include ``integ1`` and ``ota1`` straight from ``spice/``, so those
   blocks must become listed cells with their layouts. ``ota1_dc`` reads
   device quantities by instance name (the pair's VSD - VDSsat and the
   flicker noise of each device), which a flat extraction renumbers, and
   ``ota1_loop`` breaks the common-mode loop between ``ota1_core`` and
   ``ota1_cmfb``, so both benches need a form that works on the extracted
   netlist. Every row is then rerun, and the count rows by ``make core``.

6.13 Extracted OTA1 and first integrator
   ``ota1`` and ``integ1`` are simulated as drawn, each in a configuration
   of kind analog with one row at the three corners of
   ``signoff/dsm.limits.toml``: ``signoff/ota1.toml`` (``ota1_gain``) and
   ``signoff/integ1.toml`` (``settling``). Each lists its top cell alone
   and compares it with the schematics that ``make schem`` copies into
   ``build/schem/`` without their estimated wire loads. The k = 2 switch is
   a cell of its own (``spice/swboot_k2.spice``), as it is drawn, and
   ``signoff/dsm.toml`` lists it with the other switch cells. Its boot
   capacitor was first written with the drawn side of 11.6 um, and
   ``settling`` on the schematic moved from 91.6 to 91.3 ns at tt. It now
   keeps swboot's expression (8.2 um times the square root of 2), and
   ``signoff sim signoff/dsm.toml settling`` gives 91.6, 131.7 and 89.2 ns
   at tt, slow and fast, as in the last CI run. LVS takes the drawn
   11.6 um within its 1 % tolerance.

   ``bench/ota1_dc.sp`` reads the pair's VSD - VDSsat and the flicker noise
   by device name, which the flat extraction renumbers, so the gain row
   ran on a second deck that printed only ``gain_db`` and ``op_ok`` with
   the same servo and load (section 6.14 replaces it). The settling row first ran on a
   second copy of ``bench/settling.sp`` that also included the switch
   cells, clock generator, bias and references, which
   ``signoff/integ1.toml`` does not list. Those includes now stand in
   ``bench/settling.sp`` itself, since signoff drops the copy of every
   block that a configuration lists, so one deck serves both
   configurations. In ``signoff/integ1.toml`` signoff drops the deck's
   integ1 and simulates the extracted one: the run's deck holds no
   ``.subckt integ1``, and the ``cells.spice`` beside it holds Magic's flat
   integ1 with 1,546 capacitors.

   In ``signoff run signoff/ota1.toml`` and ``signoff run
   signoff/integ1.toml`` (clone of commit 3f82798 plus these changes,
   2026-12-26) both cells passed DRC with no violation and matched in LVS
   (82 devices and 12 ports in ota1, 277 devices and 21 ports in integ1),
   with 686 fF and 3,613 fF of extracted wiring. Both ended SIGNOFF PASS.
   The table below sets their figures beside the schematic figures of the
   last CI run.

   ============  ======  =========  =========  ==========
   Row           Corner  Schematic  Extracted  Limit
   ============  ======  =========  =========  ==========
   ota1_gain     tt      61.97 dB   61.97 dB   min 55 dB
   ota1_gain     slow    63.06 dB   63.06 dB   min 55 dB
   ota1_gain     fast    60.14 dB   60.14 dB   min 55 dB
   settling      tt      91.6 ns    112.2 ns   max 160 ns
   settling      slow    131.7 ns   128.5 ns   max 160 ns
   settling      fast    89.2 ns    116.3 ns   max 160 ns
   ============  ======  =========  =========  ==========

   The gain does not move, because the extraction adds only capacitance.
   In the settling phase the output first moves the wrong way, by 0.32 V
   in the first 4 ns at tt (0.48 V on the schematic), then rises and
   overshoots the final value by 72 mV (62 mV) before it rings down. The
   extracted output enters 10 %, 1 % and 0.1 % of the step at 70, 92 and
   112 ns at tt against 60, 72 and 92 ns on the schematic, and at 56, 88
   and 116 ns at fast against 47, 59 and 89 ns, so most of the added time
   is in the ringing tail. A lower phase margin from the larger load on
   each output (515 fF against the 50 fF estimate) would give that, but
   ``ota1_loop`` has not been run on the extracted netlist. At slow the
   output is later to enter 10 % (94 against 84 ns) but rings down sooner.
   The step ends within 0.4 % of +0.2 V at every corner. The clean-clone
   CI run of commit 9e79b15, with OTA2's changes of 5.12, gave 111.9, 129.9
   and 117.0 ns extracted and the same gains. The whole run of
   ``integ1`` took 25 minutes on three cores, nearly all of it in the three
   settling transients, and that of ``ota1`` took 9 s.

   Section 6.10 left the inner tie row of OTA1's NMOS row without a metal
   path to vss inside ``ota1``. Magic joins every substrate tie into the one
   substrate node, which is vss, so the standalone extraction holds no
   extra net and LVS matched without a change to ``layout/ota1.py``. No
   signoff run failed. The phase-margin rows (``ota1_loop``) and the count
   rows are still judged on the schematic with the estimated wire loads.

   ``signoff/dsm.toml`` does not give the drawn cells their layout keys
   yet, so its benches still simulate the schematics with the estimated
   wire loads. ``ota1_dc``, ``ota1_loop`` and the model bench read OTA1's
   devices by instance name, and none of the whole-core benches has been
   run with the extracted ``integ1``. The extracted settling run took 25
   minutes on three cores, where the schematic one took at most 16 minutes
   in CI, and the power run already takes 44 of its 60 minutes. A trial of
   the power bench at tt with the extracted ``integ1`` in its cell list
   (``signoff sim`` of a scratch copy of commit 9e79b15, 2026-12-26, beside
   two CI runs that kept the load near 14 on 8 cores) reached 61 of its
   72 us when its 60 minutes ran out, so it gave no figure. CI runs ``signoff/integ1.toml`` and
   ``signoff/ota1.toml`` beside ``signoff/dsm.toml`` (``make signoff``),
   and the whole-core count benches, which cannot finish in CI, now stop
   at 5 minutes instead of 15 to leave the cores for them.

6.14 Drawn cells in the main configuration
   ``signoff/parts/drawn_cells.toml`` gives ``ota1`` and ``integ1`` their
   layouts, LVS schematics and capacitive extraction, and both
   ``signoff/dsm.toml`` and ``bench/core.toml`` include it, so every deck
   that instantiates either cell simulates Magic's extraction instead of
   the schematic with its estimated wire loads. Signoff drops the
   ``.subckt`` of a listed cell from the deck and puts the extraction in
   the ``cells.spice`` beside it; ``tools/spice_run.py`` does the same for
   the command benches (a ``spice/NAME.spice`` include is dropped when the
   cell netlist defines NAME). The gain, offset, mismatch and settling rows
   are judged on the extraction. Five benches keep the schematic, each
   with its reason in ``signoff/dsm.toml``: ``ota1_devices`` reads the
   pair's VSD - VDSsat and the noise of each device by instance name,
   which the flat extraction renumbers; ``ota1_loop`` breaks the
   common-mode loop between ``ota1_core`` and ``ota1_cmfb``, which the
   extraction joins; ``power`` and ``startup`` are whole-core transients
   that did not end within CI's time on the extracted integrator
   (section 6.13), and ``make core`` runs the power bench extracted;
   ``powerdown`` reads both OTAs' CMFB control nodes by hierarchical name
   (``xdut.xi1.xota.cmc``, which the flat extraction calls
   ``xdut.xi1.xota_cmc``) for a DC figure that a capacitive extraction does
   not move. The first run of ``powerdown`` with the extracted integ1 gave
   no figure for that reason. ``signoff sim signoff/dsm.toml settling
   powerdown --corner tt`` (2026-12-26) gave 111.92 ns settling on the
   extraction, as ``signoff/integ1.toml`` gave in CI, and 0.062 uA in
   power-down with cmc at 1.2 V in both OTAs on the schematic.

   ``bench/ota1_dc.sp`` and ``bench/ota1_devices.sp`` share OTA1 with its
   servo, load and CMFB stand-in (``bench/ota1_fixture.inc``); the first
   prints only what is read at the OTA's pins and sources, and the
   second, on the schematic, the quantities of named devices. The
   headroom is still read at all three output levels and its lowest value
   printed.

   Failure: on the extraction, 6 of the 60 mismatch samples at -40 C
   printed no gain (``op_ok`` 0). Cause: with the devices extracted one
   finger each, ngspice's gmin and source stepping sometimes failed and
   the operating point fell back to a transient start. The servo returned
   the output through a 1 MH choke into 1 F, which opened the loop at AC
   but gave a time constant of about 1000 s, so the transient start ended
   with the choke's node far from its settled value (``v(d)`` unequal to
   the servo's output) and the landing loop read a false state. Fix: the
   loop is closed at DC and AC alike (a 0 V source in place of the
   choke), and the gain is read at the OTA's own pins, vod over vip - vin,
   so the loop does not enter it. The AC source stays in series with the
   input, where the loop divides the OTA's noise and the signal alike, so
   the noise referred to it is still the OTA's input noise. The input is
   driven through 0.05·tanh(10·v(d)) on each side, unit slope at zero and
   bounded at ±0.1 V, so a Newton trial cannot hold the pair in a state the
   circuit never reaches. ``signoff sim signoff/dsm.toml ota1_dc --corner
   tt`` (2026-12-26, commit 736bcc2) then landed all 60 samples: gain
   61.97 dB at tt, lowest mismatch gain 60.72 dB (85 C, 1.08 V), offset
   sigma 0.526 mV over 30 samples on the extraction against 0.385 mV on
   the schematic in the CI run of commit 9e79b15 (the extraction draws an
   instance for each finger, so each sample draws other mismatch values;
   whether the larger sigma is more than sampling spread over 30 samples
   was not traced; the limit is 3 mV). The schematic figures
   at the five crossings did not move (crossings, section 4).

   ``signoff sim bench/core.toml testmode --corner tt`` on commit 736bcc2
   (2026-12-26), with the extracted integ1 in its cells file, counted 160
   with TEST_PASS high, as on the schematic, after 139 minutes of one core
   on a machine loaded by other runs (75 to 110 minutes on the schematic).
   A convert run started beside it was stopped after 124 minutes to free
   the core for a CI run, and gave no figure.

6.15 Settling runs stopped by their time limit in CI
   The first clean-clone run of ``.ci/run`` with the drawn cells in
   ``signoff/dsm.toml`` (commit 25ce3f4, 2026-12-26) ran six extracted
   settling transients side by side, three for each configuration, beside
   the power, start-up and count benches, with the load near 15 on 8 cores.
   The dsm settling runs at tt and slow reached the bench's 40-minute limit
   and were stopped, so the run would have ended SIGNOFF FAIL; the whole
   run was then stopped after 41 minutes, and no other figure of it is
   used. The
   integrator's own configuration gives the same deck 90 minutes, and
   ``signoff/dsm.toml`` now does too. Start-up and power get 60 and 90
   minutes, and the count benches, which CI cannot run to their end, now
   stop after 1 minute instead of 5, which frees about 50 minutes of core
   time for the other runs.

7. Model, logic and flow
========================

7.1 Derate read twice, and its effect never shown
   The flow's timing script set the 5 % derate (cell and net delays x1.05
   late, x0.95 early) after reading ``flow/constraint.sdc``, which already
   sets the same derate for the flow itself. A probe of the slow corner's
   final database in OpenSTA (2026-12-26) gave a worst setup slack of
   193.0393 ns with the derate and 193.0823 ns after ``unset_timing_derate``,
   so the derate was in force, but a slack printed before the script's own
   derate lines equalled the one after them, and nothing in the report told
   which figure was derated. The SDC is now the one place that sets the
   derate. The timing script prints the derated slacks, then removes the
   derate and prints the slacks without it, and ``flow/run_flow.py`` fails
   unless both derated slacks are lower (``tests/test_flow.py``). ``signoff
   sim signoff/dsm.toml flow`` (2026-12-26) gave setup and hold slack of
   193.04 and 0.4226 ns at slow (193.08 and 0.4451 ns without the derate)
   and 193.56 and 0.1503 ns at fast (193.58 and 0.1598 ns).

7.2 Pair-area fault that the SNDR row did not catch
   The planted pair-area fault left OTA1's input pair at the default
   0.13 um length, an eighth of its gate area. The model row on OTA1's gain
   caught it (48.8 dB at fast against 55 dB), but the SNDR row did not: on a
   patched copy, ``signoff sim signoff/dsm.toml model --corner tt,fast``
   (2026-12-26) gave 81.6 and 80.75 dB, because OTA1's in-band flicker
   noise in the model rose only to 2.29e-10 V² at fast, below the
   3.1e-10 V² that the whole 80 dB budget allows at -6 dBFS. The fault is
   now a
   dropped zero in the pair's width (18 um for 180 um), a tenth of the gate
   area at the design length, which the same run put at 79.98 dB at tt and
   79.23 dB at fast (OTA1 at 9.7 MHz GBW and 19 nV/rtHz white), and it is
   held to the SNDR row. The design itself gave 87.03 and 86.13 dB at tt and
   fast in the CI run of commit 9e79b15.

7.3 Model parameters from arithmetic
   The model bench took the capacitor values from cap_cmim's area and
   perimeter terms at 27 C and used a fixed comparator delay. Each
   cap_cmim instance is now simulated at the corner (an AC run at 1 MHz,
   ``bench/model_cmim.sp``), and the comparator deck runs through clkgen
   and measures the CLK-to-bit delay and the phi2 transfer time as well as
   the offset. The kit's temperature coefficients move Cs1 from 2.2122 to
   2.2117 pF at slow and from 1.8126 to 1.8130 pF at fast, and ``signoff
   sim signoff/dsm.toml model --corner tt,slow,fast`` (2026-12-26) gave
   87.03, 88.47 and 86.17 dB against 87.03, 88.59 and 86.13 dB before; the
   old capacitor values in the new parameter file give back the old
   figures exactly, and seeds 2 to 4 at slow gave 88.01, 88.08 and
   87.57 dB, so the move is within one noise realisation's spread. The
   test divider's tap and OTA1's input offset were the last two defaults:
   the tap is now read from an operating point of ``testdiv`` (0.79244,
   0.79249 and 0.79253 of VREF at tt, slow and fast against the 19/24 =
   0.79167 of the unit count; the shares of the enable switch at the foot
   of the string and of the resistors' voltage dependence were not
   separated) and the offset from the OTA deck at vod = 0 (below 0.02 uV, the
   circuit being symmetric), with the same SNDR figures.

7.4 Two elements of one name in integ2
   ``spice/integ2.spice`` named both the DAC switch gates (swnand) and the
   Cs2 DAC capacitors ``xcdp`` and ``xcdn``. ngspice expanded both, since
   their inner names differ, but the model bench's netlist reader kept
   whichever came last. The gates are now ``xgdp`` and ``xgdn``.

7.5 Stated inversion levels that the widths did not give
   The EKV table of the datasheet (``tools/op_points.py`` and
   ``tools/datasheet.py``, 2026-12-26) found 82 devices whose commented IC
   differed by more than 25 % from the IC that their W/L and the fitted I_0
   give at the commented I_D: the switch and gate cells, the power-down
   devices, the integrators' switches and the enables of the rppd strings.
   Their widths had been set for on-resistance and their comments not
   updated (in swboot, IC = 6 was written where the width gives 83). The
   comments now carry the IC of the drawn width; no device changed. With
   them, 163 of the 239 devices are within 10 % of the predicted gm/ID at tt,
   and the other 76 are 0.13 um devices at IC above 10, beyond the range in
   which the long-channel expression holds.

8. Whole-core runs
==================

8.1 Count runs longer than their window
   The count decks let PD fall at 2 us and held RST_N low from 3 to 5 us,
   and stopped at 170 us, although the count is latched 324 clocks after
   the RST_N release (2 clocks to synchronise, 64 of hold, 2 to arm and 256
   counted). PD now falls at 1.2 us, once the 1 us supply ramp is up,
   RST_N is low for two clocks from 1.4 us, and every count run stops two
   clocks after its count is latched, at 161.6 us, 5 % shorter. The power
   deck stops two clocks after its 64-cycle window, at 67.8 us instead of
   72 us.

8.2 Newton trials at the phase edges
   The review saw two test-mode stimuli stop at slow with the present
   setting (gear, reltol 1e-4, trtol 1): a 20 ns RST_N pulse at 13.2 us and
   a 45 % clock duty at 27.3 us. Both were rerun in scratch decks on the
   schematic at slow with the review's pin times (PD falling at 2 us,
   RST_N low from 3 us, TEST_EN rising at 6 us) and the diagnostic PSP
   build of ``../shared/known-here.md``: the 20 ns pulse ran to 16 us and
   the 45 % duty to 30 us without a stop, and a third run with the 20 ns
   pulse and TEST_EN before it ran to 30 us. The build printed a few trial
   iterations past 3 V (8, 58 and 46 over those runs, up to 12 V), every one
   of them in the boot cell of the negative DAC switch (``xdrn``) of either
   integrator or in its group gate, which switches in every phi2 of the
   hold, and none ran away. A stop of the
   kit's PSP depends on the exact step sequence, so a stimulus that differs
   by a few nanoseconds can stop or run through; the review's stops were
   not reproduced, and no circuit change was made for them.

   Under looser settings the build showed where the runs stop. In the
   scratch runs of section 8.3 seven of the nine failing time points that
   were timed ended 17 to 35 ns after CLK rose (17 ns at fast, 21 ns at tt,
   30 to 35 ns at slow), where phi1 and phi1e rise (20.3 ns after CLK at
   tt), and two ended 13 and 36 ns after CLK fell, around the end of phi1
   and the start of phi2. In the runs at slow the first trial of the
   failing point already carried the phase lines and the group gates'
   outputs past the rails: phi1 and the ``on`` nodes of swnand and swinv up
   to 2.1 V and the ``off`` nodes down to -4.5 V, with VDD at 1.08 V. Behind
   them went the boot cells' gates and plates, the CMFBs' vrefboost lines
   and the plates of each CMFB's Cr, which float between their switches in
   the non-overlap time and carry no capacitance to ground in the
   schematic. In the last iterate of one run at fast Cr's top plate in
   OTA2's CMFB stood at -1,241 V. The failing steps are long: at slow with
   reltol 1e-4, trtol 7 and 5 fF on every node the last one ran from 14.5
   to 34.6 ns after CLK rose, across the switching of a delay tap's restoring inverter, the
   phase driver, the group gates and the boot cells' turn-on, a chain of
   regenerative stages that Newton has to cross in one step.

   The pin-sequence bench (``bench/pinseq.toml``, ``make pinseq``) runs
   the test input at slow with the present setting from a power-up:
   RST_N pulses of 20 ns, one clock and eight clocks, TEST_EN before and
   after the pulse, and PD falling after the RST_N pulse, each 40 us past
   its last pin event (through the start-up and the 64-clock hold into the
   window), and clock duties of 45 % and 55 % to the end of their windows.
   ``signoff sim bench/pinseq.toml pinseq --corner slow`` (2026-12-26, the
   circuit and benches of commit 0e2ae93) ran all eight through: the six
   pin sequences to their ends (41.4 to 45.3 us, 74,000 to 81,000 time
   points each) and both duties to their latched counts, 160 with TEST_PASS
   high at 45 % and at 55 % (about 318,000 time points each). The bench took
   112 minutes with 12 to 16 runs sharing the 8 cores, the six short runs
   at a lower priority.

8.3 Faster count runs: three attempts
   A count run on the schematic takes 661 s of one core for the first
   20 us at slow with the present setting (32,910 time points, a scratch
   run beside seven others on the 8 cores), so about 100 minutes for a
   whole run, and about an hour at tt. Nine time points in ten fall in two
   bursts of about 28 ns after the clock edges, at about 0.07 ns a step,
   which the truncation test sets on the large capacitors (Cint1, Cs1, the
   VREF decoupling) at reltol 1e-4. Three ways to shorten the runs were
   tried in 20 us scratch runs of the test mode (PD at 2 us, RST_N low from
   3 to 5 us, TEST_EN at 2.5 us) with the diagnostic build:

   1. A looser truncation test. reltol 1e-3 with trtol 7 (xtrtol) cut the
      core time per microsecond by a quarter to a half but stopped at
      5.2 us at slow, 8.6 us at tt and 3.7 us at fast. With the wire loads
      of attempt 2, reltol 1e-4 with trtol 7 stopped at 9.1 us at slow,
      reltol 3e-4 with trtol 7 at 2.0 us, and reltol 1e-3 with trtol 1 at
      5.2 us. Keeping the
      present setting through the start-up and loosening it at 20 us
      (ngspice's stop, option and resume) stopped at 23.7 us.
   2. The same with a wire load on every node: ngspice's cshunt puts a
      capacitor from every node to ground, and 5 fF, 10 fF and 20 fF were
      tried with reltol 1e-3 and trtol 7. At fast the run went through the
      20 us in 230 s (9,383 time points); at slow it stopped at 9.6 us
      (5 fF) and 13.2 us (10 fF).
   3. Step guards in the bench. Breakpoints forced every 2 ns in the 32 ns
      after each clock edge (sixteen pulse sources on unconnected nodes)
      cost as many time points as they saved: 32,996 against 32,910 at
      reltol 1e-4, and with reltol 1e-3 the runs stopped at 5.9 us, or at
      14.4 us with 5 fF on every node, 34 ns after CLK rose, just past the
      guarded window. Two more stopped at 0.74 us, during the supply ramp,
      where a guard's breakpoint fell within a rounding error of the
      clock's. A second kind of guard copied each phase, and a tanh
      of each delay tap's distance from VDD/2, onto a 1 pF capacitor of its
      own through an ideal source, so that the truncation test shortens
      the step as a tap nears its inverter's threshold without the order
      reset that a breakpoint brings. With reltol 1e-3, trtol 7 and 5 fF
      on every node, the 20 us ran through at tt, slow and fast in 340,
      329 and 301 s (13,166 time points at slow), half the present core
      time. Of the fourteen whole runs started with it (test mode and
      convert at every corner, and the eight pin sequences at slow), three
      stopped within 5 us of the start: the pin sequence with TEST_EN
      after the pulse at 1.74 us, the test mode at tt at 4.17 us and the
      convert deck at slow at 4.90 us.

   No setting faster than the present one ran every deck through, so the
   present setting stays. None of the count runs fits in CI: on CI's loaded
   machine the power bench ran at 39 s of one core per simulated
   microsecond at tt, which puts one count run of 161.6 us near 105
   minutes. The count benches stop after 1 minute in CI, and ``make core``
   runs them to the end. The other levers that the review named were not
   taken in this round: fewer boot cells (switches at a fixed level
   sharing a boosted line) would change the drawn integ1 and its layout.

8.4 Reset hold of the settling bench
   The settling bench held the integrators in reset for 64 of its 70
   cycles. The hold is now 40 cycles, 18.4 us after PD falls, where the
   start-up bench finds both integrators ready within 14 us at every
   corner. ``signoff sim signoff/dsm.toml settling --corner slow`` on the
   extracted integ1 (2026-12-26) gave 129.3 ns, against 129.9 ns with the
   64-cycle hold in the CI run of commit e8cc9a0, in 29 minutes beside
   thirteen other runs. The clean-clone CI run of commit 9ee6f44 gave 112.3,
   129.3 and 116.7 ns at tt, slow and fast in both configurations (111.9,
   129.9 and 117.0 ns with the longer hold), each run in 44 to 46 minutes
   against 41 before, because a make core run shared the cores with it
   for most of its first hour.

8.5 Test mode in the tester order, with the model
   The test-mode bench raised TEST_EN after the RST_N pulse, while the
   test-count row names the tester order, and a separate agreement bench
   ran the tester order again with the model. The test-mode bench now runs
   the tester order (PD falls at 1.2 us, TEST_EN rises at 1.3 us, RST_N is
   low from 1.4 to 2.4 us) and the model's count testbench beside it, which
   runs the same order through the same ``dsm_test``, so both windows open
   at the INT_RST release that follows the pulse. It prints the count,
   TEST_PASS, the model's count and their difference, which the locked
   agreement row now reads as ``testmode.count_diff``; the agreement bench
   is gone. TEST_EN raised after the pulse stays in the logic bench (the
   32-clock hold) and in the pin-sequence bench. ``signoff sim
   bench/core.toml testmode`` (2026-12-26, circuit and pin times of commit
   0e2ae93) gave 160 with TEST_PASS high at tt, slow and fast, and the
   model 159, 160 and 160, a difference of 1, 0 and 0. Each run took 112 to
   114 minutes with 12 to 16 runs sharing the 8 cores (about 320,000 time
   points).

9. Block rows, OTA2's bias and comments
=======================================

9.1 Block figures that no row judged
   The block benches printed many figures that no row named, so a switch
   at 1.1 MOhm, overlapping phases or a clock generator that ignored PD
   would still have left SIGNOFF OPEN or PASS, and signoff ran none of
   those benches, since it runs only the benches that its rows read. Each
   figure that the review table names is now a row of
   ``signoff/dsm.toml`` at tt, slow and fast, with its limit and reason in
   the row's about: clkgen's non-overlap (at least 5 ns, twice the slowest
   phase edge), early lead (at least 2.5 ns), early rise (within 1 ns),
   shortest phase (at least 200 ns), power-down and logic tables; swboot's
   largest oxide voltage and that of its boost PMOS (at most 1.6 V, the
   safe-operating limit that the kit's lv MOSFET model cards give for
   VGS, VGD and VGB) and its node excursion beyond a rail (at most 0.3 V);
   each switch kind's resistance over its node range at -3, 0 and +3 sigma
   of threshold (its R times the capacitance it switches at most 5 ns);
   the comparator's resolution at 1 mV, decision time (at most 20 ns),
   excursion and offset (30 fixed-seed mismatch samples at tt, mean plus
   and minus three sigma within 20 mV); OTA1's pair headroom (at least
   50 mV); both bias currents (within 5 %); the test level (125 mV within
   2 %) and VCMI (0.29 to 0.37 V); and the start-up bench's output common
   modes at PD fall (at least 0.9 V in the high-rail start, within 0.25 V
   of VSS in the low-rail start). ``signoff sim signoff/dsm.toml clkgen
   swboot switches comparator bias dividers ota1_devices ota2_loop
   --corner tt,slow,fast`` (2026-12-26, this circuit, with mismatch samples
   at every corner because --corner overrides the offset row's tt) met
   every row. The closest are the comparator offset (-17.4 to +16.8 mV at
   fast, 5.2 mV sigma at tt), swboot's oxide and the non-overlap (8.5 ns
   at fast). swboot's oxide reaches 1.33 V at fast, 11 mV above the
   1.32 V supply, so the plan's rule of oxide voltages within VDD is
   missed by that much at fast while the kit's 1.6 V limit, which the row
   holds, is kept with 0.27 V to spare. A planted fault, a tenth of the length of
   clkgen's main delay resistors, gives a non-overlap of 0.5, 2.5 and
   -0.2 ns at tt, slow and fast, and the ``clkgen_nonoverlap`` row catches
   it. A tenth of the early tap's resistors instead left the non-overlap
   at 8.8 to 17.5 ns and only lengthened the early lead: the main tap sets
   the gap, and the resistors' comments, which named the early tap as the
   non-overlap and the main tap as the early lead, now say what each does
   (section 9.4).

9.2 OTA2's reference current
   With each bias output loaded by a copy of its OTA's reference diode
   (``xmref`` of ota1_core and ota2_core), ``signoff sim signoff/dsm.toml
   bias`` gave ib2 = 2.065, 2.564 and 2.974 uA at slow, tt and fast
   (-17 % to +19 %), while ib1 stayed at 9.82 to 10.29 uA. The 2.5 uA
   mirror was one 0.32 um wide device against the reference's 1.6 um
   fingers, and the narrow-width shift of its threshold took it off the
   ratio. The mirror is now five of the reference's fingers in series (W/L
   of 1.6/5, a twentieth of 6.4/1) and its cascode five of the input
   cascode's 1.68 um fingers in series. Stacking the mirror alone gave
   2.469 to 2.565 uA; with the cascode stacked too, 2.529, 2.552 and 2.550
   uA at slow, tt and fast (within 2.1 %), and 2.529 to 2.550 uA at the
   five crossings. The bias bench now loads its outputs with those
   reference diodes (it used smaller 0.5 um diodes), and the OTA2 loop and
   operating-point benches take their current from the bias cell (with
   OTA1's output into a copy of OTA1's reference diode) instead of an
   ideal 2.5 uA. OTA2's phase margins moved by less than 0.1 degree (90.1,
   98.6 and 84.0 degrees; common mode 60.1, 66.2 and 53.8 degrees at tt,
   slow and fast). In the EKV table the stacked units below the top one
   work in triode and are listed with that reason.

9.3 A phase margin a turn too large
   With the bias cell feeding it, ``ota2_loop`` at the ``ff_hot_low``
   crossing printed a common-mode phase margin of 413.8 degrees: ``cph``
   unwraps the phase from the lowest frequency, and that run's phase
   started a turn away. A row with a lower limit would have passed it.
   Both loop benches now take each margin modulo 360 degrees into -180 to
   +180 degrees, and the same crossing gives 53.8 degrees.

9.4 Delay-tap comments in clkgen
   The comments on the delay resistors named the 36 kOhm early taps as
   the non-overlap and the 66 kOhm main taps as the early lead. A main
   tap delays both edges of its phase, so after the other phase has fallen
   it sets the gap between the phases, and its excess over the early tap
   sets the early lead at the fall (the planted fault of section 9.1 shows
   both). The comments now say so.

9.5 The first integrator's wrong-way kick at the start of phi2
   In the settling step (``settling``, +FS with bit = 0) the differential
   output first falls, from -0.18 to -0.50 V at tt on the extracted integ1
   (CI run of commit 9ee6f44), before it rises, overshoots to +0.10 V and
   settles at +0.02 V. A scratch copy of the settling deck at slow on the
   schematic (``signoff sim --schematic``, 2026-12-26, this circuit),
   saving the plates, the virtual grounds and OTA1's first-stage outputs,
   shows where it comes from. phi2 and phi2e rise together, so the
   top-plate switches close on the virtual grounds as the bottom plates
   leave the input for the DAC levels. The five DAC units' bottom plates
   move by -0.93 V differential within 4 ns, faster than OTA1's loop
   (beta-GBW about 12 MHz, a 13 ns time constant) can answer, and the
   virtual grounds take the step through Cs: -0.49 V differential 2.9 ns
   after phi2 rises. Cint (10 pF) carries that jump to the outputs, whose
   own load (integ2's sampling capacitors, the CMFB sense capacitors and
   the Miller capacitors into the first stage) is small beside it, so the
   output follows the virtual grounds within 3 ns (to -0.65 V from -0.20 V
   on the schematic, -0.45 V of kick against the extracted run's -0.32 V).
   The Miller capacitors carry the output step on to the first stage's
   outputs (-0.43 V differential at 4 ns) rather than causing it. OTA1
   then pulls the virtual grounds back, and the output is back at its
   starting level 32 ns after phi2 rises at slow (32.6 ns on the extracted
   integ1 in the CI run of commit 9ee6f44, against a settling time of
   129.3 ns there): about a quarter of the settling time goes into undoing
   the kick. The settling row holds with it at every corner; no circuit
   change was made for it.

9.6 VREF at the phase starts
   The comment on the VREF decoupling capacitor in dsm_core said that
   10 pF keeps the pin within a few mV, and the review estimated a dip of
   about 80 mV from the 0.67 pC that the five DAC units could draw at the
   start of phi2. Two scratch copies of the power deck on the schematic at
   tt (``signoff sim --schematic``, 2026-12-26, this circuit), run through
   the hold and 14 clocks of conversion at 0 and at +0.75 FS with VREF
   saved, give the dip at the pin, behind the bench reference's 50 Ohm:
   at most 3.8 mV (0 FS) and 6.4 mV (+0.75 FS, in the one cycle of those
   14 that decided 0) at the start of phi2, and 10.6 mV at the start of
   phi1 in both, each back within 2 mV of the level within 7 ns. The DAC
   units' bottom plates move from the sampled input to VREF, so they draw
   C times the input's distance from VREF (at most 0.19 V per side at
   +0.75 FS), not a full unit charge. The comment now gives these figures.
   slow and fast were not run.

9.7 The power bench as a plain deck
   The power bench had run as a command bench since the first cut, when
   ngspice ended it with a heap error under signoff as a plain deck and
   not from a shell; the cause was never found, and a full plain-deck run
   in the previous round stopped at its 60-minute limit with no error
   logged. The full deck was run again as a plain deck (a scratch copy of
   ``signoff/dsm.toml`` with the power bench as ``deck =
   "bench/power.sp"``, ``signoff sim ... power --corner tt``, 2026-12-26,
   circuit of commit 1744e5a). As a plain deck it simulates the extracted
   integ1, since signoff uses a drawn cell's extraction in every plain
   deck that reaches it. It ran to its end in 78 minutes beside seven
   other whole-core runs, with no error in its log: 316.5 uW (255.8 uA
   from VDD with the bench current, 16.0 uA from VREF), against 311.4 uW
   on the schematic in the CI run of commit 9ee6f44. The bench is now a
   plain deck of ``signoff/dsm.toml`` with a 120-minute stop, the power
   row comes from the extracted integ1, the 'tool:' row has left
   ``signoff/pending``, and ``make core`` no longer runs power.

9.8 Count runs on the present circuit
   After OTA2's bias mirror changed (section 9.2), ``signoff sim
   bench/core.toml testmode convert --corner tt,slow,fast`` (2026-12-26,
   circuit of commit 4316cfe, schematics of integ1 and OTA1, present pin
   times) ran all six whole-core runs to their ends: the test mode in the
   tester order counted 160 with TEST_PASS high at tt, slow and fast, with
   the model at 159, 160 and 160 (a difference of 1, 0 and 0), and
   convert counted 160 at every corner, the first convert runs at tt and
   fast with the present pin times. Each took about 120 minutes with six
   to eight runs sharing the 8 cores. The transfer levels were not rerun.

   In the clean-clone CI run of commit 048b702 the plain deck took 116.5
   minutes (316.3 uW), 3.5 minutes inside its stop: for its first hour it
   shared the 8 cores with 13 other whole-core runs (settling in both
   configurations and start-up). That makes the power bench the CI's
   longest run and puts the CI over the 90 minutes aimed at; on the
   schematic it had taken 68 minutes.

9.9 The power bench's share of the CI time
   The clean-clone CI run of commit 048b702 took 7829 s, over the 90
   minutes aimed at and over the 7200 s in which a landing's CI must end.
   The power bench, a plain deck on the extracted integ1 since section
   9.7, was its longest run by far: 116.5 minutes, the last 66 of them
   alone, while every other bench had ended by the 56th minute. Its deck
   ran the logic's whole sequence: 64 clocks of hold after PD fell, then
   64 measured cycles, 67.8 us in all (157,226 time points). Two changes:

   1. The deck drives the core's INT_RST and TEST_SEL itself, as the
      settling bench does, and releases the integrators 40 cycles after
      the start, 18.4 us after PD falls, where the start-up bench finds
      both integrators ready within 14 us at every corner. The logic's
      64-clock hold draws no current from the analog core (the logic is
      not simulated as transistors in any deck), so the measurement is
      the same 64 cycles of zero input two clocks after the release, and
      the run is 52.9 us long, 22 % shorter. The block instances, supplies
      and core that the count decks and the power deck share moved from
      ``bench/dsm_top.inc`` into ``bench/core_supplies.inc`` and
      ``bench/core_input.inc``; the count decks' netlists keep their
      elements in the same order.
   2. CI runs the deck as a command bench whose cells leave integ1 out,
      so on the schematics of integ1 and OTA1 with their estimated wire
      loads, as the start-up bench does. The extraction splits every
      finger of the drawn integ1 (748 PSP transistors), and the review
      measured 40 s of one core per simulated microsecond with it against
      23 s on the schematic. ``make core`` runs the same deck on the
      extracted integ1 at tt (``bench/core.toml``, bench ``power``).

   Runs of the new deck at tt (``signoff sim``, 2026-12-27, circuit of
   commit 6b90365), on a machine that also ran four transfer runs and,
   at a low priority, the eight pin-sequence runs:

   * the committed deck on the schematic, as CI runs it (``signoff sim
     signoff/dsm.toml power --corner tt``): 311.16 uW (251.37 uA from VDD
     with the bench current, 15.85 uA from VREF), 102,028 time points in
     46.5 minutes;
   * the same deck as a plain deck on the extracted integ1 (a working copy
     of ``signoff/dsm.toml`` that still named it by ``deck =``, with the
     input and core lines that ``bench/core_input.inc`` now holds written
     in the deck in the same order; ``make core`` now runs it on the
     extracted integ1): 316.33 uW, 123,921 time points in 81.2 minutes;
   * a scratch copy of the extracted run averaged over 32 cycles instead
     of 64: 316.34 uW, 85,483 time points in 59.8 minutes.

   The old deck had given 316.3 uW on the extracted integ1 in the CI run of
   commit 048b702 and 311.4 uW on the schematic in that of commit 9ee6f44,
   so the shorter hold moves the figure by less than 0.1 %. The 32-cycle
   window was not taken: the power row's description in the locked limits
   names 64 cycles. The schematic run took 43 % less time than the
   extracted one, for a figure 1.7 % lower; the extracted figure is 284 uW
   inside the 600 uW limit.

   The start-up bench's stop went from 60 to 90 minutes: its runs took
   48.8 minutes in the CI run of commit 048b702. The pin-sequence bench
   was started again on the present circuit at a low priority beside these
   runs and stopped after about 15 minutes of core time each, to free
   the machine for the CI run; its record stays that of section 8.2.

   The clean-clone CI run of commit a837f88 (2026-12-27) ended with exit 0
   after 5267 s (88 minutes): the power deck on the schematic gave 311.16
   uW and took 74.4 minutes, from 5.6 to 80.0 minutes into the sign-off
   runs, sharing the cores with twelve other whole-core runs until the
   61st minute; every other figure of the run equals that of the CI run of
   commit 048b702. Beside it ran four transfer runs at tt on the present
   circuit (``signoff sim bench/core.toml transfer``), started 93 minutes
   before it and set to the lowest priority when it began; they reached 134 to 135 us of their 161.6 us before the
   bench's 180-minute stop ended them, so they gave no count, and
   transfer's figures stay those of commit c226d8f. The CI now fits its 90
   minutes with 2 to spare, and the power bench remains its longest run.
