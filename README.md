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

The table below gives every row of the specification and the project's own
power-down and model rows. It is the summary of the datasheet
(`doc/datasheet.rst`, section 5) and names the same runs. Figures marked CI
come from the clean-clone CI run of commit a837f88 (`.ci/run`, 2026-12-27),
in which `ota1` and `integ1` ended SIGNOFF PASS and the `dsm` rows passed
or stood in `signoff/pending` (51 of 56 items, the five count rows pending;
5 of 5 planted faults caught; the run ended with exit 0 after 88
minutes, section 4.1); later commits change only the documents, the
datasheet's tables and the reasons in `signoff/pending`. The whole-core count runs do not fit in CI
(section 4.1 and design notes 8.3), so their figures come from
`signoff sim bench/core.toml testmode convert --corner tt,slow,fast` on
the schematic, marked make core: the circuit and pin times of commit
4316cfe, which are those of the CI run (design notes 9.8), with the model's
count of the test-mode run giving the agreement row; transfer comes from
`make core` at tt on commit c226d8f (2026-12-25), whose circuit differs
from the present one in the CMFB phase of design notes 5.11, in OTA2's load
bias and CMFB of design notes 5.12 and in OTA2's bias mirror of design
notes 9.2. On commit 736bcc2, with the extracted integ1, the test-mode run
at tt gave 160 with TEST_PASS high. Rows marked extracted simulate Magic's
capacitive extraction of the drawn cell with every other block on its
schematic; the other transistor figures come from the schematic with
estimated wire loads. SNDR comes from the real-number model with block
parameters simulated at the same corner, and its noise is an estimate from
.noise and kT/C. Rows that are not met in CI stand in `signoff/pending` with
their reasons.

| Row | Limit | tt | slow | fast | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| SNDR, -6 dBFS, 4 kHz (dB) | >= 80 | 87.03 | 88.61 | 86.14 | model | CI | met (stretch 86 met) |
| Test count (counts) | 154 to 166 | 160 | 160 | 160 | schematic (tt also extracted integ1) | make core 4316cfe | pending, not measured in CI |
| TEST_PASS | 1 | 1 | 1 | 1 | schematic (tt also extracted integ1) | make core 4316cfe | pending, not measured in CI |
| Convert, +0.25 FS (counts) | 154 to 166 | 160 | 160 | 160 | schematic | make core 4316cfe | pending, not measured in CI |
| Transfer, largest error (counts) | <= 6 | 0 | | | schematic | make core c226d8f | pending, not measured in CI |
| OTA1 DC gain at ±0.3 V (dB) | >= 55 | 61.97 | 63.06 | 60.14 | extracted ota1 | CI (dsm and ota1) | met |
| OTA1 gain, 60 mismatch samples (dB) | >= 50 | | 60.96 (worst) | | extracted ota1 | CI | met |
| OTA1 offset sigma, 30 samples (mV) | <= 3 | 0.526 | | | extracted ota1 | CI | met |
| Settling to 0.1 % (ns) | <= 160 | 111.9 | 129.2 | 116.9 | extracted integ1 | CI (dsm and integ1) | met |
| Power (uW) | <= 600 | 311.2 | | | schematic | CI | met |
| OTA1 phase margin (deg) | >= 60 | 74.6 | 85.2 | 66.2 | schematic | CI | met |
| OTA1 CM phase margin (deg) | >= 45 | 64.0 | 69.4 | 58.3 | schematic | CI | met |
| OTA2 phase margin (deg) | >= 60 | 90.1 | 98.6 | 84.0 | schematic | CI | met |
| OTA2 CM phase margin (deg) | >= 45 | 60.1 | 66.2 | 53.8 | schematic | CI | met |
| Start-up (us) | <= 24 | 13.9 | 13.9 | 13.4 | schematic | CI | met |
| Model against transistors (counts) | <= 3 | 1 | 0 | 0 | model and schematic | make core 4316cfe | pending, not measured in CI |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | Icarus | CI | met |
| Flow: violations, setup and hold slack (ns), 5 % derate | 0, >= 0 | 0; slow 193.04 and 0.423; fast 193.56 and 0.150 | | | OpenROAD | CI | met |
| Model OTA1 gain (dB), own row | >= 55 | 61.98 | 63.12 | 60.13 | model | CI | met |
| Power-down current (uA), own row | <= 1 | 0.062 | 0.042 | 0.537 | schematic | CI | met |

The transfer levels of -0.75, -0.5, +0.5 and +0.75 FS counted 32, 64, 192
and 224, exactly 128(1 + x), and in the test-mode runs the model counted
159, 160 and 160 against the transistors' 160 at tt, slow and fast. The
pin-sequence bench (`make pinseq`) ran its eight sequences and clock duties
through at slow on commit 0e2ae93's circuit, with 160 and TEST_PASS high at
45 % and 55 % duty (design notes 8.2). In the start-up runs both rail starts
are ready after 13.4 to 13.9 us, with both output common modes within
5.9 mV of VCMO. All five planted faults were caught in the same CI run. CI
runs the power deck on the schematic, which cuts its run by 43 %; the same
deck on the extracted integ1 gave 316.33 uW at tt (`signoff sim`,
2026-12-27, circuit of commit 6b90365, design notes 9.9). A rerun of the
four transfer levels at tt on the present circuit (`signoff sim
bench/core.toml transfer`, 2026-12-27), started 93 minutes before the CI
run and set to the lowest priority while it ran, reached 134 to 135 us of its 161.6 us before its 180-minute
stop ended it, so it gave no count; transfer's figures stay those of
commit c226d8f.

