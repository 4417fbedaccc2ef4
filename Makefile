# Prilok front door
SHELL := /bin/bash
BUILD := build
CONFIG := signoff/prilok.toml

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

signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

test: all $(TEST_TARGETS) signoff pending

clean:
	rm -rf $(BUILD)
