# Jaspra build: measurement library, programs and unit tests
SHELL    := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic
BUILD    ?= build/bin

LIB_SRC  := $(wildcard model/lib/*.cpp)
LIB_OBJ  := $(patsubst model/lib/%.cpp,$(BUILD)/obj/%.o,$(LIB_SRC))
TEST_SRC := $(wildcard tests/test_*.cpp) tests/main.cpp
PROGRAMS := $(patsubst %.cpp,$(BUILD)/%,$(notdir $(wildcard model/tools/*.cpp channel/*.cpp)))

.PHONY: all test clean
all: $(PROGRAMS) $(BUILD)/unit_tests

$(BUILD)/obj/%.o: model/lib/%.cpp model/lib/*.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/lib -c $< -o $@

$(BUILD)/libjaspra.a: $(LIB_OBJ)
	@mkdir -p $(dir $@)
	ar rcs $@ $^

$(BUILD)/%: model/tools/%.cpp $(BUILD)/libjaspra.a model/lib/*.hpp
	$(CXX) $(CXXFLAGS) -Imodel/lib $< $(BUILD)/libjaspra.a -o $@

$(BUILD)/%: channel/%.cpp $(BUILD)/libjaspra.a model/lib/*.hpp
	$(CXX) $(CXXFLAGS) -Imodel/lib $< $(BUILD)/libjaspra.a -o $@

$(BUILD)/unit_tests: $(TEST_SRC) $(BUILD)/libjaspra.a tests/check.hpp model/lib/*.hpp
	$(CXX) $(CXXFLAGS) -Imodel/lib -Itests $(TEST_SRC) $(BUILD)/libjaspra.a -o $@

test: $(BUILD)/unit_tests
	$(BUILD)/unit_tests

clean:
	rm -rf build/bin

# transistor lane at typical, outside the sign-off tool
.PHONY: lane
lane: $(BUILD)/rxbench
	@mkdir -p build/lane/typical
	$(BUILD)/rxbench lane --corner typical --dir build/lane/typical | tee build/lane/typical/rxbench.out
