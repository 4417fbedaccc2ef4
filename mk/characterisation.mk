# Sizing tables from the kit models, rerun by hand and committed
.PHONY: characterise

characterise: $(BUILD)/kit/.spiceinit
	python3 spice/characterisation/characterise.py --build $(BUILD)/characterisation --kit $(BUILD)/kit
