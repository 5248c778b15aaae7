# Logic bench: rx_logic closed around the model lane, then the Icarus reset test
LOGIC_BUILD    := build/logicbench
LOGIC_SRC      := $(filter-out logic/test_%.cpp,$(wildcard logic/*.cpp))
LOGIC_OBJ      := $(patsubst logic/%.cpp,$(LOGIC_BUILD)/obj/%.o,$(LOGIC_SRC))
LOGIC_TEST_SRC := $(wildcard logic/test_*.cpp) tests/main.cpp
LOGIC_INCLUDE  := -Ilogic $(MODEL_INCLUDE)

.PHONY: logic-bench logic-test

$(LOGIC_BUILD)/obj/%.o: logic/%.cpp logic/*.hpp model/*.hpp measure/lib/*.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(LOGIC_INCLUDE) -c $< -o $@

# The generic tools rule cannot link the Verilated logic, so this one takes its place
$(BUILD)/logicbench: tools/logicbench.cpp $(LOGIC_OBJ) $(MODEL_LIB) $(VERILATED_LIB) $(BUILD)/libjaspra.a \
                     logic/*.hpp model/*.hpp measure/lib/*.hpp
	$(CXX) $(CXXFLAGS) $(LOGIC_INCLUDE) $< $(LOGIC_OBJ) $(MODEL_LIB) $(VERILATED_LIB) $(BUILD)/libjaspra.a \
	  -pthread -o $@

logic-bench: $(BUILD)/logicbench
	@mkdir -p $(LOGIC_BUILD)/run
	$(BUILD)/logicbench --dir $(LOGIC_BUILD)/run | tee $(LOGIC_BUILD)/run/logicbench.out

$(LOGIC_BUILD)/logic_tests: $(LOGIC_TEST_SRC) $(LOGIC_OBJ) $(MODEL_LIB) $(VERILATED_LIB) $(BUILD)/libjaspra.a \
                            tests/check.hpp
	$(CXX) $(CXXFLAGS) $(LOGIC_INCLUDE) -Itests $(LOGIC_TEST_SRC) $(LOGIC_OBJ) $(MODEL_LIB) $(VERILATED_LIB) \
	  $(BUILD)/libjaspra.a -pthread -o $@

logic-test: $(LOGIC_BUILD)/logic_tests
	$(LOGIC_BUILD)/logic_tests

test: logic-test
