# C++ measurement library, loop_measure and its tests
MODEL_CXX ?= g++
MODEL_CXXFLAGS := -O2 -Wall -Wextra -std=c++17 -Imodel/include
MODEL_OBJ := $(BUILD)/obj/model

MODEL_LIB_SOURCES := $(wildcard model/src/*.cpp)
MODEL_LIB_OBJECTS := $(patsubst model/src/%.cpp,$(MODEL_OBJ)/src/%.o,$(MODEL_LIB_SOURCES))
MODEL_LIB := $(BUILD)/lib/libprilok_model.a
MODEL_TEST_SOURCES := $(wildcard model/tests/*.cpp)
MODEL_TEST_OBJECTS := $(patsubst model/tests/%.cpp,$(MODEL_OBJ)/tests/%.o,$(MODEL_TEST_SOURCES))

BUILD_TARGETS += $(BUILD)/bin/loop_measure
TEST_TARGETS += model-test

.PHONY: model-test

$(MODEL_OBJ)/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -MMD -MP -c $< -o $@

$(MODEL_LIB): $(MODEL_LIB_OBJECTS)
	@mkdir -p $(@D)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/bin/loop_measure: $(MODEL_OBJ)/tools/loop_measure.o $(MODEL_LIB)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

$(BUILD)/bin/test_measure: $(MODEL_TEST_OBJECTS) $(MODEL_LIB)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

model-test: $(BUILD)/bin/test_measure
	$(BUILD)/bin/test_measure

-include $(wildcard $(MODEL_OBJ)/*/*.d)
