# amroc: make runs every bench at tt and writes the results table; make test is what CI runs

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/amroc.toml
BENCHES := wake_pd ramp_1us ramp_1ms tempco line idd pd loop psrr
RESULTS := build/results_tt.md

.PHONY: all results test unit signoff review-runs crossings clean

all: results

# regenerate the resistor array from its generator
cells/res_array.spice: scripts/gen_res_array.py
	$(PYTHON) scripts/gen_res_array.py $@

# every bench at tt on the schematic, one table
results: cells/res_array.spice
	@mkdir -p build
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |" > $(RESULTS)
	@echo "|---|---|---|---|---|---|---|---|" >> $(RESULTS)
	@set -e; for bench in $(BENCHES); do \
	  echo "bench $$bench at tt"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 > build/sim_$$bench.log 2>&1 || { cat build/sim_$$bench.log; exit 1; }; \
	  grep '^| [^R-]' build/signoff/amroc.sim.$$bench/spec/table.md | grep -v 'not measured' >> $(RESULTS) || true; \
	done
	@echo "wrote $(RESULTS)"
	@cat $(RESULTS)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

# design runs of the review table, outside CI
review-runs:
	$(PYTHON) review/review_runs.py all

# the sign-off benches at four more corners where the ranges cross, outside CI
crossings:
	$(SIGNOFF) run review/crossings.toml | tee build/crossings.log

clean:
	rm -rf build
