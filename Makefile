# tsubiasref: whole reference on transistors in ngspice, judged by signoff

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DESIGN := $(wildcard design/*.spice)
PYTHON ?= python3

.PHONY: all sim test unit-test generated check-generated signoff unit-steps clean

all: sim

# the main job: power-up at typical, prints VREF, IREF and supply current
sim: check-generated
	signoff sim signoff/tsubiasref.toml function --corner typ --at vdd=1.2 --at temp=27 --out build/sim

# resistor strings typed out from their directives
generated:
	$(PYTHON) design/units.py $(DESIGN)

check-generated:
	$(PYTHON) design/units.py --check $(DESIGN)

unit-test:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

# every configuration, whole; only SIGNOFF PASS is signed off, OPEN lists what is pending
signoff: check-generated
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: unit-test signoff

# design run outside CI: R3 and R4 stepped by whole units at typical
unit-steps:
	$(PYTHON) benches/unit_steps.py

clean:
	rm -rf build
