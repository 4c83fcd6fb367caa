PYTHON ?= python3
JOBS ?= $(shell nproc)
SAMPLE ?= tt_1p20V_25C_fresh ss_1p08V_125C_fresh ff_1p32V_m40C_fresh

.PHONY: lib sample samples settled paths stress rd test pytest signoff report release

lib:
	$(PYTHON) -m ivshift lib -j $(JOBS)

sample:
	$(PYTHON) -m ivshift lib -j $(JOBS) --plan lib $(addprefix --corner ,$(SAMPLE))

samples:
	cp build/plan/ivshift_*_fresh.plan.toml lib/
	$(MAKE) sample
	cp build/lib/ivshift_*_fresh.lib lib/

settled:
	$(PYTHON) -m ivshift settled -j $(JOBS) --plan lib $(addprefix --corner ,$(SAMPLE))

paths:
	$(PYTHON) -m ivshift paths -j $(JOBS) $(addprefix --corner ,$(SAMPLE))

stress:
	$(PYTHON) -m ivshift stress -j $(JOBS)

rd:
	$(PYTHON) -m ivshift rd -j $(JOBS) --period 0.01 1 100

pytest:
	$(PYTHON) -m pytest -q -s tests

signoff:
	signoff run signoff/ivshift.toml

test: pytest sample paths signoff

report:
	$(PYTHON) -m ivshift report

release:
	@echo "make release is not built yet: see design:release in signoff/pending" >&2
	@exit 1
