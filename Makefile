VENV ?= .venv
PYTHON = $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
JOBS ?= $(shell nproc)
CORNER ?= tt_025C_1v80
BUILD ?= build

# CELLS
# With no SAMPLE every cell of the release list is built in both libraries and signed off by signoff/hdll.toml
# and signoff/hd.toml. SAMPLE=ci builds the pairs of cells/ci.sample and signs them off by hdll_ci and hd_ci.
SAMPLE ?=
ifeq ($(SAMPLE),)
SELECT =
CONFIGS = hdll hd
else
SELECT = --sample cells/$(SAMPLE).sample
CONFIGS = hdll_$(SAMPLE) hd_$(SAMPLE)
endif
SHELFCHAR = $(PYTHON) -m shelfchar --build $(BUILD) --corner $(CORNER) --jobs $(JOBS) $(SELECT)

# each stage prints its wall time, so that a CI log gives the time by stage
define timed
@start=$$(date +%s); $(1); status=$$?; echo "make: stage $@ took $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all characterise validate liberty datasheets crosscheck readcheck abccheck unit test signoff bench release-run

all: liberty datasheets

# VIRTUAL ENVIRONMENT
$(VENV)/installed: pyproject.toml
	python3.11 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

characterise: $(VENV)/installed
	$(call timed,$(SHELFCHAR) characterise)

# A cell that misses its accuracy bound is recorded and left out of the merge, not stopped on here
validate: characterise
	$(call timed,$(SHELFCHAR) validate --keep-going)

liberty: validate
	$(call timed,$(SHELFCHAR) merge)

datasheets: characterise
	$(call timed,$(SHELFCHAR) datasheet)

crosscheck: characterise
	$(call timed,$(SHELFCHAR) crosscheck)

readcheck: characterise
	$(call timed,$(PYTHON) -m shelfchar.readcheck $(BUILD)/cells/*/$(CORNER)/*.lib)

# ABC refuses a library of fewer than three cell classes for mapping; the check tolerates that and says so
abccheck: liberty
	$(call timed,$(PYTHON) -m shelfchar.abccheck $(BUILD)/cells/*/$(CORNER)/*.lib $(BUILD)/liberty/*__$(CORNER).lib)

unit: $(VENV)/installed
	$(call timed,$(PYTHON) -m pytest -q)

signoff: $(foreach config,$(CONFIGS),signoff-$(config))

# signoff copies the build for its faults, so it starts once every stage that writes there is done
signoff-%: liberty datasheets crosscheck readcheck abccheck
	$(call timed,signoff run signoff/$*.toml)

test: unit all crosscheck readcheck abccheck signoff

# the whole release from an empty build folder, recorded in reports/release_run.md
release-run: $(VENV)/installed
	$(PYTHON) -m shelfchar.release --build $(BUILD) --jobs $(JOBS)

bench: $(VENV)/installed
	$(PYTHON) -m shelfchar.study --build $(BUILD) --jobs $(JOBS)
	$(PYTHON) -m shelfchar.constraint_study --build $(BUILD) --jobs $(JOBS)
	$(PYTHON) -m shelfchar.history_study --build $(BUILD) --jobs $(JOBS)
