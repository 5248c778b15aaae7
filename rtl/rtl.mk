# Logic: lint, synthesis check, reset test, encoder check and unit tests in Icarus
RTL_BUILD := build/rtl
RTL_SRC   := rtl/rx_logic_pkg.sv $(filter-out rtl/rx_logic_pkg.sv,$(wildcard rtl/*.sv))
RTL_UNITS := offset_cal threshold_search lock_detector power_down

.PHONY: rtl-lint reset-test encoder-check rtl-tests rtl

rtl: rtl-lint reset-test encoder-check rtl-tests

rtl-lint: $(RTL_SRC)
	@mkdir -p $(RTL_BUILD)
	verilator --lint-only -Wall --top-module rx_logic $(RTL_SRC)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/yosys.log -p "read_slang $(RTL_SRC); synth -top rx_logic; tee -o $(RTL_BUILD)/synth_stat.txt stat"
	@grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/synth_stat.txt

# The clean logic must show no unknown output, and the copy with the deliberate bug some
reset-test: $(RTL_SRC) tests/rtl/reset_test.sv tests/rtl/missing_reset.patch
	@rm -rf $(RTL_BUILD)/reset && mkdir -p $(RTL_BUILD)/reset/bug
	iverilog -g2012 -o $(RTL_BUILD)/reset/clean.vvp $(RTL_SRC) tests/rtl/reset_test.sv
	vvp -n $(RTL_BUILD)/reset/clean.vvp | tee $(RTL_BUILD)/reset/clean.log
	cp -r rtl $(RTL_BUILD)/reset/bug/
	patch -s -d $(RTL_BUILD)/reset/bug -p1 < tests/rtl/missing_reset.patch
	iverilog -g2012 -o $(RTL_BUILD)/reset/bug.vvp \
	  $(addprefix $(RTL_BUILD)/reset/bug/,$(RTL_SRC)) tests/rtl/reset_test.sv
	vvp -n $(RTL_BUILD)/reset/bug.vvp | tee $(RTL_BUILD)/reset/bug.log
	@awk -F' *= *' '$$1 == "reset_unknown_outputs" {n++; v = $$2} \
	  END {if (n != 1 || v != 0) {print "reset-test: clean logic gives " (n ? v : "no figure"); exit 1}}' \
	  $(RTL_BUILD)/reset/clean.log
	@awk -F' *= *' '$$1 == "reset_unknown_outputs" {n++; v = $$2} \
	  END {if (n != 1 || v + 0 < 1) {print "reset-test: the missing reset was not caught"; exit 1}}' \
	  $(RTL_BUILD)/reset/bug.log
	@echo "reset-test: clean logic 0 unknown outputs, missing-reset copy caught"

# Icarus prints the 72 controls of every code, the library's map is compared with them
encoder-check: $(RTL_SRC) tests/rtl/encoder_dump.sv $(BUILD)/encoder_check
	@mkdir -p $(RTL_BUILD)/encoder
	iverilog -g2012 -o $(RTL_BUILD)/encoder/dump.vvp $(RTL_SRC) tests/rtl/encoder_dump.sv
	vvp -n $(RTL_BUILD)/encoder/dump.vvp > $(RTL_BUILD)/encoder/controls.txt
	$(BUILD)/encoder_check $(RTL_BUILD)/encoder/controls.txt

$(BUILD)/encoder_check: tests/rtl/encoder_check.cpp $(BUILD)/libjaspra.a measure/lib/*.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeasure/lib $< $(BUILD)/libjaspra.a -o $@

# Unit tests; each prints "N passed, M failed"
rtl-tests: $(RTL_SRC) $(addprefix tests/rtl/tb_,$(addsuffix .sv,$(RTL_UNITS)))
	@mkdir -p $(RTL_BUILD)/units
	@status=0; for unit in $(RTL_UNITS); do \
	  iverilog -g2012 -o $(RTL_BUILD)/units/$$unit.vvp $(RTL_SRC) tests/rtl/tb_$$unit.sv || exit 1; \
	  vvp -n $(RTL_BUILD)/units/$$unit.vvp > $(RTL_BUILD)/units/$$unit.log || status=1; \
	  result=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' $(RTL_BUILD)/units/$$unit.log || true); \
	  echo "$$unit: $${result:-no result line}"; \
	  case "$$result" in *" 0 failed") ;; *) status=1; grep -E '^FAIL' $(RTL_BUILD)/units/$$unit.log || true ;; esac; \
	done; exit $$status
