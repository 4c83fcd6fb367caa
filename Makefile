PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: lib test pytest signoff report release

lib:
	$(PYTHON) -m ivshift lib -j $(JOBS)

pytest:
	$(PYTHON) -m pytest -q -s tests

signoff:
	signoff run signoff/ivshift.toml

test: pytest lib signoff

report:
	$(PYTHON) -m ivshift report

release:
	@echo "make release is not built yet: see design:release in signoff/pending" >&2
	@exit 1
