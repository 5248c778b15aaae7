# AMI library: the model behind the pads, built position-independent into a shared object
AMI_BUILD      := build/ami
AMI_VDIR       := $(AMI_BUILD)/verilated
AMI_LIBRARY    := $(AMI_BUILD)/jaspra_ami.so
AMI_VIEW_SRC   := ami/corner_data.cpp ami/settings.cpp ami/view.cpp
AMI_MODEL_SRC  := model/analog.cpp model/controls.cpp model/receiver.cpp model/rx_logic.cpp
AMI_MEASURE_SRC := measure/lib/decks.cpp measure/lib/prbs.cpp measure/lib/pam4.cpp measure/lib/pwl.cpp \
                   measure/lib/spice.cpp measure/lib/waveform.cpp measure/lib/numbers.cpp measure/lib/cpu_time.cpp
AMI_PIC_OBJ    := $(patsubst %.cpp,$(AMI_BUILD)/pic/%.o,$(AMI_VIEW_SRC) ami/jaspra_ami.cpp $(AMI_MODEL_SRC) $(AMI_MEASURE_SRC))
AMI_INCLUDE    := -Iami -Imodel -Imeasure/lib -isystem $(AMI_VDIR) -isystem $(VERILATOR_ROOT)/include \
                  -isystem $(VERILATOR_ROOT)/include/vltstd

.PHONY: ami
ami: $(AMI_LIBRARY)

# Verilator's own objects again, position-independent for the shared object
$(AMI_VDIR)/Vrx_logic.h $(AMI_VDIR)/Vrx_logic__ALL.a $(AMI_VDIR)/libverilated.a &: $(MODEL_RTL)
	@mkdir -p $(AMI_VDIR)
	$(VERILATOR) --cc --build -j 2 -CFLAGS -fPIC --top-module rx_logic -Mdir $(AMI_VDIR) $(MODEL_RTL) > $(AMI_VDIR)/verilator.log

$(AMI_BUILD)/pic/%.o: %.cpp ami/*.hpp model/*.hpp measure/lib/*.hpp $(AMI_VDIR)/Vrx_logic.h
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -fPIC $(AMI_INCLUDE) -c $< -o $@

$(AMI_LIBRARY): $(AMI_PIC_OBJ) $(AMI_VDIR)/Vrx_logic__ALL.a $(AMI_VDIR)/libverilated.a
	$(CXX) -shared -Wl,--no-undefined -o $@ $(AMI_PIC_OBJ) $(AMI_VDIR)/Vrx_logic__ALL.a $(AMI_VDIR)/libverilated.a -pthread

# test inputs for the library, written by the model's own code
$(AMI_BUILD)/ami_cases: tests/ami/ami_cases.cpp tests/ami/clean_lane.hpp ami/corner_data.cpp $(MODEL_LIB) $(VERILATED_LIB) $(BUILD)/libjaspra.a ami/*.hpp
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDE) -Iami tests/ami/ami_cases.cpp ami/corner_data.cpp $(MODEL_LIB) $(VERILATED_LIB) \
	  $(BUILD)/libjaspra.a -pthread -o $@

# unit tests of the library's own code, on the model's objects
AMI_TEST_SRC := $(wildcard tests/ami/test_*.cpp) tests/main.cpp
$(AMI_BUILD)/ami_tests: $(AMI_TEST_SRC) tests/ami/clean_lane.hpp $(AMI_VIEW_SRC) ami/*.hpp $(MODEL_LIB) $(VERILATED_LIB) $(BUILD)/libjaspra.a tests/check.hpp
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDE) -Iami -Itests $(AMI_TEST_SRC) $(AMI_VIEW_SRC) $(MODEL_LIB) $(VERILATED_LIB) \
	  $(BUILD)/libjaspra.a -pthread -o $@

.PHONY: ami-unit-test
ami-unit-test: $(AMI_BUILD)/ami_tests
	$(AMI_BUILD)/ami_tests

test: ami-unit-test

# the library through pyibis-ami
.PHONY: ami-test
ami-test: $(AMI_LIBRARY) $(AMI_BUILD)/ami_cases venv
	$(AMI_BUILD)/ami_cases $(AMI_BUILD)/cases
	$(VENV)/bin/python tests/ami/test_ami.py
