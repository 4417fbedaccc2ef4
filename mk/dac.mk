# DAC design benches: gate-line noise, the fine code's phase kick and the gate line's settling
DAC_BUILD := $(BUILD)/dac
# the DCO's schematic, because the drawn cell lags the DAC while it is redesigned
DAC_CELLS := spice/pll_bias.sp spice/pll_dco.sp
DAC_STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: dac-noise dac-kick dac-settle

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
	@grep -E '^idco_noise_pa_' $(<D)/run.log | tee $(<D)/figures.txt
	@test $$(grep -c ' = [-0-9]' $(<D)/figures.txt) -eq 4

dac-kick: $(DAC_BUILD)/dac_kick/run.sp
	cd $(<D) && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/kit ngspice -b run.sp > run.log 2>&1
	@grep -E '^kick_' $(<D)/run.log | tee $(<D)/figures.txt
	@test $$(grep -c ' = [-0-9]' $(<D)/figures.txt) -eq 6

# Gate-line settling after filter_bypass falls, at the corners and at ff, 1.14 V, 105 C, where
# the legs' gates leak the most
DAC_SETTLE_CORNERS := tt slow fast fast_hot

$(DAC_BUILD)/kit/fast_hot.spice: $(BUILD)/kit/.spiceinit
	@mkdir -p $(@D)
	sed -e 's/^\.temp .*/.temp 105/' -e 's/^\.param vdd=.*/.param vdd=1.14/' \
	  -e 's/^\* fast corner/* fast corner at 1.14 V and 105 C/' $(BUILD)/kit/fast.spice > $@

$(DAC_BUILD)/kit/%.spice: $(BUILD)/kit/.spiceinit
	@mkdir -p $(@D)
	cp $(BUILD)/kit/$*.spice $@

$(DAC_BUILD)/dac_settle/%/run.sp: benches/dac_settle.sp $(DAC_CELLS) $(DAC_BUILD)/kit/%.spice
	@mkdir -p $(@D)
	{ head -n 1 $<; \
	  echo ".include $(CURDIR)/$(DAC_BUILD)/kit/$*.spice"; \
	  echo ".include $(DAC_STDCELLS)"; \
	  cat $(DAC_CELLS); \
	  tail -n +2 $<; } > $@

dac-settle: $(foreach corner,$(DAC_SETTLE_CORNERS),$(DAC_BUILD)/dac_settle/$(corner)/run.sp)
	@for corner in $(DAC_SETTLE_CORNERS); do \
	  dir=$(DAC_BUILD)/dac_settle/$$corner; \
	  (cd $$dir && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/kit ngspice -b run.sp > run.log 2>&1); \
	  grep -E '^[a-z0-9_]+ = ' $$dir/run.log > $$dir/figures.txt; \
	  test $$(grep -c ' = [-0-9]' $$dir/figures.txt) -eq 9 || { echo "$$corner: figures missing, see $$dir/run.log"; exit 1; }; \
	  sed "s/^/$$corner: /" $$dir/figures.txt; \
	done

# Band and fine carries under mismatch, 30 samples at each corner through signoff, on the
# schematic, because the deck reads the idco diode's current by its schematic name
DAC_CARRY_BUILD := $(BUILD)/dac_carry
DAC_CARRY_CORNERS := tt slow fast
DAC_CARRY_SAMPLES := 30
DAC_CARRY_CORES ?= 2

.PHONY: dac-carry

# signoff exits non-zero when a sample fails, and the summary fails on a missing sample or figure
dac-carry:
	@mkdir -p $(DAC_CARRY_BUILD)
	@for corner in $(DAC_CARRY_CORNERS); do \
	  TIMEFORMAT="$$corner: %U s user, %S s system, %R s wall"; \
	  time signoff sim benches/dac_carry.toml dac_carry_mismatch --schematic --samples $(DAC_CARRY_SAMPLES) \
	    --corner $$corner -j $(DAC_CARRY_CORES) --out $(DAC_CARRY_BUILD)/$$corner \
	    > $(DAC_CARRY_BUILD)/$$corner.log 2>&1 || { tail -n 3 $(DAC_CARRY_BUILD)/$$corner.log; exit 1; }; \
	done
	@python3 -c "$$DAC_CARRY_SUMMARY" $(DAC_CARRY_BUILD) $(DAC_CARRY_SAMPLES) $(DAC_CARRY_CORNERS)

define DAC_CARRY_SUMMARY
import glob, math, os, re, sys

build, count, corners = sys.argv[1], int(sys.argv[2]), sys.argv[3:]
fine = ["fine_step_rel_b%d_%d" % (band, 32 * pair) for band in (9, 31) for pair in range(1, 16)]
names = ["band_overlap_pct_%d" % carry for carry in range(31)]
names += ["band_step_ua_%d" % carry for carry in range(31)]
names += ["band_overlap_min_pct", "fine_step_min_rel"] + fine
figure = re.compile(r"(\w+) = (\S+)")

def spread(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, mean - 3 * sigma

failed = False
print("%-6s %-26s %9s %9s %12s" % ("corner", "overlap (% of a band)", "mean", "sigma", "mean-3sigma"))
for corner in corners:
    pattern = os.path.join(build, corner, "spec", "dac_carry_mismatch", corner + "_sample_*", "run.log")
    logs = sorted(glob.glob(pattern))
    if len(logs) != count:
        print("%s: %d runs where %d were expected" % (corner, len(logs), count))
        failed = True
        continue
    samples = []
    complete = True
    for log in logs:
        values = {}
        for line in open(log):
            match = figure.fullmatch(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
        missing = [name for name in names if not math.isfinite(values.get(name, math.nan))]
        if missing:
            print("%s: %d figures missing, the first %s" % (log, len(missing), missing[0]))
            complete = False
        samples.append(values)
    if not complete:
        failed = True
        continue

    worst = min(range(31), key=lambda carry: spread([values["band_overlap_pct_%d" % carry] for values in samples])[2])
    rows = [("smallest of all carries", "band_overlap_min_pct"),
            ("carry 15/16", "band_overlap_pct_15"),
            ("worst carry %d/%d" % (worst, worst + 1), "band_overlap_pct_%d" % worst)]
    for label, name in rows:
        print("%-6s %-26s %9.1f %9.1f %12.1f" % ((corner, label) + spread([values[name] for values in samples])))
    smallest = min((values[name], name) for values in samples for name in fine)
    print("%-6s smallest fine step %.3f of the mean step (%s)" % (corner, smallest[0], smallest[1]))

sys.exit(1 if failed else 0)
endef
export DAC_CARRY_SUMMARY
