# Fanrise: make runs the main job (the whole modulator at the typical corner);
# make test runs the unit tests and the sign-off, as CI does.
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CONVERSION_MINUTES := 25
RUNNABLE := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all conversion test unit layout signoff pending speed switch-ron blocks crossings excursions flow cal-logic sndr plots overload clean

all: conversion

# The typical-corner conversion (vin = +0.2 V and -0.3 V), printing its figures
CONVERSION_RUN := build/signoff/fanrise.sim.conversion/spec/conversion
conversion: layout
	@echo "conversion: the whole modulator at tt, +0.2 V and -0.3 V side by side, 300 cycles each,"
	@echo "conversion: then the model on each; about $(CONVERSION_MINUTES) minutes."
	@echo "conversion: each run's progress is in $(CONVERSION_RUN)/tt_vin_*/command.log"
	$(SIGNOFF) sim signoff/fanrise.toml conversion --corner tt

test: unit layout signoff

# The drawn core: Magic Tcl over the kit's device generators, GDS under build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := fr_ota1 fr_int1
layout: $(DRAWN:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $<
	test -s $@

unit:
	python3 -m pytest -q tests

# signoff run on each configuration in signoff/, then the pending list; SIGNOFF FAIL or
# ERROR (any last line but PASS or OPEN) fails the target
signoff: layout
	@mkdir -p build; status=0; for c in $(RUNNABLE); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run -j $$(nproc) $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending (open items)"; cat signoff/pending; exit $$status

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

# DR7, DR14: seconds, iterations and time points a cycle, ms an iteration and the MOSFET
# count from a 20-cycle whole-modulator run at tt
speed: layout
	FANRISE_CYCLES=20 $(SIGNOFF) sim signoff/fanrise.toml conversion --corner tt

# R3.2: the whole modulator near both full-scale ends at every corner, 300 cycles each,
# with its swings and CM figures held to rows (outside CI; recorded in doc/corners.md)
excursions: layout
	$(SIGNOFF) run -j $$(nproc) crossings/excursions.toml --only spec -v

# DR5 and review case R2.1: T-gate Ron over 0 to VDD at ss_cold, 1.62 V and at the
# crossing ff, 85 C, 1.62 V (outside CI; the result is recorded in doc/datasheet.md)
switch-ron:
	$(SIGNOFF) sim crossings/crossings.toml switch_ron --corner ss_cold_lv
	$(SIGNOFF) sim crossings/crossings.toml switch_ron --corner ff_hot_lv

# Each block's own bench at the four corners, and at the crossings (outside CI)
BLOCK_BENCHES := sum cmp trim_dc clkgen dac ota1_ac ota2_ac ota_swing
CROSSINGS := ss_cold_lv ff_hot_lv ff_rc_high ss_rc_low
blocks: layout
	for b in $(BLOCK_BENCHES); do for c in tt ss_hot ss_cold ff_cold; do \
	  $(SIGNOFF) sim crossings/crossings.toml $$b --corner $$c || exit 1; done; done
crossings: layout switch-ron
	@mkdir -p build/crossings
	for b in $(BLOCK_BENCHES); do for c in $(CROSSINGS); do \
	  $(SIGNOFF) sim crossings/crossings.toml $$b --corner $$c 2>&1 | tee -a build/crossings/$$b.log \
	    | grep -E "^$$b |^row " || exit 1; done; done
	for c in $(CROSSINGS); do $(SIGNOFF) sim crossings/core_crossings.toml int1_sampling --corner $$c; done

# The calibration logic through the stock OpenROAD flow, results under build/flow
flow:
	tclsh flow/run.tcl build/flow

# The calibration logic's self-checking bench and reset test
cal-logic:
	$(SIGNOFF) sim signoff/fanrise.toml cal_logic

# The model's SNDR sweep at the typical corner
sndr:
	$(SIGNOFF) sim signoff/fanrise.toml sndr --corner tt

# The datasheet's curves: the sndr, offset and calibration runs, then the generators
# (matplotlib, outside CI)
plots: layout
	$(SIGNOFF) run -j 3 crossings/plots.toml --only spec -v
	python3 doc/plots/plot_sndr.py doc/plots build/signoff/plots/spec/sndr/*_sample_*
	python3 doc/plots/plot_offsets.py trim doc/plots/trim_table_tt.png build/signoff/plots/spec/offset/tt_sample_1
	python3 doc/plots/plot_offsets.py calibration doc/plots/offset_cal_tt.png build/signoff/plots/spec/calibration/tt_sample_*

clean:
	rm -rf build

# R4.10: recovery from three times full scale, transistors (core extracted) and the model
# on the same stimulus, at tt and ss_hot (outside CI; about 30 CPU-minutes a corner)
overload: layout
	$(SIGNOFF) sim crossings/crossings.toml overload --corner tt,ss_hot -j 2 --out build/overload
