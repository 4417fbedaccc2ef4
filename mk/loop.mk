# Closed-loop benches: logic for d_cosim, behavioural loop, transistor loop and the R8 slice
LOOP_BUILD := $(BUILD)/loop
LOOP_RTL := rtl/prilok_pkg.sv $(filter-out rtl/prilok_pkg.sv,$(wildcard rtl/*.sv))

BUILD_TARGETS += $(LOOP_BUILD)/loop_logic.vvp

.PHONY: loop-behavioural loop-tt loop-slice

# Icarus warns that it ignores unique on case, which is expected here
$(LOOP_BUILD)/loop_logic.vvp: benches/loop/loop_logic.sv $(LOOP_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

loop-behavioural: $(LOOP_BUILD)/loop_logic.vvp $(BUILD)/bin/loop_measure
	python3 benches/pll_loop.py --mode behavioural --run-dir $(LOOP_BUILD)/behavioural

loop-tt: all
	signoff sim $(CONFIG) pll_loop --corner tt

# The slice prints no signoff rows, so it runs outside signoff on the same header and cells
LOOP_CELLS := $(addprefix spice/,pll_bias.sp pll_dac.sp pll_ring.sp pll_refbuf.sp pll_bbpd.sp pll_div.sp pll_outbuf.sp)

loop-slice: all
	@mkdir -p $(LOOP_BUILD)/slice
	cat $(LOOP_CELLS) > $(LOOP_BUILD)/slice/cells.spice
	SIGNOFF_DIR=$(CURDIR)/$(LOOP_BUILD)/slice SIGNOFF_HEADER=$(CURDIR)/$(BUILD)/kit/slow.spice \
	SIGNOFF_NETLIST=$(CURDIR)/$(LOOP_BUILD)/slice/cells.spice SIGNOFF_VDD=1.14 SIGNOFF_CORNER=slow \
	SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/kit python3 benches/pll_loop.py --mode slice
