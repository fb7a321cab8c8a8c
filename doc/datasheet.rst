.. ----------------------------------------------------------------------------
.. datasheet.rst  Hoopoe-Delta modulator datasheet
.. ----------------------------------------------------------------------------

==============================
Hoopoe-Delta datasheet
==============================

1. Description
==============

Hoopoe-Delta is a second-order, single-bit, switched-capacitor delta-sigma
modulator for the sensor channel of an industrial sensor chip on IHP SG13G2.
It samples a ±0.5 V differential input at 2.048 MHz with an oversampling
ratio of 256, so its signal band is 4 kHz, and it runs from 1.08 to 1.32 V
over -40 to 85 °C. Full scale is (5/6)·VREF, which is ±0.5 V at the 0.6 V
bench reference.

Each integrator is built around a fully differential two-stage Miller OTA
with switched-capacitor common-mode feedback, and OTA2 is OTA1 scaled down to
a quarter of its currents. A StrongARM comparator with an SR latch makes the
decision, and its bit drives a 1-bit DAC that returns VREF or VSS to both
integrators. A clock generator makes two non-overlapping phases with early
phases for bottom-plate sampling, and cascoded mirrors derive both OTAs' bias
from the bench current. Every transistor is an sg13_lv device sized by the
EKV inversion-coefficient method, the capacitors are cap_cmim and the
resistors rppd.

A production test mode is built in. With TEST_EN high the input is switched
to +125 mV differential, a quarter of full scale, taken from an rppd divider
of VREF. The test logic counts the ones of the bitstream over 256 clock
cycles after reset and asserts TEST_PASS for counts from 152 to 168, so a
tester can pass or fail each die in 256 clocks.

The first integrator (OTA1, its common-mode feedback, its switches and a
common-centroid cmim array) is drawn and simulated after extraction. A
real-number SystemVerilog model of the modulator serves the chip's
simulations.

2. Block diagram
================

The diagram below shows the signal path, the feedback DAC and the support
blocks.

::

    VINP/VINN --[swboot]--+
    VREF, vtn (testdiv) --+--> integ1 --[swboot]--> integ2 --> comparator --> BITSTREAM --> dsm_test --> TEST_COUNT[8:0]
                               ota1 + SC CMFB        ota2 + SC CMFB   |                                  TEST_PASS
                               ^                     ^                |
                               +----- 1-bit DAC (VREF or VSS) <-------+
    CLK --> clkgen (phi1, phi1e, phi2, phi2e, phic, gated by PD, INT_RST and TEST_SEL from dsm_test)
    IBIAS 50 uA --> bias (cascoded mirrors) --> ota1, ota2;   VREF --> vcmi (0.35 V top-plate reset level)

3. Pins
=======

The pins of the IP are listed below. Digital levels are those of VDD and VSS.

===============  =========  ===============================================================
Pin              Direction  Level and function
===============  =========  ===============================================================
VINP, VINN       input      Analog input, ±0.5 V differential full scale around VDD/2,
                            driven through 1 kOhm per side
VREF             input      Reference, 0.6 V from the bench, 10 pF decoupling on chip
IBIAS            input      Bias current, 50 uA into the pin
CLK              input      Clock, 2.048 MHz, 50 % duty cycle
PD               input      Power-down, asserted high; stops the clocks and the bias
RST_N            input      Reset, asserted low; restarts the hold and the test count
TEST_EN          input      Test mode, asserted high; selects the +125 mV test input
BITSTREAM        output     Modulator output, one bit a clock cycle
TEST_COUNT[8:0]  output     Ones of the 256-cycle test window, held until the next reset
TEST_PASS        output     Asserted high when TEST_COUNT lies from 152 to 168
VDD              supply     1.08 to 1.32 V
VSS              supply     Ground
===============  =========  ===============================================================

After PD falls or RST_N rises the integrators are held in reset for 64 clock
cycles (INT_RST), and a change of TEST_EN holds them for 32. The count window
opens on the second falling clock edge after the hold ends, because the
comparator's latch leaves reset during the first.

4. Operating conditions
=======================

The IP is specified over the conditions below.

==================  ===============  ============
Quantity            Value            Unit
==================  ===============  ============
Supply, VDD         1.08 to 1.32     V
Temperature         -40 to 85        °C
Clock               2.048            MHz
Reference, VREF     0.6              V
Bias current        50               uA
Oversampling ratio  256
Signal band         4                kHz
Full scale          ±0.5             V differential
==================  ===============  ============

Every row is simulated at the three corners below. The slow and fast corners
also take the kit's worst-case and best-case resistor and capacitor models.

======  =======  ======  ===========  ===================
Corner  Process  VDD     Temperature  Resistors and cmim
======  =======  ======  ===========  ===================
tt      tt       1.2 V   27 °C        typical
slow    ss       1.08 V  -40 °C       worst case
fast    ff       1.32 V  85 °C        best case
======  =======  ======  ===========  ===================

5. Electrical characteristics
=============================

