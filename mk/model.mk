# C++ model: measurement and model libraries, the Verilated logic, tools and unit tests
MODEL_CXX ?= g++
MODEL_CXXFLAGS := -O2 -Wall -Wextra -std=c++17 -Imodel/include
MODEL_OBJ := $(BUILD)/obj/model

# Verilated logic, one build shared by every program that needs it
VERILATOR ?= verilator
VERILATOR_ROOT_DIR := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
VERILATED_DIR := $(BUILD)/obj/verilated
VERILATED_RTL := rtl/prilok_pkg.sv $(filter-out rtl/prilok_pkg.sv,$(sort $(wildcard rtl/*.sv)))
VERILATED_STAMP := $(VERILATED_DIR)/.built
VERILATED_LIBS := $(VERILATED_DIR)/Vprilok_logic__ALL.a $(VERILATED_DIR)/libverilated.a
VERILATED_CXXFLAGS := -isystem $(VERILATED_DIR) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd

# Sources that include Verilated headers go into the simulator library
MODEL_SIM_SOURCES := $(filter model/src/loop_sim.cpp model/src/verilated_%.cpp,$(wildcard model/src/*.cpp))
MODEL_LIB_SOURCES := $(filter-out $(MODEL_SIM_SOURCES),$(wildcard model/src/*.cpp))
MODEL_LIB_OBJECTS := $(patsubst model/src/%.cpp,$(MODEL_OBJ)/src/%.o,$(MODEL_LIB_SOURCES))
MODEL_SIM_OBJECTS := $(patsubst model/src/%.cpp,$(MODEL_OBJ)/sim/%.o,$(MODEL_SIM_SOURCES))
MODEL_LIB := $(BUILD)/lib/libprilok_model.a
MODEL_SIM_LIB := $(BUILD)/lib/libprilok_sim.a

# Every model/tests/test_NAME.cpp and model/tools/NAME.cpp is its own program; those that
# include the simulator's header also link the simulator and the Verilated logic
MODEL_SIM_USERS := $(basename $(notdir $(shell grep -l '"prilok/loop_sim.hpp"' model/tests/*.cpp model/tools/*.cpp 2>/dev/null)))
MODEL_TESTS := $(patsubst model/tests/%.cpp,%,$(wildcard model/tests/test_*.cpp))
MODEL_TOOL_NAMES := $(patsubst model/tools/%.cpp,%,$(wildcard model/tools/*.cpp))
MODEL_TEST_PROGRAMS := $(addprefix $(BUILD)/bin/,$(MODEL_TESTS))
MODEL_TOOLS := $(addprefix $(BUILD)/bin/,$(MODEL_TOOL_NAMES))

BUILD_TARGETS += $(MODEL_TOOLS)
TEST_TARGETS += model-test

.PHONY: model-test verilated

verilated: $(VERILATED_STAMP)

# Plain -O2 and no host tuning, because the objects are shared between machines
$(VERILATED_STAMP): $(VERILATED_RTL) mk/model.mk
	@test -n "$(VERILATOR_ROOT_DIR)" || { echo "model.mk: verilator not found" >&2; exit 1; }
	@mkdir -p $(VERILATED_DIR)
	$(VERILATOR) --cc --build -j 1 --top-module prilok_logic -Mdir $(VERILATED_DIR) \
	  -CFLAGS "-O2 -std=c++17" $(VERILATED_RTL)
	touch $@

$(VERILATED_LIBS): $(VERILATED_STAMP)

$(MODEL_OBJ)/src/%.o: model/src/%.cpp
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -MMD -MP -c $< -o $@

$(MODEL_OBJ)/sim/%.o: model/src/%.cpp $(VERILATED_STAMP)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(VERILATED_CXXFLAGS) -MMD -MP -c $< -o $@

$(MODEL_OBJ)/tools/%.o: model/tools/%.cpp
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -MMD -MP -c $< -o $@

$(MODEL_OBJ)/tests/%.o: model/tests/%.cpp
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -MMD -MP -c $< -o $@

$(MODEL_LIB): $(MODEL_LIB_OBJECTS)
	@mkdir -p $(@D)
	rm -f $@
	ar rcs $@ $^

$(MODEL_SIM_LIB): $(MODEL_SIM_OBJECTS)
	@mkdir -p $(@D)
	rm -f $@
	ar rcs $@ $^

$(addprefix $(BUILD)/bin/,$(filter-out $(MODEL_SIM_USERS),$(MODEL_TESTS))): $(BUILD)/bin/%: $(MODEL_OBJ)/tests/%.o $(MODEL_LIB)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

$(addprefix $(BUILD)/bin/,$(filter-out $(MODEL_SIM_USERS),$(MODEL_TOOL_NAMES))): $(BUILD)/bin/%: $(MODEL_OBJ)/tools/%.o $(MODEL_LIB)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

$(addprefix $(BUILD)/bin/,$(filter $(MODEL_SIM_USERS),$(MODEL_TESTS))): $(BUILD)/bin/%: $(MODEL_OBJ)/tests/%.o $(MODEL_SIM_LIB) $(MODEL_LIB) $(VERILATED_LIBS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -pthread -o $@

$(addprefix $(BUILD)/bin/,$(filter $(MODEL_SIM_USERS),$(MODEL_TOOL_NAMES))): $(BUILD)/bin/%: $(MODEL_OBJ)/tools/%.o $(MODEL_SIM_LIB) $(MODEL_LIB) $(VERILATED_LIBS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -pthread -o $@

# Every program must exit 0 and end on 'N passed, 0 failed'; all run before the verdict
# test_sim also runs prilok_model itself
model-test: $(MODEL_TEST_PROGRAMS) $(filter $(BUILD)/bin/prilok_model,$(MODEL_TOOLS))
	@mkdir -p $(BUILD)/model-test
	@status=0; \
	for program in $(MODEL_TEST_PROGRAMS); do \
	  log=$(BUILD)/model-test/$$(basename $$program).log; \
	  PRILOK_MODEL=$(BUILD)/bin/prilok_model $$program > $$log 2>&1; code=$$?; \
	  last=$$(tail -n 1 $$log); \
	  echo "$$(basename $$program): $$last"; \
	  if [ $$code -ne 0 ] || ! echo "$$last" | grep -Eq '^[0-9]+ passed, 0 failed$$'; then \
	    grep -i fail $$log | head -n 20; status=1; fi; \
	done; \
	exit $$status

-include $(wildcard $(MODEL_OBJ)/*/*.d)
