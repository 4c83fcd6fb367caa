PYTHON ?= python3
JOBS ?= $(shell nproc)
KIT_SAMPLE ?= tt_1p20V_25C_fresh ss_1p08V_125C_fresh ff_1p32V_m40C_fresh
AGED_SAMPLE ?= tt_1p20V_25C_1y tt_1p20V_25C_10y
SAMPLE ?= $(KIT_SAMPLE) $(AGED_SAMPLE)

.PHONY: lib sample samples settled paths polarity k1 stress rd test pytest signoff report release

lib:
	$(PYTHON) -m ivshift lib -j $(JOBS)

sample:
	$(PYTHON) -m ivshift lib -j $(JOBS) --plan lib $(addprefix --corner ,$(SAMPLE))

samples:
	cp $(foreach corner,$(SAMPLE),build/plan/ivshift_$(corner).plan.toml) lib/
	$(MAKE) sample
	cp $(foreach corner,$(SAMPLE),build/lib/ivshift_$(corner).lib) lib/

settled:
	$(PYTHON) -m ivshift settled -j $(JOBS) --plan lib $(addprefix --corner ,$(KIT_SAMPLE))

paths:
	$(PYTHON) -m ivshift paths -j $(JOBS) $(addprefix --corner ,$(KIT_SAMPLE))

polarity:
	$(PYTHON) -m ivshift polarity -j $(JOBS)

k1:
	$(PYTHON) -m ivshift k1 -j $(JOBS) --corner tt_1p20V_25C_10y

stress:
	$(PYTHON) -m ivshift stress -j $(JOBS)

rd:
	$(PYTHON) -m ivshift rd -j $(JOBS) --period 0.01 1 100

pytest:
	$(PYTHON) -m pytest -q -s tests

signoff:
	signoff run signoff/ivshift.toml

test: pytest sample polarity paths signoff

report:
	$(PYTHON) -m ivshift report

release:
	@echo "make release is not built yet: see design:release in signoff/pending" >&2
	@exit 1
