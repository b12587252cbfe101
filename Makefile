# Gistral build and checks

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gistral.toml

.PHONY: sim test cells pytest signoff pending clean

# Run the macro at typical and print its four currents
sim:
	@$(SIGNOFF) sim $(CONFIG) function --corner tt | tr ',' '\n' | grep -E 'iout[1-4]_na|iout_mean_na|iq_ua'

# Regenerate the trim network and its replica for testbenches
cells:
	$(PYTHON) cells/gen_trim.py gistral_trim > cells/gistral_trim.spice
	$(PYTHON) cells/gen_trim.py gistral_trim_replica > cells/gistral_trim_replica.spice

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@mkdir -p build
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff.log; exit $${PIPESTATUS[0]}

pending:
	@echo "== open items, signoff/pending"
	@cat signoff/pending

# Run what CI runs: sign-off, open items, unit tests with the generated-netlist check
test:
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory pytest || status=1; \
	exit $$status

clean:
	rm -rf build
