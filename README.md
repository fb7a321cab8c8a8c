# Hoopoe-Delta

Hoopoe-Delta is the readout modulator for the sensor channel of an industrial
sensor chip on IHP SG13G2. It is a second-order, single-bit,
switched-capacitor delta-sigma modulator with an oversampling ratio of 256 at
2.048 MHz, so its signal band is 4 kHz, and it runs from 1.08 to 1.32 V over
-40 to 85 °C. Full scale is ±0.5 V differential, (5/6)·VREF of the 0.6 V
bench reference. A test mode feeds +125 mV from an rppd divider of VREF and
counts the ones of 256 clock cycles after reset, so a tester can pass or fail
each die in 256 clocks.

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices,
cap_cmim capacitors and rppd resistors, with each transistor sized by the EKV
inversion-coefficient method. The test logic is synthesisable SystemVerilog,
and a real-number SystemVerilog model of the modulator serves the chip's
simulations. The first integrator, with OTA1 as a sub-cell and a
common-centroid capacitor array, is drawn by klayout.db scripts.

## 1 Block diagram

```
 VINP/VINN --[swboot]--+
 VREF, vtn (testdiv) --+--> integ1 --[swboot]--> integ2 --> comparator --> BITSTREAM --> dsm_test --> TEST_COUNT[8:0]
                            ota1 + SC CMFB        ota2 + SC CMFB   |                                  TEST_PASS
                            ^                     ^                |
                            +----- 1-bit DAC (VREF or VSS) <-------+
 CLK --> clkgen (phi1, phi1e, phi2, phi2e, phic, gated by PD, INT_RST and TEST_SEL from dsm_test)
 IBIAS 50 uA --> bias (cascoded mirrors) --> ota1, ota2;   VREF --> vcmi (0.35 V top-plate reset level)
```

## 2 Results

The table below gives every row of the specification. Figures marked CI
come from the clean-clone CI run of commit 4032be2 (`.ci/run`, 2026-12-25).
The whole-core count runs do not fit in CI (section 4), so their figures
come from `make core` runs of 2026-12-25 on commits c226d8f and 46e1ebf,
whose circuit differs from the present one only in the CMFB phase of design
notes 5.11. On the present circuit (commit 4032be2) the test-mode and
convert runs were repeated at tt, slow and fast and the agreement run at tt
and slow, with the same figures (160 with TEST_PASS high, and a difference
of 1); the transfer run and the agreement run at fast were not repeated. Every transistor
figure comes from the schematic with estimated wire loads, because the
drawn integrator is not simulated yet. SNDR comes from the real-number model
with block parameters simulated at the same corner, and its noise is an
estimate from .noise and kT/C. Rows that are not met in CI stand in
`signoff/pending` with their reasons.

| Row | Limit | tt | slow | fast | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| SNDR, -6 dBFS, 4 kHz (dB) | >= 80 | 87.08 | 88.45 | 86.21 | model | CI | met (stretch 86 met) |
| Test count (counts) | 154 to 166 | 160 | 160 | 160 | schematic | make core | pending, not measured in CI |
| TEST_PASS | 1 | 1 | 1 | 1 | schematic | make core | pending, not measured in CI |
| Convert, +0.25 FS (counts) | 154 to 166 | 160 | 160 | 160 | schematic | make core | pending, not measured in CI |
| Transfer, largest error (counts) | <= 6 | 0 | | | schematic | make core | pending, not measured in CI |
| OTA1 DC gain at ±0.3 V (dB) | >= 55 | 61.97 | 63.06 | 60.14 | schematic | CI | met |
| OTA1 gain, 60 mismatch samples (dB) | >= 50 | | 60.95 (worst) | | schematic | CI | met |
| OTA1 offset sigma, 30 samples (mV) | <= 3 | 0.385 | | | schematic | CI | met |
| Settling to 0.1 % (ns) | <= 160 | 91.6 | 131.7 | 89.2 | schematic | CI | met |
| Power (uW) | <= 600 | 310.9 | | | schematic | CI | met |
| OTA1 phase margin (deg) | >= 60 | 74.6 | 85.2 | 66.2 | schematic | CI | met |
| OTA1 CM phase margin (deg) | >= 45 | 64.0 | 69.4 | 58.3 | schematic | CI | met |
| OTA2 phase margin (deg) | >= 60 | 83.3 | 91.0 | 77.6 | schematic | CI | met |
| OTA2 CM phase margin (deg) | >= 45 | 61.6 | 69.4 | 54.5 | schematic | CI | met |
| Start-up (us) | <= 24 | none | none | none | schematic | CI | pending, OTA2's common mode 10.6, 34.0 and -15.2 mV from VCMO |
| Model against transistors (counts) | <= 3 | 1 | 1 | 1 | model and schematic | make core | pending, not measured in CI |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | Icarus | CI | met |
| Flow: violations, setup and hold slack (ns) | 0, >= 0 | 0; slow 193.04 and 0.423; fast 193.56 and 0.150 | | | OpenROAD | CI | met |
| Model OTA1 gain (dB), own row | >= 55 | 61.98 | 63.12 | 60.13 | schematic | CI | met |
| Power-down current (uA), own row | <= 1 | 0.060 | 0.040 | 0.538 | schematic | CI | met |

