# Potentiostat macro

VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CV_RUN := build/signoff/potentiostat.sim.cv_typ/spec/cv_typ/tt
BLOCK_BENCHES := bias_op bias_startup control_switch readout_dc readout_loop readout_noise readout_pole readout_psr ground_path readout_leakage
CROSSINGS := slow_hot_low,fast_hot_low,slow_cold_bcs,fast_hot_wcs
MACRO_BENCHES := gain cv re_track trim_sweep

.PHONY: all venv voltammogram test unit signoff blocks crossings carry clean

all: voltammogram

# Python environment of every script, test and command bench
# The command benches run as python3 under signoff, so the environment leads
# the PATH of every recipe.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Typical voltammogram and its plot
voltammogram: extracted venv
	$(SIGNOFF) sim signoff/potentiostat.toml cv_typ --corner tt
	$(PYTHON) scripts/plot_voltammogram.py $(CV_RUN)/voltammogram.txt doc/voltammogram.png

# Unit tests, then every sign-off configuration whole
test: unit signoff

unit: venv
	$(PYTHON) -m pytest -v tests

# The macro's run goes in the background, and the blocks' runs share the
# cores with it one after another, at a lower priority so that the macro's
# longer run keeps the cores it can use; its report follows theirs.
MACRO_CONFIG := signoff/potentiostat.toml

signoff: extracted venv
	@mkdir -p build
	@$(SIGNOFF) run $(MACRO_CONFIG) > build/signoff-macro.log 2>&1 & macro=$$!; \
	sleep 5; status=0; \
	for config in $(filter-out $(MACRO_CONFIG),$(CONFIGS)); do \
	  echo "signoff run $$config"; \
	  nice -n 10 $(SIGNOFF) run $$config || status=1; \
	done; \
	wait $$macro || status=1; \
	echo "signoff run $(MACRO_CONFIG)"; \
	cat build/signoff-macro.log; \
	exit $$status

# Block benches at typical
blocks: extracted venv
	@for bench in $(BLOCK_BENCHES); do \
	  $(SIGNOFF) sim design/blocks.toml $$bench --corner tt || exit 1; \
	done

# Crossings outside sign-off, with the extracted mirrors and 5 mismatch
# samples, recorded in doc/design_notes.rst
crossings: extracted venv
	$(SIGNOFF) sim design/blocks.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --out build/crossings/blocks
	$(SIGNOFF) sim design/crossings.toml $(MACRO_BENCHES) --corner $(CROSSINGS) --samples 5 --out build/crossings/macro
	$(SIGNOFF) sim design/crossings.toml loop --corner $(CROSSINGS) --samples 5 --at vcell=-0.8,-0.35,0.0,0.8 --at cdl=100n,1u --out build/crossings/loop
	$(SIGNOFF) sim design/crossings.toml psr --corner $(CROSSINGS) --samples 5 --at vcell=-0.8,0.0,0.8 --out build/crossings/psr
	$(SIGNOFF) sim design/crossings.toml noise --corner $(CROSSINGS) --samples 5 --at vcell=-0.8,0.0,0.8 --at cdl=100n,1u --out build/crossings/noise

clean:
	rm -rf build

# Layouts from the kit's generators, and their plots
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
MIRROR_HALVES := pmos nmos
BLOCKS := bias_generator control_amp readout_amp
MIRRORS := $(addsuffix _mirror,$(MIRROR_HALVES))
DRAWN := $(MIRRORS) $(BLOCKS)
LAYOUT_JOBS ?= 5

.PHONY: layout layout-plots extracted records supply-plot $(addprefix draw-,$(DRAWN)) $(addprefix extract-,$(DRAWN))

# Draw and extract the blocks side by side, each into its own log, which is
# printed whole once the block is done
layout: venv
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/logs
	@$(MAKE) --no-print-directory -j$(LAYOUT_JOBS) $(addprefix draw-,$(DRAWN))

$(addprefix draw-,$(MIRRORS)): draw-%_mirror:
	@rm -f build/gds/$*_mirror.gds
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/mirror.tcl $* </dev/null > build/logs/$*_mirror.layout.log 2>&1; \
	  status=$$?; cat build/logs/$*_mirror.layout.log; \
	  test $$status -eq 0 || { echo "$*_mirror: layout script failed"; exit 1; }
	@test -f build/gds/$*_mirror.gds || { echo "$*_mirror: no GDS written"; exit 1; }

$(addprefix draw-,$(BLOCKS)): draw-%:
	@rm -f build/gds/$*.gds
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null > build/logs/$*.layout.log 2>&1; \
	  status=$$?; cat build/logs/$*.layout.log; \
	  test $$status -eq 0 || { echo "$*: layout script failed"; exit 1; }
	@test -f build/gds/$*.gds || { echo "$*: no GDS written"; exit 1; }
	@$(PYTHON) scripts/resistor_marks.py build/gds/$*.gds

layout-plots: layout
	$(PYTHON_EXE) scripts/plot_layout.py

# Merged extractions that sign-off simulates
extracted: venv
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/logs
	@$(MAKE) --no-print-directory -j$(LAYOUT_JOBS) $(addprefix extract-,$(DRAWN))

$(addprefix extract-,$(DRAWN)): extract-%: draw-%
	@$(PYTHON) scripts/extract_merged.py $* build/gds/$*.gds build/extracted/$*.spice > build/logs/$*.extract.log 2>&1; \
	  status=$$?; cat build/logs/$*.extract.log; \
	  test $$status -eq 0 || { echo "$*: extraction failed"; exit 1; }

# Trim step spread over 30 mismatch samples on the extracted mirrors, outside CI
carry: extracted
	@for half in $(MIRROR_HALVES); do \
	  $(SIGNOFF) sim signoff/$${half}_mirror.toml copy_ratio --corner tt --samples 30 --out build/carry/$$half || exit 1; \
	  $(PYTHON) scripts/carry_spread.py build/carry/$$half/spec/copy_ratio 30 $${half}_mirror || exit 1; \
	done

# Model records at three corners and the datasheet's curves, outside CI
RECORD_CORNERS := tt,slow_cold,fast_hot

records: extracted carry
	$(SIGNOFF) sim signoff/potentiostat.toml model cv --corner $(RECORD_CORNERS) --out build/records/runs
	$(PYTHON) scripts/records.py build/records/runs build/carry doc

# Supply-to-readout curves of each rail at the three corners, outside CI
supply-plot: extracted venv
	$(SIGNOFF) sim signoff/potentiostat.toml psr --corner tt,slow_cold,fast_hot --at vcell=0.0 --samples 2 --out build/supply
	$(PYTHON) scripts/plot_supply_rails.py build/supply doc/supply_rails.png tt slow_cold fast_hot
