VENV ?= .venv
PYTHON = $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
JOBS ?= $(shell nproc)
CORNER ?= tt_025C_1v80
BUILD ?= build
LIBRARIES ?= hdll hd
SHELFCHAR = $(PYTHON) -m shelfchar --build $(BUILD) --corner $(CORNER) --jobs $(JOBS) $(foreach library,$(LIBRARIES),--library $(library))

.PHONY: all characterise validate liberty datasheets crosscheck readcheck abccheck unit test signoff signoff-hdll signoff-hd bench

all: liberty datasheets

# VIRTUAL ENVIRONMENT
$(VENV)/installed: pyproject.toml
	python3.11 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

characterise: $(VENV)/installed
	$(SHELFCHAR) characterise

# A cell that misses its accuracy bound is recorded and left out of the merge, not stopped on here
validate: characterise
	$(SHELFCHAR) validate --keep-going

liberty: validate
	$(SHELFCHAR) merge

datasheets: characterise
	$(SHELFCHAR) datasheet

crosscheck: characterise
	$(SHELFCHAR) crosscheck

readcheck: characterise
	$(PYTHON) -m shelfchar.readcheck $(BUILD)/cells/*/$(CORNER)/*.lib

# ABC refuses a library of fewer than three cell classes for mapping; the check tolerates that and says so
abccheck: liberty
	$(PYTHON) -m shelfchar.abccheck $(BUILD)/cells/*/$(CORNER)/*.lib $(BUILD)/liberty/*__$(CORNER).lib

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q

signoff: $(foreach library,$(LIBRARIES),signoff-$(library))

signoff-hdll signoff-hd:
	signoff run signoff/$(@:signoff-%=%).toml

test: unit all crosscheck readcheck abccheck signoff

bench: $(VENV)/installed
	$(PYTHON) -m shelfchar.study --build $(BUILD) --jobs $(JOBS)
	$(PYTHON) -m shelfchar.constraint_study --build $(BUILD) --jobs $(JOBS)
