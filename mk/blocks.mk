# Block measurements and the loop model at one corner, as CI's pll_model bench runs them
.PHONY: model-tt model-slow model-fast

model-tt model-slow model-fast: model-%: $(BUILD)/bin/prilok_model
	signoff sim $(CONFIG) pll_model --corner $* --out $(BUILD)/blocks/$*
