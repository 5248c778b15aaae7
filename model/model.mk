# Symbol-by-symbol model around the Verilated logic
MODEL_BUILD    := build/model
MODEL_VDIR     := $(MODEL_BUILD)/verilated
VERILATOR      ?= verilator
VERILATOR_ROOT ?= $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

MODEL_RTL      := rtl/rx_logic_pkg.sv $(filter-out rtl/rx_logic_pkg.sv,$(wildcard rtl/*.sv))
MODEL_SRC      := $(filter-out model/loop.cpp model/jitter.cpp,$(wildcard model/*.cpp))
MODEL_OBJ      := $(patsubst model/%.cpp,$(MODEL_BUILD)/obj/%.o,$(MODEL_SRC))
LOOP_OBJ       := $(patsubst model/%.cpp,$(MODEL_BUILD)/obj/%.o,$(wildcard model/loop.cpp model/jitter.cpp))
MODEL_LIB      := $(MODEL_BUILD)/libmodel.a
VERILATED_LIB  := $(MODEL_VDIR)/Vrx_logic__ALL.a $(MODEL_VDIR)/libverilated.a
MODEL_INCLUDE  := -Imodel -Imeasure/lib -isystem $(MODEL_VDIR) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
MODEL_TEST_SRC := $(wildcard tests/model/test_*.cpp) tests/main.cpp

.PHONY: model-test
model-test: $(MODEL_BUILD)/model_tests
	$(MODEL_BUILD)/model_tests

test: model-test

# Verilator builds its own objects and runtime with its default flags
$(MODEL_VDIR)/Vrx_logic.h $(VERILATED_LIB) &: $(MODEL_RTL)
	@mkdir -p $(MODEL_VDIR)
	$(VERILATOR) --cc --build -j 2 --top-module rx_logic -Mdir $(MODEL_VDIR) $(MODEL_RTL) > $(MODEL_VDIR)/verilator.log

$(MODEL_BUILD)/obj/%.o: model/%.cpp model/*.hpp measure/lib/*.hpp $(MODEL_VDIR)/Vrx_logic.h
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDE) -c $< -o $@

$(MODEL_LIB): $(MODEL_OBJ) $(LOOP_OBJ)
	ar rcs $@ $^

$(MODEL_BUILD)/model_tests: $(MODEL_TEST_SRC) $(MODEL_LIB) $(VERILATED_LIB) $(BUILD)/libjaspra.a tests/check.hpp
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDE) -Itests $(MODEL_TEST_SRC) $(MODEL_LIB) $(VERILATED_LIB) \
	  $(BUILD)/libjaspra.a -pthread -o $@

# rxbench runs the model for benches model and lane, so it links the model too
# and writes the AMI library's corner file
$(BUILD)/rxbench: tools/rxbench.cpp ami/corner_data.cpp $(MODEL_LIB) $(VERILATED_LIB) $(BUILD)/libjaspra.a measure/lib/*.hpp model/*.hpp ami/*.hpp
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDE) -Iami tools/rxbench.cpp ami/corner_data.cpp $(MODEL_LIB) $(VERILATED_LIB) \
	  $(BUILD)/libjaspra.a -pthread -o $@

# crosstalk sweep: the model against clocked front-end transients at several
# aggressor delays at typical; not a sign-off bench
$(BUILD)/xtalksweep: tools/xtalksweep.cpp $(MODEL_LIB) $(VERILATED_LIB) $(BUILD)/libjaspra.a measure/lib/*.hpp model/*.hpp
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDE) $< $(MODEL_LIB) $(VERILATED_LIB) $(BUILD)/libjaspra.a -pthread -o $@

.PHONY: crosstalk-sweep crosstalk-check
crosstalk-check: $(BUILD)/xtalksweep
	$(BUILD)/xtalksweep check

test: crosstalk-check

crosstalk-sweep: crosstalk-check
	@mkdir -p build/xtalk/typical
	$(BUILD)/xtalksweep run --corner typical --dir build/xtalk/typical | tee build/xtalk/typical/xtalksweep.out
