#include <cmath>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "pam4.hpp"
#include "prbs.hpp"
#include "pwl.hpp"

using namespace jaspra;

namespace {

struct Element {
    std::string from, to;
    std::vector<double> numbers;
};

// Joins '+' lines and splits every element into nodes and numbers
std::map<std::string, Element> parse_deck(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream input(text);
    for (std::string line; std::getline(input, line);) {
        if (line.empty() || line[0] == '*') continue;
        if (line[0] == '+') {
            CHECK(!lines.empty());
            lines.back() += " " + line.substr(1);
        } else {
            lines.push_back(line);
        }
    }

    std::map<std::string, Element> elements;
    for (auto line : lines) {
        for (char& c : line)
            if (c == '(' || c == ')') c = ' ';
        std::istringstream fields(line);
        std::string name, word;
        Element element;
        fields >> name >> element.from >> element.to;
        while (fields >> word)
            if (word != "PWL") element.numbers.push_back(std::stod(word));
        CHECK(elements.emplace(name, element).second);
    }
    return elements;
}

double pwl_value(const std::vector<double>& numbers, double t) {
    CHECK(numbers.size() >= 4 && numbers.size() % 2 == 0);
    if (t <= numbers[0]) return numbers[1];
    for (std::size_t i = 2; i < numbers.size(); i += 2)
        if (t <= numbers[i]) {
            double t0 = numbers[i - 2], y0 = numbers[i - 1], t1 = numbers[i], y1 = numbers[i + 1];
            return y0 + (t - t0) / (t1 - t0) * (y1 - y0);
        }
    return numbers.back();
}

bool has_time(const std::vector<double>& numbers, double t) {
    for (std::size_t i = 0; i < numbers.size(); i += 2)
        if (std::fabs(numbers[i] - t) < 1e-18) return true;
    return false;
}

std::string write(const Transmitter& tx, const std::vector<int>& levels) {
    std::ostringstream out;
    write_transmitter(out, "tx_t", "outp", "outn", tx, levels);
    return out.str();
}

const std::vector<int> pattern{+3, +3, -1, +1, -3, +1};

}  // namespace

TEST(pwl_sources_and_series_resistors) {
    auto elements = parse_deck(write(Transmitter{}, pattern));
    CHECK(elements.size() == 4);
    CHECK(elements.at("Vtx_t_p").from == "tx_t_src_p" && elements.at("Vtx_t_p").to == "0");
    CHECK(elements.at("Vtx_t_n").from == "tx_t_src_n" && elements.at("Vtx_t_n").to == "0");
    CHECK(elements.at("Rtx_t_p").from == "tx_t_src_p" && elements.at("Rtx_t_p").to == "outp");
    CHECK(elements.at("Rtx_t_n").from == "tx_t_src_n" && elements.at("Rtx_t_n").to == "outn");
    CHECK(elements.at("Rtx_t_p").numbers == std::vector<double>{50});
    CHECK(elements.at("Rtx_t_n").numbers == std::vector<double>{50});
}

TEST(pwl_settled_levels_and_signs) {
    Transmitter tx;
    auto elements = parse_deck(write(tx, pattern));
    const auto& p = elements.at("Vtx_t_p").numbers;
    const auto& n = elements.at("Vtx_t_n").numbers;

    for (std::size_t k = 0; k < pattern.size(); ++k) {
        double open_circuit = pattern[k] * 0.8 / 3;
        for (double into : {41e-12, 250e-12, 499e-12}) {
            double t = 10e-9 + k * 500e-12 + into;
            CHECK_NEAR(pwl_value(p, t) - pwl_value(n, t), open_circuit, 1e-12);
            CHECK_NEAR(pwl_value(p, t) + pwl_value(n, t), 1.8, 1e-12);
        }
    }

    // +3 is 0.8 V open circuit, so 0.4 V across a matched 100 ohm load
    CHECK_NEAR(pwl_value(p, 10.25e-9), 1.3, 1e-12);
    CHECK_NEAR(pwl_value(n, 10.25e-9), 0.5, 1e-12);
    double loaded = (source_p_volts(tx, 3) - source_n_volts(tx, 3)) * 100 / (100 + 2 * transmitter_series_ohm);
    CHECK_NEAR(loaded, 0.4, 1e-12);
    CHECK_NEAR(source_p_volts(tx, -1) - source_n_volts(tx, -1), -0.8 / 3, 1e-12);
}

TEST(pwl_lead_in_holds_common_mode) {
    auto elements = parse_deck(write(Transmitter{}, pattern));
    for (const char* side : {"Vtx_t_p", "Vtx_t_n"}) {
        const auto& numbers = elements.at(side).numbers;
        CHECK(numbers[0] == 0.0 && numbers[1] == 0.9);
        for (std::size_t i = 0; i < numbers.size() && numbers[i] <= 10e-9; i += 2) CHECK(numbers[i + 1] == 0.9);
        CHECK(pwl_value(numbers, 10e-9) == 0.9);
        CHECK(pwl_value(numbers, 5e-9) == 0.9);
    }
}

