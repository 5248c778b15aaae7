#include "controls.hpp"

#include <stdexcept>
#include <string>

namespace jaspra::model {

int slice_code(uint8_t pi_sel, uint64_t pi_wt, int slice) {
    if (slice < 0 || slice > 3) throw std::runtime_error("model: no interpolator slice " + std::to_string(slice));
    bool a = (pi_sel >> (2 * slice)) & 1;
    bool b = (pi_sel >> (2 * slice + 1)) & 1;
    uint32_t weights = static_cast<uint32_t>((pi_wt >> (16 * slice)) & 0xffff);

    int units = 0;
    while (units < 16 && ((weights >> units) & 1)) ++units;
    if ((weights >> units) != 0)
        throw std::runtime_error("model: slice " + std::to_string(slice) + " weights are not a thermometer");

    // quadrants: A ph180 in 1 and 2, B ph270 in 2 and 3
    int quadrant = a ? (b ? 2 : 1) : (b ? 3 : 0);
    int fine = quadrant % 2 == 0 ? units : 16 - units;
    return (16 * quadrant + fine) % pi_codes;
}

int signed_trim(uint64_t trim, int n) {
    if (n < 0 || n >= slicer_count) throw std::runtime_error("model: no slicer " + std::to_string(n));
    int field = static_cast<int>((trim >> (6 * n)) & 0x3f);
    int magnitude = field & 0x1f;
    return (field & 0x20) ? magnitude : -magnitude;
}

Controls decode_controls(uint8_t pi_sel, uint64_t pi_wt, int dac_code, uint64_t trim, bool cal_en) {
    if (dac_code < 0 || dac_code >= dac_codes) throw std::runtime_error("model: DAC code out of range");
    Controls controls;
    for (int s = 0; s < 4; ++s) controls.slice_code[s] = slice_code(pi_sel, pi_wt, s);
    for (int n = 0; n < slicer_count; ++n) controls.trim[n] = signed_trim(trim, n);
    controls.dac_code = dac_code;
    controls.cal_en = cal_en;
    return controls;
}

int code_step(int from, int to) {
    int step = ((to - from) % pi_codes + pi_codes) % pi_codes;
    return step >= pi_codes / 2 ? step - pi_codes : step;
}

}  // namespace jaspra::model
