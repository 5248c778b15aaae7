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

}  // namespace jaspra
