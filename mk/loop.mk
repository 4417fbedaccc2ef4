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

loop-slice: all
	PRILOK_LOOP_MODE=slice signoff sim $(CONFIG) pll_loop --corner slow
