# The divider's count on the extracted DCO at the corners and at the crossings, outside CI
CROSSINGS_CONFIG := benches/crossings.toml
DIV_CROSSINGS := $(BUILD)/crossings/div_count

# corner, then its temperature and supply, which signoff sim must be given, or it runs the
# temperatures and supplies of the configuration's own div_count rows as well
DIV_CORNERS := tt:27:1.2 slow:105:1.14 fast:-40:1.26 slow_cold:-40:1.14 fast_hot_low:105:1.14 \
  fast_hot:105:1.26 ff_wcs:105:1.14 ss_bcs:-40:1.14
div_corner = $(word 1,$(subst :, ,$1))

.PHONY: div-crossings

$(DIV_CROSSINGS)/%.log: $(BUILD)/pex/pll_dco.spice benches/div_count.sp $(wildcard spice/*.sp) \
    $(CONFIG) $(CROSSINGS_CONFIG)
	@mkdir -p $(@D)
	spec=$(filter $*:%,$(DIV_CORNERS)); set -- $$(echo $$spec | tr ':' ' '); \
	signoff sim $(CROSSINGS_CONFIG) div_count --corner $$1 --at temp=$$2 --at vdd=$$3 \
	  --out $(DIV_CROSSINGS)/$$1 > $@ 2>&1

# Run with -j to take the corners side by side. A corner whose bench printed no count fails.
div-crossings: $(foreach spec,$(DIV_CORNERS),$(DIV_CROSSINGS)/$(call div_corner,$(spec)).log)
	@for spec in $(DIV_CORNERS); do \
	  corner=$${spec%%:*}; \
	  line=$$(grep -E '^div_count .*clocks_per_period=' $(DIV_CROSSINGS)/$$corner.log) || \
	    { echo "div-crossings: $$corner printed no count, see $(DIV_CROSSINGS)/$$corner.log" >&2; exit 1; }; \
	  echo "$$spec: $$(echo "$$line" | grep -oE 'clocks_per_period=[^,]*, ph1_swing_min_v=[^,]*')"; \
	done
