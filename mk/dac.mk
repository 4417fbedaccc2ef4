# DAC design benches: gate-line filter noise and the fine code's phase kick at tt
DAC_BUILD := $(BUILD)/dac
DAC_CELLS := $(addprefix spice/,pll_bias.sp pll_dac.sp pll_ring.sp)
DAC_STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: dac-noise dac-kick

# These decks print no signoff rows, so they run outside signoff. Each run deck is the bench's
# title, the tt header and the cells, then the bench itself, as signoff would assemble it.
$(DAC_BUILD)/%/run.sp: benches/%.sp $(DAC_CELLS) $(BUILD)/kit/.spiceinit
	@mkdir -p $(@D)
	{ head -n 1 $<; \
	  echo ".include $(CURDIR)/$(BUILD)/kit/tt.spice"; \
	  echo ".include $(DAC_STDCELLS)"; \
	  cat $(DAC_CELLS); \
	  tail -n +2 $<; } > $@

# ngspice exits 0 after a failed control line, so a run passes only with all its figures printed
dac-noise: $(DAC_BUILD)/dac_noise/run.sp
	cd $(<D) && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/kit ngspice -b run.sp > run.log 2>&1
	@grep -E '^idco_(rel_noise|ua)_' $(<D)/run.log | tee $(<D)/figures.txt
	@test $$(grep -c ' = [-0-9]' $(<D)/figures.txt) -eq 6

dac-kick: $(DAC_BUILD)/dac_kick/run.sp
	cd $(<D) && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/kit ngspice -b run.sp > run.log 2>&1
	@grep -E '^kick_' $(<D)/run.log | tee $(<D)/figures.txt
	@test $$(grep -c ' = [-0-9]' $(<D)/figures.txt) -eq 6
