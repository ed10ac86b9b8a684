# ----------------------------------------------------------------------------
# Makefile  cells, tests and sign-off of onager
# ----------------------------------------------------------------------------

KIT     ?= sky130
BUILD   ?= build
VENV    ?= $(BUILD)/venv
PYTHON  := $(VENV)/bin/python

# Configuration suffix of each kit
SUFFIX_sky130     = sky130
SUFFIX_ihp-sg13g2 = sg13g2
SUFFIX            = $(SUFFIX_$(KIT))

.PHONY: cells test signoff clean

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

cells: $(VENV)/installed
	$(PYTHON) -m onager.testcells --kit $(KIT) -o $(BUILD)/$(KIT)/cells

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

signoff: cells
	signoff run signoff/primitives_$(SUFFIX).toml

clean:
	rm -rf $(BUILD)
