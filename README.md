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

The table below gives every row of the specification. It is the summary
of the datasheet (`doc/datasheet.rst`, section 5) and names the same runs.
Figures marked CI come from the clean-clone CI run of commit e8cc9a0
(`.ci/run`, 2026-12-26), whose three configurations ended SIGNOFF OPEN
(`dsm`) and SIGNOFF PASS (`ota1`, `integ1`). The whole-core count runs do
not fit in CI (section 4), so their figures come from `make core` runs of
2026-12-25 on commits c226d8f and 46e1ebf, whose circuit differs from the
present one in the CMFB phase of design notes 5.11 and in OTA2's load bias
and CMFB of design notes 5.12. On commit 4032be2, with the first of those
changes, the test-mode and convert runs were repeated at tt, slow and fast
and the agreement run at tt and slow, with the same figures (160 with
TEST_PASS high, and a difference of 1); the transfer run and the agreement
run at fast were not repeated. After the OTA2 change (commit 33af8c7,
2026-12-26) `signoff sim bench/core.toml testmode convert` gave 160 with
TEST_PASS high in both benches at tt, slow and fast, and on commit 736bcc2,
with the extracted integ1, the test-mode run at tt gave 160 with TEST_PASS
high again; the transfer and agreement runs have not been repeated since.
Rows marked extracted simulate Magic's capacitive extraction of the drawn
cell with every other block on its schematic; the other transistor figures
come from the schematic with estimated wire loads. SNDR comes from the
real-number model with block parameters simulated at the same corner, and
its noise is an estimate from .noise and kT/C. Rows that are not met in CI
stand in `signoff/pending` with their reasons.

| Row | Limit | tt | slow | fast | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| SNDR, -6 dBFS, 4 kHz (dB) | >= 80 | 87.03 | 88.47 | 86.17 | model | CI | met (stretch 86 met) |
| Test count (counts) | 154 to 166 | 160 | 160 | 160 | schematic (tt also extracted integ1) | make core | pending, not measured in CI |
| TEST_PASS | 1 | 1 | 1 | 1 | schematic (tt also extracted integ1) | make core | pending, not measured in CI |
| Convert, +0.25 FS (counts) | 154 to 166 | 160 | 160 | 160 | schematic | make core | pending, not measured in CI |
| Transfer, largest error (counts) | <= 6 | 0 | | | schematic | make core | pending, not measured in CI |
| OTA1 DC gain at ±0.3 V (dB) | >= 55 | 61.97 | 63.06 | 60.14 | extracted ota1 | CI (dsm and ota1) | met |
| OTA1 gain, 60 mismatch samples (dB) | >= 50 | | 60.96 (worst) | | extracted ota1 | CI | met |
| OTA1 offset sigma, 30 samples (mV) | <= 3 | 0.526 | | | extracted ota1 | CI | met |
| Settling to 0.1 % (ns) | <= 160 | 111.9 | 129.9 | 117.0 | extracted integ1 | CI (dsm and integ1) | met |
| Power (uW) | <= 600 | 311.4 | | | schematic | CI | met |
| OTA1 phase margin (deg) | >= 60 | 74.6 | 85.2 | 66.2 | schematic | CI | met |
| OTA1 CM phase margin (deg) | >= 45 | 64.0 | 69.4 | 58.3 | schematic | CI | met |
| OTA2 phase margin (deg) | >= 60 | 90.0 | 98.6 | 84.0 | schematic | CI | met |
| OTA2 CM phase margin (deg) | >= 45 | 60.0 | 66.2 | 53.8 | schematic | CI | met |
| Start-up (us) | <= 24 | 13.9 | 13.9 | 13.4 | schematic | CI | met |
| Model against transistors (counts) | <= 3 | 1 | 1 | 1 | model and schematic | make core | pending, not measured in CI |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | Icarus | CI | met |
| Flow: violations, setup and hold slack (ns), 5 % derate | 0, >= 0 | 0; slow 193.04 and 0.423; fast 193.56 and 0.150 | | | OpenROAD | CI | met |
| Model OTA1 gain (dB), own row | >= 55 | 61.98 | 63.12 | 60.13 | model | CI | met |
| Power-down current (uA), own row | <= 1 | 0.062 | 0.042 | 0.539 | schematic | CI | met |

The transfer levels of -0.75, -0.5, +0.5 and +0.75 FS counted 32, 64, 192
and 224, exactly 128(1 + x), and the model counted 159 against the
transistors' 160 at every corner. In the start-up runs both rail starts
are ready after 13.4 to 13.9 us, with both output common modes within
5.9 mV of VCMO (design notes 5.12). All four planted faults were caught in
the same CI run. On the schematic, the previous CI run (commit 9e79b15)
gave an offset sigma of 0.385 mV and settling of 91.5, 131.1 and 89.2 ns;
design notes 6.13 and 6.14 compare the two.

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

