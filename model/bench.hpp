// Bench model, and the model's part of bench lane
#pragma once
#include <array>
#include <filesystem>
#include <string>
#include <vector>

#include "analog.hpp"
#include "blocks.hpp"
#include "eye.hpp"
#include "measures.hpp"

namespace jaspra::model {

struct BenchSetup {
    std::filesystem::path root;
    std::filesystem::path dir;
    std::string corner;
};

// Block benches at the corner, then every model figure, printed as
// name = number. Returns the exit status of the bench.
int run_model_bench(const BenchSetup& setup);

// The model's figures from parameters already measured
int run_model_figures(const Parameters& parameters);

// Codes that the logic trains on the model at the corner: the code at
// which the tracking loop dwells most, the DAC code and the eight trims
// (signed, slicer order u0 m0 l0 u180 m180 l180 e90 e270), with the falls
// of lock over the dwell run. Throws only when the logic never locks.
struct TrainedCodes {
    int pi_code = 0;
    int dac_code = 0;
    std::array<int, slicer_count> trims{};
    double lock_time = 0;
    int lock_losses = 0;
};
TrainedCodes train(const Parameters& parameters, double aggressor_delay = 0);

// Noise-free vertical eyes (volts) of the model on finite patterns that
// start at time zero, over victim symbols first .. first + count - 1
Eyes model_eyes(const Parameters& parameters, int pi_code, double aggressor_delay, const std::vector<int>& victim,
                const std::vector<int>& far, const std::vector<int>& near, long long first, long long count);

// The same on patterns of any kind, which the samples and the symbols that
// set each eye come with
struct ModelEyes {
    Eyes eyes{};
    EyeSamples samples;
    EyeEdges edges{};
};
ModelEyes model_eyes(const Parameters& parameters, int pi_code, double aggressor_delay, const Pattern& victim,
                     const Pattern& far, const Pattern& near, long long first, long long count);

}  // namespace jaspra::model
