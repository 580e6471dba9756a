VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup gmid size sim plots crossings test pytest signoff pending clean

setup: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

gmid: setup
	$(PYTHON) -m thabu.gmid

size: gmid
	$(PYTHON) -m thabu.size

sim: setup
	signoff sim signoff/thabu.toml function --corner tt

# doc/function_tt.png from the function bench at tt
plots: sim
	$(PYTHON) -m thabu.plot doc/function_tt.png

# the short benches at the crossings of the ranges, recorded in doc/crossings.txt
crossings: setup
	$(PYTHON) -m thabu.crossings doc/crossings.txt

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration whole, then the open items
signoff: setup
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest size signoff pending

clean:
	rm -rf build
