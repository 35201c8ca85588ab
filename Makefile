SIGNOFF ?= signoff
VENV := .venv
PYTHON := $(VENV)/bin/python
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SINE_RUN := build/signoff/lerhold.sim.sine/spec/sine/tt
LAYOUT := build/layout/lerhold_core.mag
NETLIST := build/layout/lerhold_core.sim.spice
RUN ?= build/signoff/lerhold
CORE_RUN ?= build/signoff/core

# signoff's post scripts call python3, which must be the project's environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: typ corners mc testmode layout netlist core crossings test pytest signoff datasheet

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

CROSSINGS := ss_cold ff_hot_lowv ss_lowrc_hot ss_lowrc_cold ff_highrc_cold
CROSSING_RUNS := $(foreach bench,boot ota bias testnet loop flip clkgen,$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).log)) \
	$(foreach corner,ff_hot_lowv ss_lowrc_hot,build/crossings/noise.$(corner).log) \
	$(foreach corner,ss_cold ss_lowrc_cold ff_highrc_cold,build/crossings/noise_cold.$(corner).log) \
	$(foreach bench,ota bias testnet loop flip clkgen,$(foreach corner,$(CROSSINGS),build/crossings/$(bench)_12.$(corner).log)) \
	$(foreach corner,ff_hot_lowv ss_lowrc_hot,build/crossings/noise_12.$(corner).log)
.PHONY: $(CROSSING_RUNS)

# crossings of the ranges that the locked corners leave out, outside CI;
# make -j2 -k crossings keeps two single-threaded runs going and goes on past a failed run
crossings: $(CROSSING_RUNS)

# the noise row sets 125 C itself, so the cold runs are read only for Cs and beta of the flip switch's theta.
# A run named BENCH_12 is the 12-bit range (r12 = 1) on a block that the range changes.
build/crossings/noise_cold.%.log: CROSSING_AT := --at temp=-40

$(CROSSING_RUNS): build/crossings/%.log: $(NETLIST) $(VENV)/installed
	@mkdir -p build/crossings
	@command="$(strip $(SIGNOFF) sim signoff/crossings/lerhold.toml $(patsubst %_12,%,$(patsubst %_cold,%,$(word 1,$(subst ., ,$*)))) --corner $(word 2,$(subst ., ,$*)) $(CROSSING_AT) $(if $(filter %_12,$(word 1,$(subst ., ,$*))),--at r12=1) -j 1 --out build/crossings/$*)"; \
	echo "$$command" > $@; \
	start=$$(date +%s); \
	$$command >> $@ 2>&1; \
	status=$$?; \
	echo "exit $$status, wall $$(( $$(date +%s) - start )) s" >> $@; \
	cat $@; \
	exit $$status

test: pytest signoff

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# each run leaves build/signoff/NAME.commit, its commit and whether the tree had uncommitted changes.
# The state is read before the run, and the stamp is written only when the run left a report (exit 0 or 1).
signoff: $(NETLIST) $(VENV)/installed
	@for config in $(CONFIGS); do \
		stamp=build/signoff/$$(basename $$config .toml).commit; \
		rm -f $$stamp; \
		commit=$$(git rev-parse --short HEAD) || exit 1; \
		if [ -n "$$(git status --porcelain)" ]; then state=modified; else state=clean; fi; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config; \
		status=$$?; \
		if [ $$status -le 1 ]; then echo "$$commit $$state" > $$stamp; fi; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# doc/datasheet.rst and its plots from one run of signoff/lerhold.toml, with the core's area from
# CORE_RUN, a run of signoff/core.toml. RUN_LABEL names a run that has no commit stamp.
datasheet: $(VENV)/installed
	$(PYTHON) -m lerhold.datasheet $(RUN) doc/datasheet.rst --core $(CORE_RUN) $(if $(RUN_LABEL),--label "$(RUN_LABEL)")
