// Writes the AMI library's test inputs: corner files, impulse matrices and the model's own code
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "ami_run.hpp"
#include "bench.hpp"
#include "corner_data.hpp"
#include "decks.hpp"

namespace fs = std::filesystem;
using namespace jaspra;
using namespace jaspra::model;

namespace {

constexpr int per_ui = 64;

// The model test's clean lane: slicer offsets of a 12 mV draw, 2.35 mV trim
// steps, 14 mV DAC steps and an interpolator of exactly one step a code
Parameters clean_corner(const std::string& corner) {
    Parameters p;
    p.corner = corner;
    for (int c = 0; c < pi_codes; ++c) p.pi_delay[c] = 200e-12 + c * pi_step;
    for (int c = 0; c < dac_codes; ++c) p.dac_volts[c] = c * 0.014;
    p.trim_up = p.trim_down = 2.35e-3;
    p.offset = {9.4e-3, -13.1e-3, 4.2e-3, -6.7e-3, 16.8e-3, -2.5e-3, 11.3e-3, -19.2e-3};
    p.ctle_noise_rms = 0.5e-3;
    p.slicer_noise_rms = 0.5e-3;
    return p;
}

// CTLE pulses of one UI: flat at gain, or through one pole of tau
Pulse rect_ctle(double gain, int uis) {
    Pulse pulse;
    pulse.step = ui / per_ui;
    for (int i = 0; i <= uis * per_ui; ++i) pulse.volts.push_back(i < per_ui ? gain : 0.0);
    return pulse;
}

Pulse pole_ctle(double gain, double tau, int uis) {
    Pulse pulse;
    pulse.step = ui / per_ui;
    for (int i = 0; i <= uis * per_ui; ++i) {
        double t = i * pulse.step;
        double rise = 1 - std::exp(-t / tau);
        double fall = t > ui ? 1 - std::exp(-(t - ui) / tau) : 0.0;
        pulse.volts.push_back(gain * (rise - fall));
    }
    return pulse;
}

std::vector<double> triangle(double peak, int delay_samples, int uis) {
    std::vector<double> volts(uis * per_ui + 1, 0.0);
    for (int i = 0; i <= 2 * per_ui; ++i)
        if (delay_samples + i < static_cast<int>(volts.size()))
            volts[delay_samples + i] = peak * (per_ui - std::abs(i - per_ui)) / per_ui;
    return volts;
}

void write_corner(const fs::path& path, const Parameters& p) {
    std::ofstream out(path);
    ami::write_corner_data(out, p);
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

void write_impulse(const fs::path& path, const std::vector<std::vector<double>>& pulses) {
    std::size_t rows = 0;
    for (const auto& pulse : pulses) rows = std::max(rows, pulse.size());
    rows += per_ui;
    auto columns = impulse_columns(pulses, per_ui, rows);
    std::ofstream out(path);
    out.precision(12);
    out << "interval " << ui / per_ui << "\n";
    for (std::size_t n = 0; n < rows; ++n) {
        for (std::size_t c = 0; c < columns.size(); ++c) out << (c ? " " : "") << columns[c][n];
        out << "\n";
    }
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc != 2) throw std::runtime_error("usage: ami_cases FOLDER");
        fs::path folder = argv[1];
        fs::create_directories(folder);

        Parameters typical = clean_corner("typical");
        typical.ctle = rect_ctle(1.0, 4);
        write_corner(folder / "identity.corner", typical);
        typical.ctle = rect_ctle(2.0, 4);
        write_corner(folder / "double.corner", typical);
        typical.ctle = pole_ctle(1.2, 60e-12, 8);
        write_corner(folder / "pole.corner", typical);

        // a file that stops before its end line
        std::ofstream garbled(folder / "garbled.corner");
        std::ifstream whole(folder / "identity.corner");
        std::string line;
        while (std::getline(whole, line) && line != "end") garbled << line << "\n";

        // channels at the pads: a flat pulse of one UI, and triangles two UI
        // wide for the victim and both aggressors
        write_impulse(folder / "flat.impulse", {std::vector<double>(per_ui, 0.3)});
        write_impulse(folder / "triangle.impulse",
                      {triangle(0.3, 0, 12), triangle(0.05, 10, 12), triangle(-0.04, 20, 12)});

        // PRBS7 for a training run of 48 us
        std::ofstream prbs(folder / "prbs7.symbols");
        for (int level : victim_levels(96000)) prbs << level << "\n";

        // the model's own code on the triangle through the identity CTLE
        Parameters model = clean_corner("typical");
        model.victim.volts = triangle(0.3, 0, 12);
        model.victim.step = ui / per_ui;
        TrainedCodes trained = train(model);
        std::ofstream expected(folder / "model.txt");
        expected << "model_pi_code " << trained.pi_code << "\nmodel_dac_code " << trained.dac_code << "\n";
        return expected ? 0 : 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "ami_cases: %s\n", error.what());
        return 1;
    }
}
