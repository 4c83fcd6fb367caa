SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= $(shell nproc)
SAMPLE ?= tt_1p20V_25C_fresh ss_1p08V_125C_fresh ff_1p32V_m40C_fresh
AGED ?= tt_1p20V_25C_1y tt_1p20V_25C_10y
AGED_CI_CELLS ?= sg13g2_inv_1 sg13g2_nand2_2 sg13g2_nor3_1

.PHONY: lib sample samples aged aged-lib aged-ci settled paths polarity k1 stress rd study study-ci test pytest signoff report release supplies low bench inversion inversion-ci

lib:
	$(PYTHON) -m ivshift lib --refine -j $(JOBS) $(addprefix --corner ,$(SAMPLE))

sample:
	$(PYTHON) -m ivshift lib -j $(JOBS) --plan lib $(addprefix --corner ,$(SAMPLE))

samples:
	cp $(foreach corner,$(SAMPLE) $(AGED),build/plan/ivshift_$(corner).plan.toml) lib/
	$(MAKE) sample aged-lib
	cp $(foreach corner,$(SAMPLE) $(AGED),build/lib/ivshift_$(corner).lib) lib/

aged-lib:
	$(PYTHON) -m ivshift lib -j $(JOBS) --plan lib $(addprefix --corner ,$(AGED))

aged: aged-lib
	signoff run signoff/ivshift-aged.toml
	$(PYTHON) -m ivshift paths -j $(JOBS) $(addprefix --corner ,$(AGED))

aged-ci:
	$(PYTHON) -m ivshift lib -j $(JOBS) --plan lib --root build/aged-ci $(addprefix --corner ,$(AGED)) \
		$(addprefix --cell ,$(AGED_CI_CELLS))

settled:
	$(PYTHON) -m ivshift settled -j $(JOBS) --plan lib $(addprefix --corner ,$(SAMPLE))

paths:
	$(PYTHON) -m ivshift paths -j $(JOBS) $(addprefix --corner ,$(SAMPLE))

polarity:
	$(PYTHON) -m ivshift polarity -j $(JOBS)

k1:
	$(PYTHON) -m ivshift k1 -j $(JOBS) --corner tt_1p20V_25C_10y

stress:
	$(PYTHON) -m ivshift stress -j $(JOBS)

rd:
	$(PYTHON) -m ivshift rd -j $(JOBS) --period 0.01 1 100

# the method study on every PMOS of the six cells, its misses against signoff/pending, then its section of
# doc/results.md; STUDY_FLAGS=--write-pending writes the run's misses into signoff/pending first
STUDY_FLAGS ?=
study:
	$(PYTHON) -m ivshift study -j $(JOBS) $(STUDY_FLAGS)
	$(PYTHON) -m ivshift report --study

study-ci:
	$(PYTHON) -m ivshift study -j $(JOBS) --cell sg13g2_nand2_2 --root build/study-ci

pytest:
	$(PYTHON) -m pytest -q -s tests

signoff:
	status=0; signoff run signoff/ivshift.toml || status=1; \
		signoff run signoff/ivshift-aged-ci.toml || status=1; exit $$status

# CI's items in order; each prints its wall-clock and CPU seconds, its children included
CI_ITEMS = pytest sample aged-ci polarity paths inversion-ci study-ci signoff

test:
	@for item in $(CI_ITEMS); do \
		TIMEFORMAT="[ivshift] make $$item: %R s wall-clock, %U s user and %S s system CPU"; \
		time $(MAKE) --no-print-directory $$item || exit 1; \
	done

report:
	$(PYTHON) -m ivshift report

# the release set of signoff/ivshift-release.toml under build/release; COUNT=N stops after N corners have run
COUNT ?=
release:
	$(PYTHON) -m ivshift release -j $(JOBS) $(if $(COUNT),--count $(COUNT))

# the fresh corners of 1.20, 0.90 and 0.55 V, then their signoff
supplies:
	$(PYTHON) -m ivshift release -j $(JOBS) --config signoff/ivshift-supplies.toml
	signoff run signoff/ivshift-supplies.toml

# the 25 C fresh corners of 0.90 and 0.55 V through the release, their signoff and their timed paths, which with
# the kit and aged corners' choose the pin capacitance definition (python3 -m ivshift report --paths)
LOW ?= tt_0p90V_25C_fresh tt_0p55V_25C_fresh
low:
	$(PYTHON) -m ivshift release -j $(JOBS) --config signoff/ivshift-low.toml
	signoff run signoff/ivshift-low.toml
	$(PYTHON) -m ivshift paths -j $(JOBS) --root build/release --lib-dir build/release/lib $(addprefix --corner ,$(LOW))

# turning points of 1.20, 0.90 and 0.55 V from the fresh libraries of make supplies, against the dense sweep
inversion:
	$(PYTHON) -m ivshift inversion -j $(JOBS)
	$(PYTHON) -m ivshift report --inversion build/release

# sg13g2_inv_1 at the six temperatures of 1.20 V on the plans of tests/cases/inversion, written from a release by
# python3 -m ivshift inversion --case-out, then its sweep and comparison; a miss must stand on signoff/pending
INVERSION_CI ?= build/inversion-ci
INVERSION_CI_CORNERS = $(foreach t,m40C 0C 25C 55C 85C 125C,tt_1p20V_$(t)_fresh)
inversion-ci:
	$(PYTHON) -m ivshift lib -j $(JOBS) --plan tests/cases/inversion --root $(INVERSION_CI) --cell sg13g2_inv_1 \
		$(addprefix --corner ,$(INVERSION_CI_CORNERS))
	mkdir -p $(INVERSION_CI)/plan && cp tests/cases/inversion/ivshift_tt_1p20V.sizing.json $(INVERSION_CI)/plan/
	$(PYTHON) -m ivshift inversion -j $(JOBS) --vdd 1.20 --cell sg13g2_inv_1 --root $(INVERSION_CI)

bench:
	$(PYTHON) -m ivshift bench
