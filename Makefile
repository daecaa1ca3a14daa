# jerrail: build, tests and sign-off

SHELL := /bin/bash
export PYTHONPATH := $(CURDIR)/python
export TMPDIR ?= /tmp
SAMPLE ?= 3
CONFIG := signoff/jerrail.toml

.PHONY: all venv build tables typ trim corners crossings layout gds flow model model-params sweep datasheet test check clean

all: build

# Python packages go into a virtual environment under build/, whichever python3 comes first on
# PATH: Debian's own refuses pip (PEP 668). It sees the system's packages, for KLayout's module.
BOOT_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
VENV_READY := $(VENV)/ready

venv: $(VENV_READY)

$(VENV_READY): python/requirements.txt
	rm -rf $(VENV)
	$(BOOT_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r python/requirements.txt
	@echo "Python: $$($(PYTHON) --version) in $(VENV), from $$(command -v $(BOOT_PYTHON))"
	touch $@

# The comparator bank as drawn, and its capacitance-only extraction, which the converter benches
# and the trim take in place of the bank's schematic
GDS := build/gds/comparator_bank.gds
EXTRACTED := build/extracted/comparator_bank.spice

# The implant enclosure of diffusion and tap (nsd.5a, psd.5a) is checked here on each drawing: the
# kit's KLayout deck that signoff runs has no such rule (python/jerrail/implants.py)
$(GDS): layout/comparator_bank.py python/jerrail/implants.py | $(VENV_READY)
	mkdir -p build/gds
	$(PYTHON) layout/comparator_bank.py $@
	$(PYTHON) -m jerrail.implants $@ || { rm -f $@; exit 1; }

$(EXTRACTED): $(GDS) spice/comparator_bank.spice signoff/comparator_bank.toml
	signoff extract signoff/comparator_bank.toml comparator_bank

KIT_VERILOG := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

build: build/controller.spice build/controller.vvp $(VENV_READY)

build/controller.spice: rtl/controller.sv rtl/synth.tcl rtl/cells.txt python/jerrail/gates.py | $(VENV_READY)
	mkdir -p build
	yosys -q -c rtl/synth.tcl > build/synth.log
	$(PYTHON) -m jerrail.gates build/controller.json $@

# The same gate netlist for co-simulation in ngspice (spice/controller_cosim.spice), 0.1 ns a cell
build/controller.vvp: build/controller.spice
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -Wno-timescale -s controller -o $@ \
		build/controller.v $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

tables: $(VENV_READY)
	$(PYTHON) -m jerrail.tables --out build/tables

typ: build $(GDS)
	signoff sim $(CONFIG) half --corner tt

trim: build $(EXTRACTED)
	$(PYTHON) -m jerrail.trim --sample $(SAMPLE)

corners: build $(GDS)
	signoff sim $(CONFIG) half third noload wake startup startup_load ratio_down --corner tt,ss_cold,ff_hot

# Each block's shortest bench at the crossings of the input and temperature ranges, and at tt, two
# runs at a time. Logs, with each run's wall time, go to build/crossings.
crossings: build
	mkdir -p build/crossings
	for corner in ss_cold_hi ff_hot_lo ss_cold_passive ff_hot_passive tt; do \
	  for bench in power_startup comparator_delay power_packet power_nocg; do echo "$$bench $$corner"; done; \
	done | xargs -P 2 -L 1 bash -c 'start=$$SECONDS; \
	  signoff sim benches/crossings.toml $$0 --corner $$1 -j 1 --out build/crossings/$$0.$$1 \
	    > build/crossings/$$0.$$1.log 2>&1; status=$$?; \
	  echo "$$(date -u +%F) $$0 $$1: $$((SECONDS - start)) s, exit $$status" | tee -a build/crossings/$$0.$$1.log; \
	  exit $$status'
	@grep -h "^[a-z_]* [a-z_]*: " build/crossings/*.log

# Comparator bank layout: GDS (prints the area), Magic/netgen match and extraction, picture
layout: $(EXTRACTED)
	$(PYTHON) layout/plot_layout.py $(GDS) doc/comparator_bank_layout.png

# The controller through the kit's stock OpenROAD flow (flow/run.sh, the bench "flow"): placed and
# routed in build/flow, timed alone at the slow and at the fast corner with the 5% derate, its routing
# checked; then the picture of the routed block for the datasheet
FLOW_SOURCES := rtl/controller.sv flow/config.mk flow/controller.sdc flow/post_cts.tcl flow/sta.tcl \
	flow/drc.tcl flow/run.sh python/jerrail/flow_figures.py

flow: $(FLOW_SOURCES) flow/plot_layout.py | $(VENV_READY)
	sh flow/run.sh
	$(PYTHON) flow/plot_layout.py build/flow/results/sky130hd/controller/base/6_final.gds doc/controller_layout.png

# Records on the real-number model at tt: efficiency against load in both ratios, load steps,
# a long idle and both ratio changes, from the committed parameter file that make model-params
# writes. The table goes to the screen and build/model/records.csv.
MODEL_PARAMS := model/params_fitted_tt.txt
MODEL_SOURCES := model/run.sh model/model_run.sv model/jerrail_rn.sv model/jerrail_model.sv rtl/controller.sv

model: $(VENV_READY) $(MODEL_PARAMS) $(MODEL_SOURCES)
	$(PYTHON) -m jerrail.model_records --params $(MODEL_PARAMS) --out build/model

# The parameter file again from the block runs at a corner (the model_fit bench, about 3 minutes):
# make model-params writes model/params_fitted_tt.txt, make model-params CORNER=ff_hot the ff_hot one
CORNER ?= tt
MODEL_FIT_RUN := build/signoff/model_params/$(CORNER)

# At ss_cold the bench's row model_full_rate_half, which CI holds at tt alone, is missed
# (headroom_ss_cold) and signoff sim exits 1; the fit counts as made where the bench ran to its end.
model-params: build $(GDS)
	signoff sim $(CONFIG) model_fit --corner $(CORNER) --out $(MODEL_FIT_RUN) || \
	  grep -q "^CPU time of the bench" $(MODEL_FIT_RUN)/spec/model_fit/$(CORNER)/command.log
	{ sed -n 1p $(MODEL_FIT_RUN)/spec/model_fit/$(CORNER)/params.txt; \
	  echo "# copied to model/params_fitted_$(CORNER).txt by make model-params on $$(date -u +%F) at commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"; \
	  sed 1d $(MODEL_FIT_RUN)/spec/model_fit/$(CORNER)/params.txt; } > model/params_fitted_$(CORNER).txt

# The loop's load sweep on the model with each corner's committed parameters, steady loads from N
# at either end and load steps (python/jerrail/model_sweep.py, under a minute a corner), and its
# tables in the datasheet
SWEEP_CORNERS := tt ss_cold ff_hot

sweep: $(VENV_READY) $(MODEL_SOURCES) python/jerrail/model_sweep.py
	for corner in $(SWEEP_CORNERS); do \
	  $(PYTHON) -m jerrail.model_sweep --params model/params_fitted_$$corner.txt --out build/sweep/$$corner \
	    --jobs 2 > build/sweep.$$corner.log || { cat build/sweep.$$corner.log; exit 1; }; \
	  tail -n 5 build/sweep.$$corner.log; \
	done
	$(PYTHON) -m jerrail.datasheet sweep

# The datasheet's curves from their own runs (python/jerrail/datasheet.py): the bank's trips against
# temperature and supply, vout at 300 uA on transistors, efficiency against load and load steps on
# the model (make model's records), and the layout picture. The electrical
# table is written from a sign-off run: build/venv/bin/python -m jerrail.datasheet table RUN
datasheet: build $(GDS) layout model
	$(PYTHON) -m jerrail.datasheet trips
	$(PYTHON) -m jerrail.datasheet vout
	$(PYTHON) -m jerrail.datasheet model

test: build
	$(PYTHON) -m pytest -q tests
	sh tests/rtl/run.sh

# The comparator bank's GDS, which both sign-off configurations read
gds: $(GDS)

# The bank's own sign-off (DRC, LVS, extraction, its row and the layout fault) runs beside the
# converter's; each writes its own folder under build/signoff. Both must pass or be open.
# Seven runs of the macro at once beside the bank's one, one a core: a trim of the bank alone took
# 15 s at tt (signoff sim bank_trim, 2 samples, 2026-12-23), so its 24 run in turn well inside the
# macro's run.
check: test gds
	@signoff run -j 1 signoff/comparator_bank.toml > build/comparator_bank.signoff.log 2>&1 & bank=$$!; \
	signoff run -j 7 $(CONFIG); macro=$$?; \
	wait $$bank; drawn=$$?; \
	echo "signoff run signoff/comparator_bank.toml:"; cat build/comparator_bank.signoff.log; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	[ $$macro -eq 0 ] && [ $$drawn -eq 0 ]

clean:
	rm -rf build
