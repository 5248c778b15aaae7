# Offset bench: the calibration harness around the Verilated logic
OFFSET_OBJ := build/offset/harness_obj

$(BUILD)/offset_harness: offset/harness.cpp offset/offset_measure.hpp $(wildcard rtl/*.sv)
	@mkdir -p $(dir $@) $(OFFSET_OBJ)
	verilator --cc --exe --build -j 1 -Wno-fatal --top-module rx_logic -Mdir $(OFFSET_OBJ) \
	  -CFLAGS "-std=c++17 -O2 -I$(CURDIR)/offset" -o offset_harness \
	  rtl/rx_logic_pkg.sv $(filter-out rtl/rx_logic_pkg.sv,$(wildcard rtl/*.sv)) offset/harness.cpp
	cp $(OFFSET_OBJ)/offset_harness $@

.PHONY: offset-harness
offset-harness: $(BUILD)/offset_harness $(BUILD)/offsetbench

$(BUILD)/offsetbench: offset/offset_measure.hpp
$(BUILD)/unit_tests: offset/offset_measure.hpp
