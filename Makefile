PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: lib sample samples test pytest signoff report release

lib:
	$(PYTHON) -m ivshift lib -j $(JOBS)

sample:
	$(PYTHON) -m ivshift lib -j $(JOBS) --plan lib

samples:
	cp build/lib/ivshift_*_fresh.lib build/plan/ivshift_*_fresh.plan.toml lib/

pytest:
	$(PYTHON) -m pytest -q -s tests

signoff:
	signoff run signoff/ivshift.toml

test: pytest sample signoff

report:
	$(PYTHON) -m ivshift report

release:
	@echo "make release is not built yet: see design:release in signoff/pending" >&2
	@exit 1
