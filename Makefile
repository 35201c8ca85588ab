SIGNOFF ?= signoff
VENV := .venv
PYTHON := $(VENV)/bin/python
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SINE_RUN := build/signoff/lerhold.sim.sine/spec/sine/tt
LAYOUT := build/layout/lerhold_core.mag

# signoff's post scripts call python3, which must be the project's environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: typ corners mc testmode layout core crossings test pytest signoff

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

typ: $(VENV)/installed
	$(SIGNOFF) sim signoff/lerhold.toml sine --corner tt --samples 0
	$(PYTHON) -m lerhold.trace $(SINE_RUN)/trace.txt build/typ/settling.png

corners: $(VENV)/installed
	$(SIGNOFF) sim signoff/lerhold.toml sine --samples 0

mc: $(VENV)/installed
	$(SIGNOFF) sim signoff/lerhold.toml sine --corner tt --samples 4

testmode: $(VENV)/installed
	$(SIGNOFF) sim signoff/lerhold.toml testmode --corner tt --samples 0

layout: $(LAYOUT)

$(LAYOUT): $(wildcard layout/*.tcl)
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/lerhold_core.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	test -f $@

core: $(LAYOUT) $(VENV)/installed
	$(SIGNOFF) run signoff/core.toml

test: pytest signoff

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

signoff: $(LAYOUT) $(VENV)/installed
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
