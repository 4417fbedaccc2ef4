# Drawn DCO: the GDS from its script, and the picture for the docs
LAYOUT_GDS := $(BUILD)/gds/pll_dco.gds

.PHONY: layout layout-picture

BUILD_TARGETS += $(LAYOUT_GDS)

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/pll_dco.py
	python3 layout/pll_dco.py

# The picture is committed, so it is redrawn by hand after a layout change.
layout-picture: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_GDS) doc/pll_dco_layout.png

# Magic's extraction with the fingers of each device merged, which the configurations simulate
PEX_NETLIST := $(BUILD)/pex/pll_dco.spice
BUILD_TARGETS += $(PEX_NETLIST)

$(PEX_NETLIST): $(LAYOUT_GDS) spice/pll_dco.sp scripts/merge_fingers.py
	signoff extract signoff/prilok_dco.toml pll_dco -D pex= --out $(BUILD)/magic/run --to $(BUILD)/magic
	python3 scripts/merge_fingers.py $(BUILD)/magic/pll_dco.spice $@