Every row of the specification is listed here: the locked rows of
``signoff/dsm.limits.toml``, the project's own rows of ``signoff/dsm.toml``,
and the rows of the drawn cells in ``signoff/ota1.toml`` and
``signoff/integ1.toml``, which carry the configuration's name. A figure
marked model comes from the real-number model with block parameters
simulated at the same corner, and its noise is an estimate from ``.noise``
and kT/C. Schematic figures include estimated wire loads. A figure marked
extracted comes from Magic's capacitive extraction of the drawn cell named,
with every other block on its schematic. The main configuration's gain,
offset, mismatch and settling rows simulate the extraction; its power row
simulates the schematic, which cuts the run that CI waits for by 43 %, and the
same deck on the extracted integ1 gave 316.33 uW at tt (design notes 9.9). The
project's own rows on the block benches (clkgen, swboot, the switches, the
comparator, the bias currents, the dividers, OTA1's pair headroom and the
start-up levels) carry their design limits with the reason for each in
``signoff/dsm.toml`` and design notes 9.1.

.. include:: datasheet_tables.rst
   :start-after: .. results-start
   :end-before: .. results-end

5.1 Runs
--------

.. include:: datasheet_tables.rst
   :start-after: .. runs-start
   :end-before: .. runs-end

Runs R1 to R3 are the three configurations of one clean-clone CI run. The
whole-core count runs (test count, TEST_PASS, convert, transfer and
agreement) take about an hour of one core at tt and 100 minutes at slow on
the schematic, and are not measured in CI. Their figures come from ``make
core`` runs on the schematic, named in the README; the test-mode run at tt
was repeated on the extracted integrator with the same count.

5.2 Open items
--------------

.. include:: datasheet_tables.rst
   :start-after: .. open-start
   :end-before: .. open-end

6. Typical curves
=================

The curves below are taken at the typical corner. Each plot names its run
(section 5.1) and its generator in its lower right corner.

.. figure:: plots/spectrum.png

   Output spectrum of the model at -6 dBFS and 1 kHz, 65,536 samples with a
   Blackman-Harris window, with the 4 kHz band shaded. The model's noise
   sources are estimates.

.. figure:: plots/transfer.png

   Test count against a DC input on the transistors (schematic), with the
   ideal count 128(1 + x).

.. figure:: plots/ota1_loop.png

   OTA1 differential loop gain and phase with its phi2 load, schematic,
   from ``bench/ota1_loop.sp``.

.. figure:: plots/settling.png

   First-integrator output in the phi2 of the largest step (+0.2 V), from
   ``bench/settling.sp`` on the extracted integrator, with the 0.1 % band
   around the final value.

.. figure:: integ1_layout.png

   Drawn first integrator, 506 x 287 um (``layout/render.py``).

7. EKV sizing against simulation
================================

Every transistor carries its inversion coefficient IC, length L and drain
current I_D in a comment beside it. The predicted transconductance
efficiency is

   gm/ID = 1/(n·U_T·(0.5 + sqrt(0.25 + IC)))

with the slope factor n taken from ``doc/ekv_tt.csv`` at the device's length
(``tools/ekv.py``, interpolated in log L) and U_T at 27 °C. The column IC (W)
gives the inversion coefficient that the drawn W/L and the fitted I_0 give at
the stated I_D, which shows where a stated IC does not follow from the
device's width.

The simulated gm/ID is read in plain ngspice at tt by
``tools/op_points.py``. A device that carries at least a tenth of its stated
I_D in its block's operating point (``bench/op_bias.sp``,
``bench/op_ota1.sp``, ``bench/op_ota2.sp``, with the CMFB refresh
capacitors replaced by their continuous-time equivalent) is read there. The
switches, the logic and every device that is off at DC have no operating
point at which their stated I_D flows, because that I_D is the peak current
of a switching edge. Each of them is read at its sizing point instead:
alone, with its gate tied to its drain, carrying its stated I_D.

7.1 GBW
-------

.. include:: datasheet_tables.rst
   :start-after: .. gbw-start
   :end-before: .. gbw-end

The model bench reads the GBW as the open-loop gain at 1 MHz times 1 MHz,
with the phi2 load, and ``ota1_loop`` reads the same quantity on its own
deck.

7.2 Summary
-----------

.. include:: datasheet_tables.rst
   :start-after: .. summary-start
   :end-before: .. summary-end

The devices biased in the OTAs and the bias mirror, the comparator's input
and cross-coupled pairs and most of the clock generator lie within 10 %. Two
causes account for the rest. The switch and gate cells (``swboot``,
``swboot_k2``, ``vrefboost``, ``swinv``, ``swnand``, ``nor2x1``), the
power-down devices, the integrators' top-plate and DAC switches and the
enables of the two rppd strings state an IC that their W/L and the fitted
I_0 do not give at the stated I_D, so for them the stated IC is a label
rather than a sizing figure. The other devices beyond 10 % (in the clock
generator, the comparator and the k = 2 sampling switch) have a length of
0.13 um and an IC of 20 or more, far past the IC = 2 point at which I_0 is
fitted, where the long-channel EKV expression no longer holds. The ranges of
each group are given above.

7.3 Devices
-----------

.. include:: datasheet_tables.rst
   :start-after: .. devices-start
   :end-before: .. devices-end

8. Regeneration
===============

``make datasheet`` runs ``tools/op_points.py`` and then ``tools/datasheet.py``
on a sign-off run folder (``RUN``, by default ``build/signoff/dsm``, with
``RUN_OTA1`` and ``RUN_INTEG1`` for the drawn cells' configurations). It
writes ``doc/datasheet_tables.rst`` and ``doc/plots/``. Figures that the
given runs do not hold are taken from ``doc/datasheet_baseline.toml``, which
is typed from the README's results table, and are marked with that run. A
missing or unreadable ``values.csv``, bench output or device table stops the
generation with an error.
