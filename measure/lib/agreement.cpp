#include "agreement.hpp"

#include <cmath>
#include <stdexcept>

namespace jaspra {

double pulse_peak_time(const std::vector<double>& volts, double start, double step) {
    if (volts.empty()) throw std::runtime_error("pulse peak: empty pulse");
    if (!(step > 0) || !std::isfinite(start)) throw std::runtime_error("pulse peak: bad time grid");
    std::size_t peak = 0;
    for (std::size_t i = 0; i < volts.size(); ++i) {
        if (!std::isfinite(volts[i])) throw std::runtime_error("pulse peak: point " + std::to_string(i) + " is not finite");
        if (volts[i] > volts[peak]) peak = i;
    }
    if (!(volts[peak] > 0)) throw std::runtime_error("pulse peak: the pulse never rises above zero");
    return start + peak * step;
}

double eye_model_error_pct(double model_eye, double transistor_eye) {
    if (!std::isfinite(model_eye) || !std::isfinite(transistor_eye))
        throw std::runtime_error("model agreement: an eye is not finite");
    if (!(transistor_eye > 0))
        throw std::runtime_error("model agreement: the transistor eye is closed, so no percentage is given");
    return std::fabs(model_eye - transistor_eye) / transistor_eye * 100;
}

double edge_offset(const std::vector<double>& edges, double expected, double period) {
    if (edges.empty()) throw std::runtime_error("edge offset: no edges");
    if (!(period > 0) || !std::isfinite(expected)) throw std::runtime_error("edge offset: bad period or instant");
    // Each edge is taken against the first one's offset, so that a clock
    // near half a period off does not average edges wrapped either way.
    double first = std::remainder(edges.front() - expected, period);
    double sum = 0;
    for (double edge : edges) {
        if (!std::isfinite(edge)) throw std::runtime_error("edge offset: an edge is not finite");
        sum += std::remainder(edge - expected - first, period);
    }
    return first + sum / edges.size();
}

}  // namespace jaspra
