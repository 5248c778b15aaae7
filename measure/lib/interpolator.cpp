// Interpolator control map
#include "interpolator.hpp"

#include <stdexcept>

namespace jaspra {

std::vector<int> interpolator_controls(int code) {
    if (code < 0 || code > 63) throw std::runtime_error("interpolator_controls: code out of range");
    std::vector<int> select, weight;
    for (int slice = 0; slice < 4; ++slice) {
        int slice_code = (code + 16 * slice) % 64;
        int quadrant = slice_code / 16, fine = slice_code % 16;
        select.push_back(quadrant == 1 || quadrant == 2);
        select.push_back(quadrant == 2 || quadrant == 3);
        int on_b = quadrant % 2 == 0 ? fine : 16 - fine;
        for (int unit = 0; unit < 16; ++unit) weight.push_back(unit < on_b);
    }
    select.insert(select.end(), weight.begin(), weight.end());
    return select;
}

}  // namespace jaspra
