# hoard-ember: build, benches and checks.
# `make coldstart` runs the main job (the cold start at typical) and draws doc/coldstart_tt.png and
# doc/coldstart_burst_tt.png;
# `make test` runs the tests: pytest on the measurement package, then signoff on each configuration.
# Both start with `make setup`, which installs the Python packages the project imports.
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/hoard_ember.toml
BENCH ?= ring
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: setup test pytest signoff pending coldstart persistence pulse_gen sim clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest: setup
	$(PYTHON) -m pytest -q tests

# signoff's own verdict; only its last line SIGNOFF PASS is a sign-off (OPEN: every miss is listed pending)
signoff:
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# the main job: the whole macro from cold, 100 mV through 27 ohm at typical unless CORNER or VIN say
# otherwise (make coldstart CORNER=ss_cold VIN=0.15); the plots are drawn at typical and 100 mV only
VIN ?= 0.1
COLD_OUT = build/coldstart_$(CORNER)_$(VIN)
coldstart: setup
	@status=0; signoff sim $(CONFIG) coldstart --corner $(CORNER) --samples 0 --at vdd=$(VIN) \
	  --out $(COLD_OUT) || status=$$?; \
	if [ "$(CORNER)" = tt ] && [ "$(VIN)" = 0.1 ]; then \
	  $(PYTHON) -m hoard.figures coldstart $(COLD_OUT)/spec/coldstart/tt/coldstart.txt doc/coldstart_tt.png; \
	  $(PYTHON) -m hoard.figures burst $(COLD_OUT)/spec/coldstart/tt/coldstart.txt doc/coldstart_burst_tt.png; \
	fi; exit $$status

# the take-over held for 15 ms (three cout x rload) after VOUT first passes VP, from the fire bench's
# preset (make persistence CORNER=ss_cold); the printed takeover still judges the 10 pulses after the
# crossing, so read EN, VP and VOUT over the 15 ms from the run's fire.txt
persistence: setup
	signoff sim $(CONFIG) fire --corner $(CORNER) --samples 0 --at persist_ms=15 --out build/persistence_$(CORNER)

# the pulse generator at four supply levels (no row uses it, so signoff run does not)
pulse_gen: setup
	signoff sim $(CONFIG) pulse_gen --corner $(CORNER) --samples 0

# one bench at one corner while designing: make sim BENCH=race CORNER=ss_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

clean:
	rm -rf build
