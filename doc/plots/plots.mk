# Model plots: modelplots links the model, so it takes the generic tools rule's place
PLOTS_RUN := build/plots/typical

$(BUILD)/modelplots: tools/modelplots.cpp $(MODEL_LIB) $(VERILATED_LIB) $(BUILD)/libjaspra.a measure/lib/*.hpp \
                     model/*.hpp
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDE) $< $(MODEL_LIB) $(VERILATED_LIB) $(BUILD)/libjaspra.a -pthread -o $@

.PHONY: plots-check model-plots
plots-check: $(BUILD)/modelplots
	$(BUILD)/modelplots check

# The block benches run only when no saved parameters are found, so delete
# $(PLOTS_RUN)/parameters.txt after a circuit change
model-plots: $(BUILD)/modelplots
	@mkdir -p $(PLOTS_RUN)
	$(BUILD)/modelplots --corner typical --dir $(PLOTS_RUN) \
	  $(if $(wildcard $(PLOTS_RUN)/parameters.txt),--parameters $(PLOTS_RUN)/parameters.txt) \
	  | tee $(PLOTS_RUN)/modelplots.out
	doc/plots/training_trace.sh $(PLOTS_RUN)
	doc/plots/margin_scan.sh $(PLOTS_RUN)
test: plots-check

# Layout picture
PYTHON_EXE ?= python3

.PHONY: afe-plot
afe-plot: build/layout/afe.gds
	$(PYTHON_EXE) doc/plots/afe_layout.py $< doc/plots/afe_layout.png
