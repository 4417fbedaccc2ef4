# Prilok front door
SHELL := /bin/bash
BUILD := build
CONFIG := signoff/prilok.toml
CONFIGS := signoff/prilok_dco.toml $(CONFIG)

BUILD_TARGETS :=
TEST_TARGETS :=

.PHONY: all test kit signoff pending clean

all: kit

# ngspice start-up file and corner headers for development decks
kit: $(BUILD)/kit/.spiceinit

$(BUILD)/kit/.spiceinit: scripts/make_kit.sh
	bash scripts/make_kit.sh $(BUILD)/kit

include $(wildcard mk/*.mk)

all: $(BUILD_TARGETS)

# Both configurations run whole, and the first verdict is not lost to the second.
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

test: all $(TEST_TARGETS) signoff pending

clean:
	rm -rf $(BUILD)
