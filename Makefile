# ------------------------------------------------------------------------------
# Makefile : build, views and sign-off of the MERAC library
# ------------------------------------------------------------------------------
export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

VENV     := .venv
PYTHON   := $(VENV)/bin/python
STAMP    := $(VENV)/.installed
BUILD    := build
CELLS    := scal_inv_p scal_inv_n scal_xnor2_p in_cmos2dr out_dr2cmos \
            merac_inv_1 merac_inv_2 merac_buf_1 merac_buf_4 merac_tiehi merac_tielo \
            merac_tap merac_fill_1 merac_fill_2 merac_fill_4 merac_fill_8
CONFIG   := signoff/merac.toml
JOBS     ?= $(shell nproc)

.PHONY: all cells views extract test feasibility feasibility-cells candidates energy signoff check clean

all: cells

# ---- Environment -------------------------------------------------------------
$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- Cells and views ---------------------------------------------------------
cells: | $(STAMP)
	$(PYTHON) -m merac.build --out $(BUILD) $(CELLS)

views: cells
	cp $(BUILD)/views/lef/*.lef lef/

# ---- Checks ------------------------------------------------------------------
test: | $(STAMP)
	$(PYTHON) -m pytest -q tests

extract: cells
	signoff extract $(CONFIG)

feasibility: extract
	$(PYTHON) -m merac.studies.feasibility tests/cases/feasibility/*.toml \
	    --check signoff/pending --extracted $(BUILD)/extracted --out $(BUILD)/feasibility \
	    --jobs $(JOBS)

# The drawn cells' cases alone, for CI; the candidates' listed misses run above
feasibility-cells: extract
	$(PYTHON) -m merac.studies.feasibility tests/cases/feasibility/cells_*.toml \
	    --check signoff/pending --given-only --extracted $(BUILD)/extracted \
	    --out $(BUILD)/feasibility --jobs $(JOBS)

# Candidates table of the gate topology (MERAC row template, section 7.4)
CANDIDATES := paper return_pair rail_pair rail_pair_long_source gated_long_source gated_shifted \
              self_switch released_pc_bias released

candidates: extract
	$(PYTHON) -m merac.studies.feasibility \
	    $(foreach name,$(CANDIDATES),tests/cases/feasibility/$(name).toml) \
	    --decided --cells --study --extracted $(BUILD)/extracted --out $(BUILD)/study --jobs $(JOBS)

# Energy per cycle and its split (MERAC row template, section 7.8). FORMER is a
# folder of the former cells as extracted on the tree of commit 7f11dd5.
FORMER ?=

energy: extract
	signoff extract $(CONFIG) sg13g2_inv_1
	$(PYTHON) -m merac.studies.split --former-schematic --released \
	    --drawn $(BUILD)/extracted --static $(BUILD)/extracted $(if $(FORMER),--former $(FORMER)) \
	    --out $(BUILD)/energy --jobs $(JOBS)

signoff: cells
	signoff run $(CONFIG)

check: test feasibility-cells signoff

clean:
	rm -rf $(BUILD)
