# tsubiasref: whole reference on transistors in ngspice, judged by signoff

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DESIGN := $(wildcard design/*.spice)
PYTHON ?= python3

.PHONY: all sim test unit-test unit-test-run model-test model-params generated check-generated signoff unit-steps mismatch-table crossings plots gds png clean

all: sim

# the main job: power-up at typical, prints VREF, IREF and supply current
# The core is simulated from its drawn layout, so the GDS comes first.
sim: check-generated gds
	signoff sim signoff/tsubiasref.toml function --corner typ --at vdd=1.2 --at temp=27 --samples 0 --out build/sim

# resistor strings typed out from their directives
generated:
	$(PYTHON) design/units.py $(DESIGN)

check-generated:
	$(PYTHON) design/units.py --check $(DESIGN)

# the zero-state tests simulate the drawn blocks, so the GDS comes first
unit-test: gds
	@$(MAKE) --no-print-directory unit-test-run

unit-test-run:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

# the real-number model's testbenches, in Icarus Verilog and in Verilator
model-test:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests/test_model.py

# the model's parameter files for top-level runs, one a corner, as the model testbench writes them
model-params: gds
	@for corner in typ slow fast; do \
	  rm -rf build/model-params/$$corner; \
	  signoff sim signoff/tsubiasref.toml model --corner $$corner --out build/model-params/$$corner || exit 1; \
	  cp build/model-params/$$corner/spec/model/*/model_params.txt model/tsubiasref_$$corner.params || exit 1; \
	done

# every configuration, whole and side by side, each printed when it ends; only SIGNOFF PASS
# is signed off, OPEN lists what is pending
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
.PHONY: $(SIGNOFF_RUNS)

signoff: check-generated gds
	@$(MAKE) --no-print-directory --output-sync=target -j $(words $(SIGNOFF_RUNS)) $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	@echo "== signoff run signoff/$*.toml"; signoff run signoff/$*.toml

# the unit tests run beside the configurations, on the GDS drawn once before them all
test: check-generated gds
	@$(MAKE) --no-print-directory --output-sync=target -j $(words unit-test-run $(SIGNOFF_RUNS)) unit-test-run $(SIGNOFF_RUNS)

# design run outside CI: R3 and R4 stepped by whole units at typical
unit-steps:
	$(PYTHON) benches/unit_steps.py

# design run outside CI: VREF spread and drift under mismatch by device group at typical,
# then VREF over 100 samples with the core extracted
mismatch-table: gds
	$(PYTHON) benches/mismatch_groups.py

# design run outside CI: each block's shortest bench at the crossings of the ranges
crossings:
	$(PYTHON) benches/crossings.py

# every drawn block, one script a block beside the shared kit module; always redrawn, it takes seconds
DRAWN := $(basename $(notdir $(filter-out layout/kit.py layout/plot_layout.py,$(wildcard layout/*.py))))
LAYOUT_PYTHON = $(or $(PYTHON_EXE),$(PYTHON))

gds:
	@for block in $(DRAWN); do echo "$(LAYOUT_PYTHON) layout/$$block.py --out build/gds/$$block.gds"; \
	  $(LAYOUT_PYTHON) layout/$$block.py --out build/gds/$$block.gds || exit 1; done

# design run outside CI: testbench curves drawn into doc/, PLOT_FLAGS=--no-model leaves out the model
plots: gds
	$(PYTHON) -c "import matplotlib" >/dev/null 2>&1 || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plot_curves.py $(PLOT_FLAGS)

# pictures of the drawn blocks in doc/
png: gds
	@for block in $(DRAWN); do $(LAYOUT_PYTHON) layout/plot_layout.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; done

clean:
	rm -rf build
