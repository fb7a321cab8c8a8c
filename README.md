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

The table below gives every row of the specification with the figure of
the clean-clone CI run of 2026-12-25 (`signoff run signoff/dsm.toml`,
commit 75a5b1f). Transistor figures come from the schematic with estimated
wire loads, since nothing is drawn yet; SNDR comes from the real-number
model with block parameters simulated at the same corner and noise
estimated from .noise and kT/C. Rows that are not met stand in
`signoff/pending` with their reasons.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| SNDR, -6 dBFS, 4 kHz (dB) | >= 80 | 83.14 | 86.66 | 77.96 | model | missed at fast |
| Test count (counts) | 154 to 166 | stopped | stopped | 161 | schematic | pending |
| TEST_PASS | 1 | stopped | stopped | 1 | schematic | pending |
| Convert, +0.25 FS (counts) | 154 to 166 | stopped | stopped | 160 | schematic | pending |
| Transfer, largest error (counts) | <= 6 | 3 of 4 levels stopped, +0.75 FS gives 223 (error 1) | | | schematic | pending |
| OTA1 DC gain at ±0.3 V (dB) | >= 55 | 61.97 | 63.06 | 60.16 | schematic | met |
| OTA1 gain, 60 mismatch samples (dB) | >= 50 | | 60.95 (worst) | | schematic | met |
| OTA1 offset sigma, 30 samples (mV) | <= 3 | 0.386 | | | schematic | met |
| Settling to 0.1 % (ns) | <= 160 | stopped | 176.2 | 88.5 | schematic | missed at slow |
| Power (uW) | <= 600 | 313.1 | | | schematic | met |
| OTA1 phase margin (deg) | >= 60 | 74.2 | 84.8 | 65.8 | schematic | met |
| OTA1 CM phase margin (deg) | >= 45 | 65.1 | 70.1 | 59.8 | schematic | met |
| OTA2 phase margin (deg) | >= 60 | 82.4 | 90.0 | 76.7 | schematic | met |
| OTA2 CM phase margin (deg) | >= 45 | 63.2 | 70.2 | 56.9 | schematic | met |
| Start-up (us) | <= 24 | stopped | stopped | 10.8 | schematic | pending |
| Model against transistors (counts) | <= 3 | stopped | stopped | 1 | model and schematic | pending |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | Icarus | met |
| Flow: violations, setup and hold slack (ns) | 0, >= 0 | 0; slow 193.04 and 0.423; fast 193.56 and 0.150 | | | OpenROAD | met |

"Stopped" means that ngspice ended the whole-core transient with
"timestep too small" before the count window closed. Where the transient
ran through (the fast corner), the modulator counted 161 in test mode and
160 for +0.25 FS at the normal input, against 160 expected, and the model
agreed within 1 count. The stop is described in `doc/design_notes.rst`.

## 3 Use

On a fresh machine of this kind (ngspice 45, Icarus Verilog 13, Yosys, the
OpenROAD flow scripts and the IHP SG13G2 kit under `$PDK_ROOT`):

```
make sim      # test-mode conversion at the typical corner, prints TEST_COUNT and TEST_PASS
make check    # builds the logic, runs the project's tests, then signoff run signoff/dsm.toml whole
```

The project needs `signoff`, the sign-off command installed on this machine,
and `make check` runs it on `signoff/dsm.toml`. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
listed in `signoff/pending`, which CI prints. `pytest` and `numpy` come from
PyPI and `.ci/run` installs them.

The clean-clone run of `.ci/run` (commit 1d4dc28, CI=true, empty HOME,
8 cores) took 1,340 s and ended SIGNOFF OPEN. Its longest single bench was
`transfer` at tt (822 s, four ngspice processes side by side); the longest
single ngspice run was `testmode` at the fast corner (781 s).

## 4 Files

The table below lists where each part of the design lives.

| Folder | Content |
|---|---|
| `spice/` | one analog block a file (hand-written subcircuits) |
| `bench/` | ngspice decks for every row and block, and their shared includes |
| `rtl/` | `dsm_test.sv` (logic), `dsm_model.sv` (real-number model), `tb/` (logic benches) |
| `tools/` | EKV sizing (`ekv.py`), measurements (`measure.py`), command benches |
| `flow/` | OpenROAD configuration, constraints and the flow bench |
| `signoff/` | configuration, the locked limits copy and the pending list |
| `doc/` | design notes, design review table, EKV table |
| `tests/` | measurement and model tests, `cases/` inputs, `faults/` planted faults |

`doc/ekv_tt.csv` is generated by `make ekv` (tools/ekv.py from
bench/ekv_char.sp) and committed with its generator.
