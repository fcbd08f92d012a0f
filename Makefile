# =============================================================================
# Makefile: build, check and sign off the bulksense library
# =============================================================================

SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CELLS   := bl_inv_1 bl_tapmon bl_wellcap bl_pbbics
SHEETS  := bl_inv_1
LIB_TT  := bulksense_tt_1p20V_25C.lib
LIB_SS  := bulksense_ss_1p08V_125C.lib
CONFIGS := signoff/bulksense.toml signoff/strike_chains.toml
LIMITS  := $(wildcard signoff/*.limits.toml)
STAGE    = /usr/bin/time -f "stage $@: wall %e s, cpu %U s user + %S s system"

export PDK_ROOT   ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: library layouts extract liberty verilog datasheets views check-layout \
        test validate signoff pending check clean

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

library: datasheets

layouts: $(VENV)/stamp
	$(STAGE) $(PYTHON) -m bulksense.build --gds build/gds --lef build/views/lef \
	    --log build/gds/solve.log $(CELLS)

# the netlists that signoff simulates, so the Liberty is made from the same ones
extract: layouts
	$(STAGE) signoff extract signoff/bulksense.toml $(CELLS)

liberty: extract
	$(STAGE) $(PYTHON) -m bulksense.characterise --extracted build/extracted \
	    --lef build/views/lef --lib build/views/lib --work build/char $(CELLS)

verilog: liberty
	$(STAGE) $(PYTHON) -m bulksense.writers.verilog --liberty build/views/lib/$(LIB_TT) \
	    --out build/views/verilog $(CELLS)

datasheets: verilog
	$(STAGE) bash -c 'set -e; for cell in $(SHEETS); do \
	    $(PYTHON) -m bulksense.datasheet $$cell \
	        --liberty build/views/lib/$(LIB_TT) build/views/lib/$(LIB_SS) \
	        --lef build/views/lef/$$cell.lef --cdl cells/$$cell.cdl \
	        --out build/doc/datasheets/$$cell.md; done'

# refresh the committed views from a fresh build
views: library
	mkdir -p views/lef views/lib views/verilog doc/datasheets
	cp build/views/lef/*.lef views/lef/
	cp build/views/lib/*.lib views/lib/
	cp build/views/verilog/*.v views/verilog/
	cp build/doc/datasheets/*.md doc/datasheets/

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

# the solver's layouts read back by code that does not import the solver
TAPLESS := $(filter bl_inv_1 bl_wellcap,$(CELLS))

check-layout: layouts
	$(STAGE) $(PYTHON) -m bulksense.solver.checker $(TAPLESS:%=--tapless %) \
	    $(CELLS:%=build/gds/%.gds)

validate:
	$(STAGE) bash -c 'set -e; for file in $(CONFIGS) $(LIMITS); do \
	    echo "validate $$file"; signoff validate $$file; done'

# the hand calculations read the extracted netlists and the Liberty of a build
test: library
	$(STAGE) bash -c '$(PYTHON) -m pytest -q tests && bash benches/review/test_run.sh'

# the strike structures are judged on their schematics until they are drawn
signoff: library
	$(STAGE) signoff run signoff/bulksense.toml
	$(STAGE) signoff run signoff/strike_chains.toml

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

check: validate library check-layout test signoff pending

clean:
	rm -rf build