Every block figure that the design review names is judged by a row of the
project's own configuration at tt, slow and fast (design notes 9.1), each
limit with its reason in the row. The table below gives the worst figure
of each over the three corners in the same CI run, all on the schematic
with estimated wire loads; the datasheet gives every corner.

| Row | Figure | Limit | Worst (corner) | Unit |
|---|---|---|---|---|
| `clkgen_nonoverlap` | `clkgen.nonoverlap_ns` | >= 5 | 8.506 (fast) | ns |
| `clkgen_early_lead` | `clkgen.early_lead_ns` | >= 2.5 | 3.146 (fast) | ns |
| `clkgen_early_rise` | `clkgen.early_rise_ns` | -1 to 1 | 0.198 (fast) | ns |
| `clkgen_phase_min` | `clkgen.phase_min_ns` | >= 200 | 226.1 (slow) | ns |
| `clkgen_pd` | `clkgen.pd_ok` | >= 1 | 1 (tt) |  |
| `clkgen_logic` | `clkgen.logic_ok` | >= 1 | 1 (tt) |  |
| `swboot_oxide` | `swboot.oxide_max_v` | <= 1.6 | 1.331 (fast) | V |
| `swboot_oxide_boost` | `swboot.oxide_boost_pmos_v` | <= 1.6 | 1.323 (fast) | V |
| `swboot_excursion` | `swboot.excursion_max_v` | <= 0.3 | 0.162 (slow) | V |
| `switch_input` | `switches.input_ohm` | <= 3000 | 412.1 (slow) | Ohm |
| `switch_dac_vref` | `switches.dac_vref_ohm` | <= 3000 | 366.8 (slow) | Ohm |
| `switch_dac_vss` | `switches.dac_vss_ohm` | <= 3000 | 461 (slow) | Ohm |
| `switch_sample2` | `switches.sample2_ohm` | <= 20000 | 1298 (slow) | Ohm |
| `switch_cmfb` | `switches.cmfb_ohm` | <= 30000 | 2044 (slow) | Ohm |
| `switch_vdd` | `switches.vdd_ohm` | <= 15000 | 1315 (slow) | Ohm |
| `switch_fixed_vref` | `switches.fixed_vref_ohm` | <= 20000 | 1969 (slow) | Ohm |
| `switch_top` | `switches.top_ohm` | <= 2500 | 745.5 (slow) | Ohm |
| `switch_vg` | `switches.vg_ohm` | <= 2500 | 320.3 (slow) | Ohm |
| `comparator_resolves` | `comparator.resolves` | >= 1 | 1 (tt) |  |
| `comparator_t_dec` | `comparator.t_dec_ns` | <= 20 | 1.842 (slow) | ns |
| `comparator_offset` | `comparator.offset_mv` | -20 to 20 | -15.80 to +15.37 (tt, mean -+ 3 sigma of 30 samples, sigma 5.2) | mV |
| `comparator_excursion` | `comparator.excursion_max_v` | <= 0.3 | 0.1597 (tt) | V |
| `bias_ib1` | `bias.ib1_ua` | 9.5 to 10.5 | 10.29 (fast) | uA |
| `bias_ib2` | `bias.ib2_ua` | 2.375 to 2.625 | 2.552 (tt) | uA |
| `test_level` | `dividers.vtest_mv` | 122.5 to 127.5 | 124.2 (fast) | mV |
| `vcmi_level` | `dividers.vcmi_v` | 0.29 to 0.37 | 0.3503 (slow) | V |
| `ota1_vsd_margin` | `ota1_devices.vsd_margin_mv` | >= 50 | 127.9 (fast) | mV |
| `startup_cm1_high` | `startup.cm1_at_pd_high` | >= 0.9 | 0.9744 (slow) | V |
| `startup_cm2_high` | `startup.cm2_at_pd_high` | >= 0.9 | 1.047 (fast) | V |
| `startup_cm1_low` | `startup.cm1_at_pd_low` | -0.25 to 0.25 | 0.203 (slow) | V |
| `startup_cm2_low` | `startup.cm2_at_pd_low` | -0.25 to 0.25 | 0.1921 (slow) | V |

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
| `make core` | every count bench to its end at every corner (`bench/core.toml`): test mode, convert and transfer on the schematic, the test mode on the extracted integ1; the power deck at tt on the extracted integ1 |
| `make pinseq` | the test mode at slow over eight pin sequences and clock duties (`bench/pinseq.toml`) |
| `make crossings` | each block's shortest bench at the crossings of the ranges (`bench/crossings.toml`), results in `doc/crossings.rst` |
| `make layout` | the drawn cells, into `build/gds` |
| `make rules` | the project's LU.b and wide-line spacing script on the drawn integrator |
| `make ekv` | the EKV characterisation table `doc/ekv_tt.csv` |
| `make datasheet` | the datasheet's tables and curves (`doc/datasheet_tables.rst`, `doc/plots/`) from the sign-off run folders under `build/signoff/` and the operating points of `tools/op_points.py` |

