# Incaline: build, run the converter, test and sign off
SHELL := /bin/bash
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps rtl layout pictures converter crossings mismatch plot test pytest signoff pending clean

LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: rtl layout

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

rtl: build/adc_cosim.vvp

build/adc_cosim.vvp: benches/adc_cosim.sv rtl/adc_logic.sv rtl/slope_rom.svh
	@mkdir -p build
	iverilog -g2012 -I rtl -o $@ benches/adc_cosim.sv rtl/adc_logic.sv

# stage-1 leaves, drawn by their Magic scripts from the kit's device generators
layout: $(LAYOUTS)

# A Tcl error stops Magic before its gds write and still exits 0, so the old file goes first.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -n 20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# pictures of the drawn leaves for the documents, from their GDS (KLayout's Python)
pictures: layout
	for gds in $(LAYOUTS); do \
	  $(PYTHON_EXE) doc/layout_png.py $$gds doc/$$(basename $$gds .gds)_layout.png || exit 1; \
	done

# the converter at the typical corner, and its plot of DOUT against ideal codes
converter: deps rtl
	signoff sim signoff/incaline.toml converter --corner tt
	$(PYTHON) -m model.plot_codes build/signoff/incaline.sim.converter/spec/converter/tt doc/converter_tt.png

# each block's shortest bench at the crossings of the specification's ranges (outside CI)
CROSSINGS := ss_hot_low ff_hot_low ff_cold_high ss_passive_low ff_passive_high
CROSSING_BENCHES := comparator startup amplifier sampler clockgen residue flash_check

crossings: deps rtl
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j 1 --out build/crossings/$$corner \
	    > build/crossings/$$corner.log 2>&1 & \
	done; wait
	@cat $(foreach corner,$(CROSSINGS),build/crossings/$(corner).log)

# the whole converter at tt with eight fixed-seed mismatch samples (outside CI)
mismatch: deps rtl
	signoff sim benches/mismatch.toml converter --corner tt -j 8 --out build/mismatch 2>&1 | tee build/mismatch.log
	$(PYTHON) -m model.mismatch_table build/mismatch | tee build/mismatch_table.md

# every test and the sign-off; only a last line of SIGNOFF PASS is signed off
test: deps rtl layout pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@mkdir -p build; cores=$$(nproc); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in incaline) jobs=$$(( cores > 4 ? cores - 2 : 2 ));; *) jobs=1;; esac; \
	  ( signoff run $$config -j $$jobs > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.code ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/$$name.signoff.log; \
	  last=$$(tail -n 1 build/$$name.signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ "$$(cat build/$$name.signoff.code)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "--- signoff/pending: rows not met and parts not built yet ---"
	@cat signoff/pending

clean:
	rm -rf build