The transfer levels of -0.75, -0.5, +0.5 and +0.75 FS counted 32, 64, 192
and 224, exactly 128(1 + x), and the model counted 159 against the
transistors' 160 at every corner. In the start-up runs both rail starts
reach the same levels within about 10 us, but OTA2's output common mode
stays more than 10 mV from VCMO, so the bench gives no ready time (design
notes 5.11 has the runs and the likely cause). All four planted faults were caught in the same
CI run.

## 3 Layout

The first integrator is drawn by four klayout.db scripts that place the
kit's PCells and draw every wire at coordinates computed in the script:
`layout/switches.py` (the bootstrapped switches at k = 1 and 2, the group
gates and vrefboost, on a common 13.6 um row height), `layout/ota1.py`
(OTA1's core with its interdigitated pair and loads, and OTA1 with its
CMFB), `layout/caparray.py` (the 72 Cs1 and Cint1 units in a
common-centroid array inside a ring of dummies) and `layout/integ1.py` (the
integrator around them). `make layout` writes the GDS to `build/gds`, which
is never committed, and `doc/integ1_layout.png` shows the result
(506 x 287 um).

Each cell gave zero errors in the kit's KLayout DRC deck and matched its
schematic in signoff's LVS, run on 2026-12-25 with
`signoff run --only drc,lvs` on a scratch configuration that lists the
drawn cells. LVS compares against the schematics without their estimated
wire-load capacitors, which it refuses, and with the k = 2 switches written
as `swboot_k2`. The project's own rule script (`make rules`,
`tools/layout_rules.py`) measures LU.b and the wide-line spacing rules on
the drawn integrator in CI and finds no violation. The drawn cells are not
yet simulated, since the decks still take the schematics (design notes
6.12 lists what that needs), so every transistor figure above comes from
the schematic.

## 4 Use

On a fresh machine of this kind (ngspice 45, Icarus Verilog 13, KLayout,
Yosys, the OpenROAD flow scripts and the IHP SG13G2 kit under `$PDK_ROOT`):

```
make sim      # test-mode conversion at the typical corner, prints TEST_COUNT and TEST_PASS
make check    # builds the logic and the layout, runs the rule script and the tests, then signoff run signoff/dsm.toml whole
```

The project needs `signoff`, the sign-off command installed on this machine,
and `make check` runs it on `signoff/dsm.toml`. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
listed in `signoff/pending`, which CI prints. `pytest` and `numpy` come from
PyPI and `.ci/run` installs them.

`make sim` runs one whole-core transient of about 350 clock cycles, which
takes 75 to 110 minutes of one core. The other targets are listed below.

| Target | What it runs |
|---|---|
| `make core` | every count bench to its end at every corner (`bench/core.toml`), thirteen ngspice runs of 75 to 110 minutes each |
| `make crossings` | each block's shortest bench at the crossings of the ranges (`bench/crossings.toml`), results in `doc/crossings.rst` |
| `make layout` | the drawn cells, into `build/gds` |
| `make rules` | the project's LU.b and wide-line spacing script on the drawn integrator |
| `make ekv` | the EKV characterisation table `doc/ekv_tt.csv` |

The clean-clone run of `.ci/run` on commit 4032be2 (CI=true, empty HOME,
8 cores) took 2,901 s and ended SIGNOFF OPEN. It is over the 30 minutes
that CI aims at because of three benches: `power` at tt, whose transient
runs the 64-clock hold and 64 more cycles of the whole core (44 minutes,
the longest single run), the start-up bench's two 33 us runs a corner
(22 to 23 minutes) and the settling bench at slow (16 minutes). The count
benches stop at their 15-minute limit.

## 5 Files

The table below lists where each part of the design lives.

| Folder | Content |
|---|---|
| `spice/` | one analog block a file (hand-written subcircuits) |
| `bench/` | ngspice decks for every row and block, their shared includes, and the configurations of `make core` and `make crossings` |
| `rtl/` | `dsm_test.sv` (logic), `dsm_model.sv` (real-number model), `tb/` (logic benches) |
| `layout/` | the klayout.db scripts of the first integrator and `render.py`, which draws its picture |
| `tools/` | EKV sizing (`ekv.py`), measurements (`measure.py`), the layout rule script, command benches |
| `flow/` | OpenROAD configuration, constraints and the flow bench |
| `signoff/` | configuration, the locked limits copy and the pending list |
| `doc/` | design notes, design review table, crossing runs, EKV table, layout picture |
| `tests/` | measurement, rule-script and model tests, `cases/` inputs, `faults/` planted faults |

`doc/ekv_tt.csv` is generated by `make ekv` (tools/ekv.py from
bench/ekv_char.sp) and `doc/integ1_layout.png` by `layout/render.py`; both
are committed with their generators.
