SIGNOFF ?= signoff
VENV := .venv
PYTHON := $(VENV)/bin/python
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SINE_RUN := build/signoff/lerhold.sim.sine/spec/sine/tt
LAYOUT := build/layout/lerhold_core.mag
NETLIST := build/layout/lerhold_core.sim.spice

# signoff's post scripts call python3, which must be the project's environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: typ corners mc testmode layout netlist core crossings test pytest signoff

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

typ: $(NETLIST) $(VENV)/installed
	$(SIGNOFF) sim signoff/lerhold.toml sine --corner tt --samples 0
	$(PYTHON) -m lerhold.trace $(SINE_RUN)/trace.txt build/typ/settling.png

corners: $(NETLIST) $(VENV)/installed
	$(SIGNOFF) sim signoff/lerhold.toml sine --samples 0

mc: $(NETLIST) $(VENV)/installed
	$(SIGNOFF) sim signoff/lerhold.toml sine --corner tt --samples 4

testmode: $(NETLIST) $(VENV)/installed
	$(SIGNOFF) sim signoff/lerhold.toml testmode --corner tt --samples 0

layout: $(LAYOUT)

$(LAYOUT): $(wildcard layout/*.tcl)
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/lerhold_core.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	test -f $@

# magic's extraction with each device's fingers merged, which the whole-circuit benches simulate
netlist: $(NETLIST)

$(NETLIST): $(LAYOUT) lerhold/netlist.py $(VENV)/installed
	$(SIGNOFF) extract signoff/core.toml lerhold_core
	$(PYTHON) -m lerhold.netlist build/extracted/lerhold_core.spice $@

core: $(LAYOUT) $(VENV)/installed
	$(SIGNOFF) run signoff/core.toml

test: pytest signoff

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

signoff: $(NETLIST) $(VENV)/installed
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
