# IBIS receiver file: generated from ngspice runs of the pads, read back and held against bench rl
IBIS_AFE     := build/extracted/afe.spice
IBIS_BUILD   := build/ibis
IBIS_CORNERS := typical slow fast

.PHONY: ibis ibis-write ibis-test ibis-extraction

$(BUILD)/ibisgen: ibis/ibisgen.cpp ibis/pad_model.hpp $(BUILD)/libjaspra.a measure/lib/*.hpp
	$(CXX) $(CXXFLAGS) -Imeasure/lib $< $(BUILD)/libjaspra.a -o $@

$(BUILD)/ibiscompare: ibis/ibiscompare.cpp ibis/pad_model.hpp $(BUILD)/libjaspra.a measure/lib/*.hpp
	$(CXX) $(CXXFLAGS) -Imeasure/lib $< $(BUILD)/libjaspra.a -o $@

# the unit tests include the pad model
$(BUILD)/unit_tests: ibis/pad_model.hpp

# the drawn afe's extraction, made again when it is missing or older than the layout
ibis-extraction: build/layout/afe.gds
	@if [ ! -s $(IBIS_AFE) ] || [ $(IBIS_AFE) -ot build/layout/afe.gds ]; then \
	  signoff extract signoff/afe.toml afe; fi
	@[ -s $(IBIS_AFE) ] || { echo "ibis: no extracted afe at $(IBIS_AFE)" >&2; exit 1; }

# A fresh file goes to build/ibis and must equal the committed one byte for byte.
ibis: $(BUILD)/ibisgen ibis-extraction
	$(BUILD)/ibisgen --afe $(IBIS_AFE) --dir $(IBIS_BUILD)/gen --out $(IBIS_BUILD)/jaspra.ibs
	@cmp -s ibis/jaspra.ibs $(IBIS_BUILD)/jaspra.ibs || { diff ibis/jaspra.ibs $(IBIS_BUILD)/jaspra.ibs | head -40 || true; \
	  echo "ibis: ibis/jaspra.ibs differs from a fresh run (make ibis-write writes it)" >&2; exit 1; }
	@echo "ibis: ibis/jaspra.ibs equals a fresh run"

ibis-write: $(BUILD)/ibisgen ibis-extraction
	$(BUILD)/ibisgen --afe $(IBIS_AFE) --dir $(IBIS_BUILD)/gen --out $(IBIS_BUILD)/jaspra.ibs
	cp $(IBIS_BUILD)/jaspra.ibs ibis/jaspra.ibs

# The committed file through pyibis-ami, and bench rl on the same extraction
ibis-test: venv $(BUILD)/ibiscompare ibis-extraction
	rm -rf $(IBIS_BUILD)/rl $(IBIS_BUILD)/test
	@mkdir -p $(IBIS_BUILD)/rl $(IBIS_BUILD)/test
	$(VENV)/bin/python ibis/read_ibis.py ibis/jaspra.ibs > $(IBIS_BUILD)/test/jaspra.txt
	@for corner in $(IBIS_CORNERS); do \
	  env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST AFE_NETLIST=$(IBIS_AFE) \
	    benches/run.sh benches/rl.sp $$corner $(IBIS_BUILD)/rl/$$corner > $(IBIS_BUILD)/rl/$$corner.out; \
	done
	$(BUILD)/ibiscompare --numbers $(IBIS_BUILD)/test/jaspra.txt --ibs ibis/jaspra.ibs --afe extracted \
	  --typical $(IBIS_BUILD)/rl/typical/rl.log --slow $(IBIS_BUILD)/rl/slow/rl.log --fast $(IBIS_BUILD)/rl/fast/rl.log
