#include "jitter.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <stdexcept>
#include <string>

#include "loop.hpp"

namespace jaspra {

namespace {

void require(bool condition, const std::string& what) {
    if (!condition) throw std::runtime_error("jitter: " + what);
}

// Solves a x = b in place by elimination with partial pivoting
template <std::size_t N>
std::array<double, N> solve(std::array<std::array<double, N>, N> a, std::array<double, N> b) {
    for (std::size_t col = 0; col < N; ++col) {
        std::size_t pivot = col;
        for (std::size_t row = col + 1; row < N; ++row)
            if (std::fabs(a[row][col]) > std::fabs(a[pivot][col])) pivot = row;
        require(std::fabs(a[pivot][col]) > 1e-12, "fit is singular");
        std::swap(a[col], a[pivot]);
        std::swap(b[col], b[pivot]);

        for (std::size_t row = col + 1; row < N; ++row) {
            double factor = a[row][col] / a[col][col];
            for (std::size_t k = col; k < N; ++k) a[row][k] -= factor * a[col][k];
            b[row] -= factor * b[col];
        }
    }

    std::array<double, N> x{};
    for (std::size_t col = N; col-- > 0;) {
        double sum = b[col];
        for (std::size_t k = col + 1; k < N; ++k) sum -= a[col][k] * x[k];
        x[col] = sum / a[col][col];
    }
    return x;
}

}  // namespace

std::complex<double> jitter_transfer(const JitterRun& run) {
    require(std::isfinite(run.frequency_hz) && run.frequency_hz > 0, "frequency must be positive");
    require(std::isfinite(run.amplitude_steps) && run.amplitude_steps > 0, "input amplitude must be positive");
    require(std::isfinite(run.interval_ui) && run.interval_ui > 0, "sample interval must be positive");
    require(std::isfinite(run.start_ui), "start time is not finite");
    require(!run.phase.empty(), "empty phase trace");

    double period_ui = 1.0 / (run.frequency_hz * ui_seconds);
    double samples_per_period = period_ui / run.interval_ui;
    require(samples_per_period >= 4, "fewer than four samples a period");

    double span_ui = run.phase.size() * run.interval_ui;
    long periods = long(std::floor(span_ui / period_ui + 1e-9));
    require(periods >= 1, "trace of " + std::to_string(run.phase.size()) + " samples is shorter than one period");
    std::size_t count = std::min(run.phase.size(), std::size_t(std::lround(periods * samples_per_period)));

    // Least squares on sin, cos, 1 and a centred slope
    double omega = 2 * M_PI * run.frequency_hz * ui_seconds;
    double middle = 0.5 * (count - 1);
    std::array<std::array<double, 4>, 4> normal{};
    std::array<double, 4> right{};
    for (std::size_t i = 0; i < count; ++i) {
        double y = run.phase[i];
        require(std::isfinite(y), "sample " + std::to_string(i) + " is not finite");

        double t = run.start_ui + i * run.interval_ui;
        std::array<double, 4> basis = {std::sin(omega * t), std::cos(omega * t), 1.0, (i - middle) / count};
        for (int r = 0; r < 4; ++r) {
            for (int c = 0; c < 4; ++c) normal[r][c] += basis[r] * basis[c];
            right[r] += basis[r] * y;
        }
    }
    for (std::size_t i = count; i < run.phase.size(); ++i)
        require(std::isfinite(run.phase[i]), "sample " + std::to_string(i) + " is not finite");

    auto fit = solve(normal, right);
    return std::complex<double>(fit[0], fit[1]) / run.amplitude_steps;
}

double jitter_peaking_db(const std::vector<JitterPoint>& sweep) {
    require(!sweep.empty(), "empty sweep");

    std::vector<double> seen;
    const JitterPoint* lowest = nullptr;
    double largest_db = -INFINITY;
    for (const auto& point : sweep) {
        require(std::isfinite(point.frequency_hz) && point.frequency_hz > 0, "sweep frequency must be positive");
        require(std::isfinite(point.magnitude) && point.magnitude > 0, "magnitude must be positive and finite");
        require(std::find(seen.begin(), seen.end(), point.frequency_hz) == seen.end(), "repeated sweep frequency");
        seen.push_back(point.frequency_hz);

        if (!lowest || point.frequency_hz < lowest->frequency_hz) lowest = &point;
        largest_db = std::max(largest_db, 20 * std::log10(point.magnitude));
    }

    double lowest_db = 20 * std::log10(lowest->magnitude);
    require(lowest_db >= -1.0, "lowest frequency is at " + std::to_string(lowest_db) + " dB, below the tracked band");
    return std::max(0.0, largest_db);
}

double jtf_peaking_db(const std::vector<JitterRun>& runs) {
    std::vector<JitterPoint> sweep;
    for (const auto& run : runs) sweep.push_back({run.frequency_hz, std::abs(jitter_transfer(run))});
    return jitter_peaking_db(sweep);
}

}  // namespace jaspra