`signoff/ota1.toml` and `signoff/integ1.toml` sign off the drawn `ota1`
and `integ1` on their own, each with one row at tt, slow and fast: OTA1's
gain at ±0.3 V on `bench/ota1_dc.sp` and the first integrator's settling
on `bench/settling.sp`, both simulated on Magic's extraction. In the
CI runs of commits 9e79b15 and e8cc9a0 both ended SIGNOFF PASS with zero DRC errors and
LVS matched (82 devices in ota1, 277 in integ1, against the schematics that
`make schem` copies without their estimated wire-load capacitors, which LVS
refuses). The extraction puts about 385 fF on each virtual ground and
515 fF on each output, against 20 and 50 fF estimated, and the settling
rises by up to 28 ns at tt and fast (design notes 6.13).

The main configuration `signoff/dsm.toml` gives both cells their layouts
too (`signoff/parts/drawn_cells.toml`), so its OTA1 gain, offset and mismatch
rows and its settling row simulate the extraction. The other benches that
hold OTA1 or integ1 keep the schematic with the estimated wire loads, each
for a reason given in the configuration and in design notes 6.14 and 8.3:
`ota1_devices` and `powerdown` read devices and nodes by hierarchical names
that the flat extraction renumbers, `ota1_loop` breaks OTA1's common-mode
loop where the extraction joins it, and `power`, `startup` and the count
benches take about 1.7 times as long on the extracted integrator. The
project's own rule script (`make rules`, `tools/layout_rules.py`) measures
LU.b and the wide-line spacing rules on the drawn integrator in CI and
finds no violation.

## 4 Use

On a fresh machine of this kind (ngspice 45, Icarus Verilog 13, KLayout,
Yosys, the OpenROAD flow scripts and the IHP SG13G2 kit under `$PDK_ROOT`):

```
make sim      # test-mode conversion at the typical corner, prints TEST_COUNT and TEST_PASS
make check    # builds the logic and the layout, runs the rule script and the tests, then signoff on every configuration
```

The project needs `signoff`, the sign-off command installed on this machine,
and `make check` runs it on `signoff/dsm.toml`, `signoff/integ1.toml` and
`signoff/ota1.toml` side by side. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
listed in `signoff/pending`, which CI prints. `pytest` and `numpy` come from
PyPI and `.ci/run` installs them.

`make sim` runs one whole-core test-mode transient of about 330 clock
cycles on the schematic, which takes about an hour of one core on a quiet
machine. The other targets are listed below.

| Target | What it runs |
|---|---|
| `make core` | every count bench to its end at every corner (`bench/core.toml`): test mode, convert and transfer on the schematic, the test mode and power on the extracted integ1 |
| `make pinseq` | the test mode at slow over eight pin sequences and clock duties (`bench/pinseq.toml`) |
| `make crossings` | each block's shortest bench at the crossings of the ranges (`bench/crossings.toml`), results in `doc/crossings.rst` |
| `make layout` | the drawn cells, into `build/gds` |
| `make rules` | the project's LU.b and wide-line spacing script on the drawn integrator |
| `make ekv` | the EKV characterisation table `doc/ekv_tt.csv` |
| `make datasheet` | the datasheet's tables and curves (`doc/datasheet_tables.rst`, `doc/plots/`) from the sign-off run folders under `build/signoff/` and the operating points of `tools/op_points.py` |

### 4.1 Benches

The table below lists every bench, longest first, with the wall time of
its longest run in the clean-clone CI run of commit XXX (8 cores, a load
near XXX while the long runs overlapped) or, for the benches that run
outside CI, in the runs named. Benches whose name has no configuration
belong to `signoff/dsm.toml`.

XXX

XXX (CI wall time paragraph)

## 5 Files

The table below lists where each part of the design lives.

| Folder | Content |
|---|---|
| `spice/` | one analog block a file (hand-written subcircuits) |
| `bench/` | ngspice decks for every row and block, their shared includes, and the configurations of `make core` and `make crossings` |
| `rtl/` | `dsm_test.sv` (logic), `dsm_model.sv` (real-number model), `tb/` (logic benches and the model's SNDR and count testbenches) |
| `layout/` | the klayout.db scripts of the first integrator and `render.py`, which draws its picture |
| `tools/` | EKV sizing (`ekv.py`), measurements (`measure.py`), the layout rule script, command benches |
| `flow/` | OpenROAD configuration, constraints and the flow bench |
| `signoff/` | the configurations, the locked limits copy, the pending list and `parts/`, fragments that several configurations include |
| `doc/` | datasheet with its generated tables and curves, design notes, design review table, crossing runs, EKV table, layout picture |
| `tests/` | measurement, rule-script and model tests, `cases/` inputs, `faults/` planted faults |

`doc/ekv_tt.csv` is generated by `make ekv` (tools/ekv.py from
bench/ekv_char.sp), `doc/integ1_layout.png` by `layout/render.py`, and
`doc/datasheet_tables.rst` and `doc/plots/` by `make datasheet`
(tools/datasheet.py); all are committed with their generators.
