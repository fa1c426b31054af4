# sugdsm: simulation, plots and sign-off
SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test unit signoff pending cputime venv clean

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# whole modulator at tt: bitstream mean, power and the integrator outputs
sim: venv
	signoff sim signoff/sugdsm.toml modulator --corner tt --out build/sim
	$(PYTHON) benches/plot_modulator.py build/sim/spec/modulator/tt build/modulator_tt.png

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@status=0; for config in $(SIGNED); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

cputime:
	@for config in $(SIGNED); do $(PYTHON) benches/cputime.py build/signoff/$$(basename $$config .toml) || exit 1; done

test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory cputime || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
