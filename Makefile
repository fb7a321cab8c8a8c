# ----------------------------------------------------------------------------
# Makefile  Build, simulate and sign off Hoopoe-Delta
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/dsm.toml
export TMPDIR := /tmp

.PHONY: all rtl schem layout rules sim check test signoff ekv datasheet crossings core pinseq clean

all: rtl layout

# logic for the transistor benches
rtl: build/rtl/dsm_test

build/rtl/dsm_test: rtl/dsm_test.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# LVS schematics of the drawn cells, without the estimated wire loads (cw*)
DRAWN := integ1 ota1 swboot swboot_k2 swnand swinv nor2x1 vrefboost
schem:
	mkdir -p build/schem
	for cell in $(DRAWN); do sed '/^cw/d' spice/$$cell.spice > build/schem/$$cell.spice; done

# drawn cells, written to build/gds
PDK_ROOT ?= /opt/pdk
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
layout: schem
	$(KLAYOUT) layout/switches.py
	$(KLAYOUT) layout/ota1.py
	$(KLAYOUT) layout/caparray.py
	$(KLAYOUT) layout/integ1.py

# latch-up tie distance and wide-line spacing on the drawn integrator
rules:
	$(PYTHON) tools/layout_rules.py build/gds/integ1.gds integ1

# test-mode conversion at the typical corner
sim: rtl
	$(SIGNOFF) sim bench/core.toml testmode --corner tt --out build/sim | tee build/sim.log
	@awk -F'[=, ]+' '/^testmode tt:/ { for (i = 1; i <= NF; i++) { if ($$i == "count") c = $$(i+1); if ($$i == "pass") p = $$(i+1) } } \
	  END { if (c == "") exit 1; printf "TEST_COUNT = %d\nTEST_PASS  = %d\n", c, p }' build/sim.log

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# full sign-off run. The drawn cells' own configurations run beside the
# main one, so that their extracted transients fill the cores that the
# main run leaves idle behind its longest bench.
SIGNOFF_LOGS := build/signoff.log build/signoff-integ1.log build/signoff-ota1.log
signoff: rtl layout
	mkdir -p build
	$(SIGNOFF) run signoff/integ1.toml -j 3 > build/signoff-integ1.log 2>&1 & \
	$(SIGNOFF) run signoff/ota1.toml -j 1 > build/signoff-ota1.log 2>&1 & \
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.log; wait
	@cat build/signoff-ota1.log build/signoff-integ1.log
	@for log in $(SIGNOFF_LOGS); do \
	  echo "$$log: $$(tail -n 1 $$log)"; \
	  tail -n 1 $$log | grep -Eq 'SIGNOFF (PASS|OPEN)' || exit 1; \
	done

check: rtl layout rules test signoff

# EKV characterisation table, doc/ekv_tt.csv
ekv:
	$(PYTHON) tools/ekv.py char --corner tt

# datasheet tables and plots from the sign-off runs, doc/datasheet_tables.rst
# and doc/plots; figures the runs lack come from doc/datasheet_baseline.toml
# (RUN_NOTE names the runs, for example the commit of a CI run)
RUN        ?= build/signoff/dsm
RUN_OTA1   ?= build/signoff/ota1
RUN_INTEG1 ?= build/signoff/integ1
RUN_NOTE   ?=
datasheet:
	$(PYTHON) tools/op_points.py --corner tt --out build/op
	$(PYTHON) tools/datasheet.py --baseline doc/datasheet_baseline.toml --devices build/op/tt/devices.csv \
	  --run dsm $(RUN) "$(RUN_NOTE)signoff run signoff/dsm.toml" \
	  --run ota1 $(RUN_OTA1) "$(RUN_NOTE)signoff run signoff/ota1.toml" \
	  --run integ1 $(RUN_INTEG1) "$(RUN_NOTE)signoff run signoff/integ1.toml"

# block benches at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_low,ff_hot_low,ss_hot_high,ff_passives_wcs,ss_passives_bcs
crossings: rtl
	mkdir -p build
	$(SIGNOFF) sim bench/crossings.toml clkgen swboot switches comparator bias dividers ota1_dc \
	  ota1_devices ota1_loop ota2_loop powerdown model --corner $(CROSSINGS) --out build/crossings -j 2 | tee build/crossings.log

# whole-core count runs at every corner, the test mode also on the extracted
# integ1, and the power deck at tt on the extracted integ1, outside CI
core: rtl layout
	mkdir -p build
	$(SIGNOFF) sim bench/core.toml testmode testmode_extracted convert transfer --out build/core -j 8 | tee build/core.log
	$(SIGNOFF) sim bench/core.toml power --corner tt --out build/core_power | tee build/core_power.log

# test-mode runs over pin sequences and clock duty at the slow corner
pinseq: rtl
	mkdir -p build
	$(SIGNOFF) sim bench/pinseq.toml pinseq --corner slow --out build/pinseq | tee build/pinseq.log

clean:
	rm -rf build
