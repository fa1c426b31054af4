# sugdsm: simulation, plots and sign-off
SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test unit signoff pending cputime venv clean layout picture crossings resonator plots cases flow datasheet noise-check budget

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# whole modulator at tt: bitstream mean, power and the integrator outputs
sim: venv layout
	signoff sim signoff/sugdsm.toml modulator --corner tt --out build/sim
	$(PYTHON) benches/plot_modulator.py build/sim/spec/modulator/tt build/modulator_tt.png

unit: venv
	$(PYTHON) -m pytest -q tests

# OTA1 drawn from the kit's PCells
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
layout: build/gds/ota1.gds build/extracted/ota1_merged.spice
build/gds/ota1.gds: layout/ota1.py
	mkdir -p build/gds
	klayout -zz -r layout/ota1.py -rd out=$@

# the committed picture of the layout
picture: build/gds/ota1.gds
	klayout -zz -r layout/ota1_png.py -rd gds=build/gds/ota1.gds -rd png=doc/ota1_layout.png

# Magic's extraction with each finger and resistor piece merged, for the long benches
build/extracted/ota1_merged.spice: build/gds/ota1.gds cells/ota1.spice layout/merge_extracted.py
	signoff extract signoff/ota1.toml ota1
	python3 layout/merge_extracted.py build/extracted/ota1.spice $@

# every process of the runs is sampled for its own CPU time
signoff: venv layout
	@mkdir -p build; rm -f build/cputime.json; \
	$(PYTHON) benches/cputime.py watch build/signoff build/cputime.json & watcher=$$!; \
	status=0; for config in $(SIGNED); do \
	  signoff run $$config || status=1; \
	done; kill $$watcher; wait $$watcher || status=1; exit $$status

# each block's shortest bench at the crossings of the corner ranges, outside CI
crossings: venv layout
	$(PYTHON) corners/crossings.py 4

# resonator gain swept on the ideal loop, written to doc/resonator.md
resonator: venv
	$(PYTHON) -m model.resonator doc/resonator.md

# R6 check, outside CI (about half an hour): INT1 on transistors at ff_hot with a seeded noise
# source at OTA1's input against the model's sampled variance, written to doc/noise_check.md
noise-check: venv layout
	signoff sim signoff/sugdsm.toml model --corner ff_hot --samples 0 --out build/noise_check/sim
	$(PYTHON) -m model.noise_check build/noise_check/sim/spec/model/ff_hot build/noise_check doc/noise_check.md

# the model's error budget from the last make test, each corner's worst seed, to doc/budget.md
budget: venv
	$(PYTHON) -m model.budget build/signoff/sugdsm/spec doc/budget.md "$(RUN)"

# the datasheet's plots from the last make test
plots: venv
	$(PYTHON) tools/plot_datasheet.py build/signoff/sugdsm/spec doc

# the datasheet's table from the last make test; RUN names that run
RUN ?= the last make test
datasheet: venv
	$(PYTHON) tools/datasheet.py doc/datasheet.template.md build/signoff "$(RUN)" doc/datasheet.md

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

cputime:
	@$(PYTHON) benches/cputime.py report build/cputime.json

test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory cputime || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build

# sinc3 test bitstreams from the ideal loop
cases: venv
	$(PYTHON) -m model.cases

# sinc3 through the stock flow, work in build/flow
flow:
	python3 flow/sinc3_flow.py --work build/flow
