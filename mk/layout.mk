# Drawn DCO: the GDS from its script, and the picture for the docs
LAYOUT_GDS := $(BUILD)/gds/pll_dco.gds

# gdstk lives in a virtual environment under build/, because a distribution's own python3
# refuses pip installs (externally-managed-environment)
LAYOUT_VENV := $(BUILD)/venv
LAYOUT_PYTHON := $(LAYOUT_VENV)/bin/python
GDSTK_VERSION := 1.0.2

.PHONY: layout layout-picture

BUILD_TARGETS += $(LAYOUT_GDS)

layout: $(LAYOUT_GDS)

$(LAYOUT_VENV)/.gdstk:
	rm -rf $(LAYOUT_VENV)
	python3 -m venv $(LAYOUT_VENV)
	$(LAYOUT_PYTHON) -m pip install -q --disable-pip-version-check gdstk==$(GDSTK_VERSION)
	touch $@

$(LAYOUT_GDS): layout/pll_dco.py $(LAYOUT_VENV)/.gdstk
	$(LAYOUT_PYTHON) layout/pll_dco.py

# The picture is committed, so it is redrawn by hand after a layout change.
layout-picture: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_GDS) doc/pll_dco_layout.png

# Magic's extraction with the fingers of each device merged, which the configurations simulate
PEX_NETLIST := $(BUILD)/pex/pll_dco.spice
BUILD_TARGETS += $(PEX_NETLIST)

$(PEX_NETLIST): $(LAYOUT_GDS) spice/pll_dco.sp scripts/merge_fingers.py
	signoff extract signoff/prilok_dco.toml pll_dco -D pex= --out $(BUILD)/magic/run --to $(BUILD)/magic
	python3 scripts/merge_fingers.py $(BUILD)/magic/pll_dco.spice $@