### 4.1 Benches

The table below lists every bench, longest first, with the wall time of
its longest run in the clean-clone CI run of commit a837f88 (8 cores; the
three configurations ran side by side, with a load near 14 for the first
61 minutes, beside four transfer runs of `signoff sim bench/core.toml` at
the lowest priority, nice 19, which took the cores that CI left idle) or,
for the benches that run outside CI, in the runs named in section 2.
Benches with no configuration named belong to `signoff/dsm.toml`.

| Bench | What it shows | Corners | Runs in | Time (min) |
|---|---|---|---|---|
| `testmode` (`bench/core.toml`) | test count, TEST_PASS and the model's count difference, tester order | tt, slow, fast | `make core` | about 120 each with 6 to 8 runs sharing the cores (commit 4316cfe); about an hour at tt on a quiet machine, at the 23 s of one core per simulated us that the review measured |
| `convert` (`bench/core.toml`) | count of +0.25 FS through the normal input | tt, slow, fast | `make core` | about 120 each, beside the test-mode runs (commit 4316cfe) |
| `transfer` (`bench/core.toml`) | counts at four input levels | tt | `make core` | four runs side by side; stopped at 180 minutes, at 134 to 135 of 161.6 us, the last 87 of them at the lowest priority beside the CI run of commit a837f88 (2026-12-27) |
| `pinseq` (`bench/pinseq.toml`) | six pin sequences through the start-up and two clock duties to their counts | slow | `make pinseq` | 112 (eight runs side by side, commit 0e2ae93) |
| `testmode_extracted` (`bench/core.toml`) | the test mode on the extracted integ1 | tt, slow, fast | `make core` | 139 at tt (commit 736bcc2) |
| `power` (`bench/core.toml`) | the power deck on the extracted integ1 | tt | `make core` | 81.2 (2026-12-27, beside six other runs, design notes 9.9) |
| `power` | supply and reference power over 64 cycles of zero input after a 40-cycle reset hold, schematic | tt | CI | 74.4 (its stop is 90) |
| `settling` (`signoff/integ1.toml`) | first-integrator settling, extracted integ1 | tt, slow, fast | CI | 60.5 |
| `settling` | the same in the main configuration | tt, slow, fast | CI | 59.7 |
| `startup` | start-up from either rail and the output levels at PD fall | tt, slow, fast | CI | 53.4 (two runs a corner; its stop is 90) |
| `model` | SNDR of the real-number model on block parameters simulated at the corner | tt, slow, fast | CI | 4.0 |
| `flow` | OpenROAD flow of the logic: violations, setup and hold slack | own slow and fast | CI | 2.4 |
| `comparator` | resolution, decision time, excursion; offset over 30 mismatch samples at tt | tt, slow, fast | CI | 1.2 a run, 33 runs |
| `powerdown` | power-down current | tt, slow, fast | CI | 1.1 |
| `testmode`, `convert`, `transfer` | the count decks start; stopped after 1 minute | as in `make core` | CI | 1.0 |
| `ota1_dc` (`signoff/ota1.toml`) | OTA1 gain at ±0.3 V, extracted | tt, slow, fast | CI | 1.0 |
| `clkgen`, `swboot`, `switches` | phase timing and levels; boot-cell oxide and excursion; each switch kind's resistance | tt, slow, fast | CI | under 1 |
| `ota1_dc` | OTA1 gain, offset over 30 samples, gain over 60 mismatch samples, extracted | tt, slow, fast | CI | under 1 a run, 93 runs |
| `ota1_loop`, `ota2_loop`, `ota1_devices`, `bias`, `dividers`, `logic` | loop phase margins; the pair's headroom; bias currents; test level and VCMI; logic bench and reset test | tt, slow, fast; none for `logic` | CI | under 1 |

The run ended with exit 0 after 5267 s (88 minutes), inside the 90
minutes that CI may take and over the 60 aimed at: 124 tests passed,
`integ1` and `ota1` SIGNOFF PASS, `dsm` SIGNOFF OPEN with 51 of 56 spec
items passed and the five count rows pending, and 5 of 5 planted faults
caught in 406 s; `signoff run signoff/dsm.toml` reported its spec check
after 4801 s. The power bench is still the CI's longest run: it started
5.6 minutes in, behind the OTA1 mismatch samples, shared the cores with
twelve other whole-core runs (settling in both configurations, start-up)
until the 61st minute and was CI's only run for its last 19 minutes,
beside the four transfer runs. Before this
change the same CI took 7829 s (commit 048b702), with the power deck on
the extracted integ1 and 67.8 us long (design notes 9.9).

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
