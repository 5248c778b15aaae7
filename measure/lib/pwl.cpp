#include "pwl.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <utility>

namespace jaspra {

namespace {

struct Point {
    double time;
    double volts;
};

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.15g", value);
    return text;
}

void check_level(int level) {
    if (level != 3 && level != 1 && level != -1 && level != -3)
        throw std::runtime_error("pwl: " + std::to_string(level) + " is not a PAM4 level");
}

void check_identifier(const std::string& text, const char* what) {
    if (text.empty() || text.find_first_of(" \t\r\n()=,") != std::string::npos)
        throw std::runtime_error(std::string("pwl: bad ") + what + " '" + text + "'");
}

void write_source(std::ostream& out, const std::string& element, const std::string& source_node,
                  const std::string& output_node, const std::vector<Point>& points) {
    const std::size_t points_per_line = 4;

    out << "V" << element << " " << source_node << " 0 PWL(\n";
    for (std::size_t i = 0; i < points.size(); i += points_per_line) {
        out << "+";
        for (std::size_t j = i; j < points.size() && j < i + points_per_line; ++j)
            out << " " << number(points[j].time) << " " << number(points[j].volts);
        out << "\n";
    }
    out << "+ )\n";
    out << "R" << element << " " << source_node << " " << output_node << " " << number(transmitter_series_ohm)
        << "\n";
}

}  // namespace

double source_p_volts(const Transmitter& tx, int level) {
    check_level(level);
    return tx.common_mode_v + level * tx.swing_vppd / 6.0;
}

double source_n_volts(const Transmitter& tx, int level) {
    check_level(level);
    return tx.common_mode_v - level * tx.swing_vppd / 6.0;
}

double symbol_centre_s(const Transmitter& tx, std::size_t k) {
    return tx.lead_in_s + (k + 0.5) * tx.ui_s + tx.edge_s / 2;
}

void write_transmitter(std::ostream& out, const std::string& name, const std::string& node_p,
                       const std::string& node_n, const Transmitter& tx, const std::vector<int>& levels) {
    check_identifier(name, "transmitter name");
    check_identifier(node_p, "p node");
    check_identifier(node_n, "n node");
    if (node_p == node_n) throw std::runtime_error("pwl: p and n nodes are both '" + node_p + "'");
    if (!(tx.swing_vppd > 0) || !(tx.ui_s > 0) || !(tx.lead_in_s > 0) || !std::isfinite(tx.common_mode_v))
        throw std::runtime_error("pwl: swing, UI and lead-in must be positive");
    if (!(tx.edge_s > 0) || !(tx.edge_s < tx.ui_s))
        throw std::runtime_error("pwl: edge must be positive and shorter than the UI");
    if (levels.empty()) throw std::runtime_error("pwl: no symbols for " + name);
    for (int level : levels) check_level(level);

    // Lead-in at common mode
    std::vector<Point> p_points{{0.0, tx.common_mode_v}};
    std::vector<Point> n_points{{0.0, tx.common_mode_v}};
    double p_now = tx.common_mode_v;
    double n_now = tx.common_mode_v;

    // One ramp at the start of every symbol that changes level
    for (std::size_t k = 0; k < levels.size(); ++k) {
        double p_next = source_p_volts(tx, levels[k]);
        double n_next = source_n_volts(tx, levels[k]);
        if (p_next == p_now) continue;

        double start = tx.lead_in_s + k * tx.ui_s;
        p_points.push_back({start, p_now});
        n_points.push_back({start, n_now});
        p_points.push_back({start + tx.edge_s, p_next});
        n_points.push_back({start + tx.edge_s, n_next});
        p_now = p_next;
        n_now = n_next;
    }

    double end = tx.lead_in_s + levels.size() * tx.ui_s;
    p_points.push_back({end, p_now});
    n_points.push_back({end, n_now});

    write_source(out, name + "_p", name + "_src_p", node_p, p_points);
    write_source(out, name + "_n", name + "_src_n", node_n, n_points);
    if (!out) throw std::runtime_error("pwl: write failed for " + name);
}

void write_logic_source(std::ostream& out, const std::string& element, const std::string& node,
                        const std::vector<int>& bits, double start_s, double period_s, double edge_s,
                        const std::string& high, const std::string& delay) {
    check_identifier(element, "source name");
    check_identifier(node, "node");
    if (high.empty() || delay.empty()) throw std::runtime_error("pwl: high level and delay must be given");
    if (bits.empty()) throw std::runtime_error("pwl: no bits for " + element);
    if (!(start_s >= 0) || !(period_s > 0) || !(edge_s > 0) || !(edge_s < period_s))
        throw std::runtime_error("pwl: start, period and edge must be positive and the edge shorter than a bit");
    for (int bit : bits)
        if (bit != 0 && bit != 1) throw std::runtime_error("pwl: " + std::to_string(bit) + " is not a bit");

    auto level = [&](int bit) { return bit ? high : std::string("0"); };
    std::vector<std::string> points{"0 " + level(bits[0])};
    for (std::size_t k = 1; k < bits.size(); ++k) {
        if (bits[k] == bits[k - 1]) continue;
        double edge_start = start_s + k * period_s;
        points.push_back(number(edge_start) + " " + level(bits[k - 1]));
        points.push_back(number(edge_start + edge_s) + " " + level(bits[k]));
    }
    points.push_back(number(start_s + bits.size() * period_s) + " " + level(bits.back()));

    out << "V" << element << " " << node << " 0 PWL(\n";
    for (std::size_t i = 0; i < points.size(); i += 4) {
        out << "+";
        for (std::size_t j = i; j < points.size() && j < i + 4; ++j) out << " " << points[j];
        out << "\n";
    }
    out << "+ ) td=" << delay << "\n";
    if (!out) throw std::runtime_error("pwl: write failed for " + element);
}

}  // namespace jaspra
