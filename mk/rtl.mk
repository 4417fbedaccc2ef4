# Loop logic: lint, synthesis and unit test

RTL_SOURCES := rtl/prilok_pkg.sv rtl/prilok_reset_sync.sv rtl/prilok_loop_filter.sv \
               rtl/prilok_regs.sv rtl/prilok_divider.sv \
               rtl/prilok_fb_counter.sv rtl/prilok_sequencer.sv rtl/prilok_logic.sv
RTL_TESTBENCH := tests/rtl/tb_prilok_logic.sv

.PHONY: rtl-lint rtl-synth rtl-test reset-test

rtl-lint: $(BUILD)/rtl/lint.ok
rtl-synth: $(BUILD)/rtl/prilok_logic.json
rtl-test: $(BUILD)/rtl/tb_prilok_logic.log

$(BUILD)/rtl/lint.ok: $(RTL_SOURCES)
	@mkdir -p $(@D)
	verilator --lint-only -Wall --top-module prilok_logic $(RTL_SOURCES)
	touch $@

$(BUILD)/rtl/prilok_logic.json: $(RTL_SOURCES)
	@mkdir -p $(@D)
	yosys -q -l $(BUILD)/rtl/synth.log \
	  -p 'read_slang $(RTL_SOURCES) --top prilok_logic' \
	  -p 'synth -top prilok_logic' -p 'check -assert' -p 'stat' \
	  -p 'write_json $@.tmp'
	mv $@.tmp $@

# The log is written only when the bench passes, so a failed run is repeated
$(BUILD)/rtl/tb_prilok_logic.log: $(RTL_SOURCES) $(RTL_TESTBENCH)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/rtl/tb_prilok_logic.vvp \
	  -s tb_prilok_logic $(RTL_SOURCES) $(RTL_TESTBENCH)
	timeout 600 vvp -n $(BUILD)/rtl/tb_prilok_logic.vvp > $@.tmp; \
	  status=$$?; tail -n 1 $@.tmp; \
	  if [ $$status -ne 0 ] || ! tail -n 1 $@.tmp | grep -Eq '^[0-9]+ passed, 0 failed$$'; then \
	    grep FAIL $@.tmp; exit 1; fi
	mv $@.tmp $@

# Prints only the count of outputs left unknown, and fails when the simulation does not run
reset-test: $(RTL_SOURCES) tests/rtl/tb_reset_unknowns.sv
	@mkdir -p $(BUILD)/rtl
	@iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/rtl/tb_reset_unknowns.vvp \
	  -s tb_reset_unknowns $(RTL_SOURCES) tests/rtl/tb_reset_unknowns.sv 1>&2
	@timeout 120 vvp -n $(BUILD)/rtl/tb_reset_unknowns.vvp > $(BUILD)/rtl/reset_unknowns.log
	@grep -E '^reset_unknown_outputs = [0-9]+$$' $(BUILD)/rtl/reset_unknowns.log

BUILD_TARGETS += rtl-lint rtl-synth
TEST_TARGETS += rtl-test
