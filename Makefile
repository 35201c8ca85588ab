PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SINE_RUN := build/signoff/lerhold.sim.sine/spec/sine/tt

.PHONY: typ corners mc testmode test pytest signoff

typ:
	$(SIGNOFF) sim signoff/lerhold.toml sine --corner tt --samples 0
	$(PYTHON) -m lerhold.trace $(SINE_RUN)/trace.txt build/typ/settling.png

corners:
	$(SIGNOFF) sim signoff/lerhold.toml sine --samples 0

mc:
	$(SIGNOFF) sim signoff/lerhold.toml sine --corner tt --samples 4

testmode:
	$(SIGNOFF) sim signoff/lerhold.toml testmode --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
