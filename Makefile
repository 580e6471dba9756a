VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PLOT_BENCHES := function settle loop psrr noise
SIM_CORES ?= 2

LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/thabu_*.tcl))
DRAWN := $(patsubst build/layout/%.gds,%,$(LAYOUTS))

.PHONY: setup gmid size sim plots datasheet crossings sweeps layout layout-plots parasitics test pytest signoff pending clean

setup: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# GM/ID TABLES
# One ngspice run writes every table, so the tables are one grouped target.
GMID_DEVICES := pfet_01v8_lvt nfet_01v8_lvt pfet_01v8 nfet_01v8
GMID_CORNERS := tt ss_cold ff_hot
GMID_TABLES := $(foreach device,$(GMID_DEVICES),$(foreach corner,$(GMID_CORNERS),build/gmid/$(device)__$(corner).csv))

gmid: $(GMID_TABLES)

$(GMID_TABLES) &: thabu/gmid.py $(VENV)/.ready
	$(PYTHON) -m thabu.gmid

size: gmid
	$(PYTHON) -m thabu.size

sim: setup layout
	signoff sim signoff/thabu.toml function --corner tt

# the plots of doc/ from the benches at tt on the extracted core, each run kept in build/plots/BENCH
plots: setup layout
	for bench in $(PLOT_BENCHES); do \
		signoff sim signoff/thabu.toml $$bench --corner tt -j $(SIM_CORES) --out build/plots/$$bench || exit 1; \
	done
	signoff sim signoff/thabu.toml offset --corner tt --samples 30 -j $(SIM_CORES) --out build/plots/offset
	$(PYTHON) -m thabu.plot

# the electrical table of doc/datasheet.md and the results table of README.md from the last signoff run
datasheet: setup
	$(PYTHON) -m thabu.datasheet build/signoff/thabu/spec/values.csv

# the short benches at the crossings of the ranges on the extracted core, recorded in doc/crossings.txt
crossings: setup layout
	$(PYTHON) -m thabu.crossings doc/crossings.txt

# the sweeps too long for CI on the extracted core, each recorded in doc/sweeps/NAME.txt
sweeps: setup layout
	$(PYTHON) -m thabu.sweeps

# each drawn block from its Magic script, written as build/layout/CELL.gds
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl $(wildcard layout/common.tcl)
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) $(abspath $<) < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no $@ written" >&2; exit 1; }

# doc/layout_CELL.png from each built layout; needs a Python with the klayout module
layout-plots: layout
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set KLAYOUT_PYTHON to a Python with the klayout module" >&2; exit 1; }
	for gds in $(LAYOUTS); do \
		$(KLAYOUT_PYTHON) layout/plot.py $$gds doc/layout_$$(basename $$gds .gds).png || exit 1; \
	done

# capacitance per port net of each drawn block's extraction, beside its schematic's
parasitics: setup layout
	@mkdir -p build/extracted
	for cell in $(DRAWN); do \
		signoff extract signoff/$$cell.toml $$cell > build/extracted/$$cell.log 2>&1 || { tail -20 build/extracted/$$cell.log; exit 1; }; \
		$(PYTHON) -m thabu.parasitics build/extracted/$$cell.spice cells/$$cell.spice || exit 1; \
	done

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration whole, then the open items
signoff: setup layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending; test -s signoff/pending || echo "  no open items"

test: pytest size signoff pending

clean:
	rm -rf build