TEST(pwl_edges_start_at_the_boundary_and_last_one_edge) {
    auto elements = parse_deck(write(Transmitter{}, pattern));
    const auto& p = elements.at("Vtx_t_p").numbers;

    // Symbols 0, 2, 3, 4 and 5 change level, symbol 1 repeats +3
    for (int k : {0, 2, 3, 4, 5}) {
        double start = 10e-9 + k * 500e-12;
        CHECK(has_time(p, start));
        CHECK(has_time(p, start + 40e-12));
        double before = pwl_value(p, start), after = pwl_value(p, start + 40e-12);
        CHECK_NEAR(pwl_value(p, start + 20e-12), (before + after) / 2, 1e-12);
        CHECK(!has_time(p, start + 20e-12));
    }
    CHECK(!has_time(p, 10.5e-9));
    CHECK(!has_time(p, 10.54e-9));
    CHECK(p.size() == 2 * (1 + 2 * 5 + 1));

    // p rises from -1 to +1 at symbol 3 and falls from +1 to -3 at symbol 4
    CHECK(pwl_value(p, 11.54e-9) > pwl_value(p, 11.5e-9));
    CHECK(pwl_value(p, 12.04e-9) < pwl_value(p, 12.0e-9));
    CHECK_NEAR(pwl_value(p, 12.04e-9), 0.9 - 0.4, 1e-12);
}

TEST(pwl_symbol_centre_between_half_crossings) {
    Transmitter tx;
    auto elements = parse_deck(write(tx, pattern));
    const auto& p = elements.at("Vtx_t_p").numbers;

    // Symbol 3 (+1) comes from -1 and goes to -3
    double rise = 11.5e-9 + 20e-12, fall = 12.0e-9 + 20e-12;
    CHECK_NEAR(pwl_value(p, rise), (source_p_volts(tx, -1) + source_p_volts(tx, 1)) / 2, 1e-12);
    CHECK_NEAR(pwl_value(p, fall), (source_p_volts(tx, 1) + source_p_volts(tx, -3)) / 2, 1e-12);
    CHECK_NEAR(symbol_centre_s(tx, 3), 10e-9 + 3.5 * 500e-12 + 20e-12, 1e-18);
    CHECK_NEAR(symbol_centre_s(tx, 3), (rise + fall) / 2, 1e-18);
}

TEST(pwl_custom_transmitter) {
    Transmitter tx;
    tx.swing_vppd = 0.6;
    tx.edge_s = 30e-12;
    tx.ui_s = 400e-12;
    tx.lead_in_s = 2e-9;
    tx.common_mode_v = 0.75;
    auto elements = parse_deck(write(tx, {-3, +1}));
    const auto& p = elements.at("Vtx_t_p").numbers;
    const auto& n = elements.at("Vtx_t_n").numbers;

    CHECK(pwl_value(p, 2e-9) == 0.75);
    CHECK_NEAR(pwl_value(p, 2.2e-9), 0.45, 1e-12);
    CHECK_NEAR(pwl_value(n, 2.2e-9), 1.05, 1e-12);
    CHECK_NEAR(pwl_value(p, 2.6e-9), 0.85, 1e-12);
    CHECK_NEAR(pwl_value(n, 2.6e-9), 0.65, 1e-12);
    CHECK(has_time(p, 2.4e-9) && has_time(p, 2.43e-9));
    CHECK(p.back() == pwl_value(p, 2.8e-9) && has_time(p, 2.8e-9));
}

TEST(pwl_long_pattern_uses_short_continuation_lines) {
    auto levels = gray_pam4(prbs(7, 0x7f, 600));
    std::string text = write(Transmitter{}, levels);
    std::istringstream lines(text);
    int count = 0;
    for (std::string line; std::getline(lines, line); ++count) CHECK(line.size() < 200);
    CHECK(count > 20);

    auto elements = parse_deck(text);
    const auto& p = elements.at("Vtx_t_p").numbers;
    for (std::size_t i = 2; i < p.size(); i += 2) CHECK(p[i] > p[i - 2]);
    for (std::size_t k = 0; k < levels.size(); ++k)
        CHECK_NEAR(pwl_value(p, 10e-9 + k * 500e-12 + 300e-12), 0.9 + levels[k] * 0.8 / 6, 1e-12);
}

TEST(pwl_rejects_garbled_input) {
    Transmitter tx;
    std::ostringstream out;
    CHECK_THROWS(write_transmitter(out, "t", "p", "n", tx, {}));
    CHECK_THROWS(write_transmitter(out, "t", "p", "n", tx, {3, 2}));
    CHECK_THROWS(write_transmitter(out, "t", "p", "n", tx, {0}));
    CHECK_THROWS(write_transmitter(out, "t x", "p", "n", tx, {3}));
    CHECK_THROWS(write_transmitter(out, "t", "p", "p", tx, {3}));
    CHECK_THROWS(write_transmitter(out, "t", "", "n", tx, {3}));

    Transmitter slow = tx;
    slow.edge_s = 500e-12;
    CHECK_THROWS(write_transmitter(out, "t", "p", "n", slow, {3}));
    Transmitter flat = tx;
    flat.swing_vppd = 0;
    CHECK_THROWS(write_transmitter(out, "t", "p", "n", flat, {3}));
    Transmitter abrupt = tx;
    abrupt.edge_s = 0;
    CHECK_THROWS(write_transmitter(out, "t", "p", "n", abrupt, {3}));
    CHECK_THROWS(source_p_volts(tx, 2));
}
