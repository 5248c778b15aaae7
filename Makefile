# Jaspra build: measurement library, programs and unit tests
SHELL    := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic -pthread
BUILD    ?= build/bin

LIB_SRC  := $(wildcard measure/lib/*.cpp)
LIB_OBJ  := $(patsubst measure/lib/%.cpp,$(BUILD)/obj/%.o,$(LIB_SRC))
TEST_SRC := $(wildcard tests/test_*.cpp) tests/main.cpp
PROGRAMS := $(patsubst %.cpp,$(BUILD)/%,$(notdir $(wildcard tools/*.cpp channel/*.cpp)))

.PHONY: all test clean
all: $(PROGRAMS) $(BUILD)/unit_tests $(BUILD)/offset_harness

$(BUILD)/obj/%.o: measure/lib/%.cpp measure/lib/*.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeasure/lib -c $< -o $@

$(BUILD)/libjaspra.a: $(LIB_OBJ)
	@mkdir -p $(dir $@)
	ar rcs $@ $^

$(BUILD)/%: tools/%.cpp $(BUILD)/libjaspra.a measure/lib/*.hpp
	$(CXX) $(CXXFLAGS) -Imeasure/lib $< $(BUILD)/libjaspra.a -o $@

$(BUILD)/%: channel/%.cpp $(BUILD)/libjaspra.a measure/lib/*.hpp
	$(CXX) $(CXXFLAGS) -Imeasure/lib $< $(BUILD)/libjaspra.a -o $@

$(BUILD)/unit_tests: $(TEST_SRC) $(BUILD)/libjaspra.a tests/check.hpp measure/lib/*.hpp
	$(CXX) $(CXXFLAGS) -Imeasure/lib -Itests $(TEST_SRC) $(BUILD)/libjaspra.a -o $@

# the flow report's tests run the program itself
test: $(BUILD)/unit_tests $(BUILD)/flowreport
	$(BUILD)/unit_tests

clean:
	rm -rf build/bin

# transistor lane at typical, outside the sign-off tool
.PHONY: lane
lane: $(BUILD)/rxbench
	@mkdir -p build/lane/typical
	$(BUILD)/rxbench lane --corner typical --dir build/lane/typical | tee build/lane/typical/rxbench.out

# channel: AC figures against their targets, then the pulse against the FFT of S21
.PHONY: channel
channel: $(BUILD)/pulse_check
	@mkdir -p build/channel
	benches/run.sh benches/channel_ac.sp typical build/channel/ac > build/channel/ac.log
	awk -F' *= *' '$$1 == "channel_il_db" {il = $$2; n++} $$1 == "channel_next_db" {next_db = $$2; n++} \
	  $$1 == "channel_fext_db" {fext = $$2; n++} \
	  END {printf "channel_il_db = %s\nchannel_next_db = %s\nchannel_fext_db = %s\n", il, next_db, fext; \
	       exit !(n == 3 && il >= 9.5 && il <= 10.5 && next_db >= -36 && next_db <= -34 && fext >= -33 && fext <= -31)}' \
	  build/channel/ac.log
	benches/run.sh benches/channel_pulse.sp typical build/channel/pulse > build/channel/pulse.log
	$(BUILD)/pulse_check build/channel/pulse/channel_pulse_tran.txt build/channel/pulse/channel_pulse_ac.txt

# drawn front end: Magic writes the GDS from the kit's generators
.PHONY: layout
layout: build/layout/afe.gds
build/layout/afe.gds: layout/afe.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/afe.tcl \
	  > build/layout/afe.log 2>&1 < /dev/null || { cat build/layout/afe.log; exit 1; }
	@if grep -Eq '^Error|rror while|invalid command' build/layout/afe.log || [ ! -s $@ ]; then \
	  cat build/layout/afe.log; echo "layout: magic did not write $@" >&2; rm -f $@; exit 1; fi

# the CTLE's gain on its schematic and on the drawn afe's extraction, at the four corners
.PHONY: afe-compare
afe-compare: build/layout/afe.gds
	signoff extract signoff/afe.toml afe
	@mkdir -p build/afe_compare
	@for corner in typical slow slow_cold fast; do \
	  benches/run.sh benches/ctle_gain.sp $$corner build/afe_compare/schematic/$$corner | grep '^ctle_gain' | sed "s/^/$$corner schematic /"; \
	  AFE_NETLIST=build/extracted/afe.spice benches/run.sh benches/ctle_gain.sp $$corner build/afe_compare/extracted/$$corner \
	    | grep '^ctle_gain' | sed "s/^/$$corner extracted /"; \
	done | tee build/afe_compare/gains.txt

# logic and model each keep their own rules
-include rtl/rtl.mk model/model.mk logic/logic.mk offset/offset.mk doc/plots/plots.mk ibis/ibis.mk ami/ami.mk

# demultiplexer bench at typical, stimulus generated from stated seeds
.PHONY: demux
demux: $(BUILD)/demuxgen
	@mkdir -p build/demux/typical
	$(BUILD)/demuxgen --dir build/demux/typical
	benches/run.sh benches/demux.sp typical build/demux/typical | tee build/demux/typical/demux.out

# pyibis-ami for the IBIS and AMI tests, in a virtual environment of the build
VENV := build/venv
.PHONY: venv
venv: $(VENV)/installed
$(VENV)/installed:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q pyibis-ami==10.1.0
	touch $@
