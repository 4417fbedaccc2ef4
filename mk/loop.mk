# Closed-loop benches: wrappers for d_cosim, the whole transistor loop and the R8 slice
LOOP_BUILD := $(BUILD)/loop
LOOP_RTL := rtl/prilok_pkg.sv $(filter-out rtl/prilok_pkg.sv,$(sort $(wildcard rtl/*.sv)))

BUILD_TARGETS += $(LOOP_BUILD)/loop_logic.vvp $(LOOP_BUILD)/loop_settle.vvp

.PHONY: loop-tt loop-corners loop-slice $(addprefix loop-whole-,tt slow fast)

# Icarus warns that it ignores unique on case, which is expected here
$(LOOP_BUILD)/loop_logic.vvp: benches/loop/loop_logic.sv $(LOOP_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(LOOP_BUILD)/loop_settle.vvp: benches/loop/loop_settle.sv benches/loop/loop_logic.sv $(LOOP_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

loop-tt: all
	signoff sim $(CONFIG) pll_loop --corner tt --out $(LOOP_BUILD)/tt

# Runs outside signoff take the corner headers of build/kit and the cells joined in one file,
# the DCO as extracted, with the kit's standard cells that signoff's [spice] include would bring
LOOP_CELLS := $(addprefix spice/,pll_bias.sp pll_refbuf.sp pll_bbpd.sp pll_div.sp pll_outbuf.sp) $(PEX_NETLIST)
LOOP_STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOOP_VDD_tt := 1.2
LOOP_VDD_slow := 1.14
LOOP_VDD_fast := 1.26

# loop_run MODE CORNER FOLDER
define loop_run
	@mkdir -p $(3)
	{ cat $(LOOP_CELLS); echo ".include $(LOOP_STDCELLS)"; } > $(3)/cells.spice
	set -o pipefail; SIGNOFF_DIR=$(CURDIR)/$(3) SIGNOFF_HEADER=$(CURDIR)/$(BUILD)/kit/$(2).spice \
	SIGNOFF_NETLIST=$(CURDIR)/$(3)/cells.spice SIGNOFF_VDD=$(LOOP_VDD_$(2)) SIGNOFF_CORNER=$(2) \
	SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/kit python3 benches/pll_loop.py --mode $(1) \
	  | tee $(3)/figures.txt
endef

# The whole transistor loop through the gears at every corner, one after another
LOOP_CORNERS := tt slow fast

loop-corners: $(addprefix loop-whole-,$(LOOP_CORNERS))

$(addprefix loop-whole-,$(LOOP_CORNERS)): loop-whole-%: kit $(LOOP_BUILD)/loop_logic.vvp $(BUILD)/bin/loop_measure $(PEX_NETLIST)
	$(call loop_run,whole,$*,$(LOOP_BUILD)/whole_$*)

loop-slice: kit $(LOOP_BUILD)/loop_logic.vvp $(BUILD)/bin/loop_measure $(PEX_NETLIST)
	$(call loop_run,slice,slow,$(LOOP_BUILD)/slice)
