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
#include "clean_lane.hpp"
#include "corner_data.hpp"
#include "decks.hpp"

namespace fs = std::filesystem;
using namespace jaspra;
using namespace jaspra::model;
using namespace jaspra::ami_tests;

namespace {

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
