# =============================================================================
# Makefile: build, check and sign off the bulksense library
# =============================================================================

SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CELLS   := bl_inv_1 bl_tapmon
CONFIGS := signoff/bulksense.toml
LIMITS  := $(wildcard signoff/*.limits.toml)
STAGE    = /usr/bin/time -f "stage $@: wall %e s, cpu %U s user + %S s system"

export PDK_ROOT   ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: library views check-layout test validate signoff pending check clean

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------

$(VENV)/stamp: requirements.txt
	$(STAGE) bash -c 'python3 -m venv $(VENV) && \
	    $(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt'
	touch $@

# -----------------------------------------------------------------------------
# Library
# -----------------------------------------------------------------------------

library: $(VENV)/stamp
	$(STAGE) $(PYTHON) -m bulksense.build --gds build/gds \
	    --lef build/views/lef --verilog build/views/verilog $(CELLS)

# refresh the committed views from a fresh build
views: library
	mkdir -p views/lef views/verilog
	cp build/views/lef/*.lef views/lef/
	cp build/views/verilog/*.v views/verilog/

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

# the solver's layouts read back by code that does not import the solver
check-layout: library
	$(STAGE) $(PYTHON) -m bulksense.solver.checker --tapless bl_inv_1 \
	    $(CELLS:%=build/gds/%.gds)

validate:
	$(STAGE) bash -c 'set -e; for file in $(CONFIGS) $(LIMITS); do \
	    echo "validate $$file"; signoff validate $$file; done'

test: $(VENV)/stamp
	$(STAGE) bash -c '$(PYTHON) -m pytest -q tests && bash benches/review/test_run.sh'

signoff: library
	$(STAGE) signoff run signoff/bulksense.toml

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

check: validate test library check-layout signoff pending

clean:
	rm -rf build
