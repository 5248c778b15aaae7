// Decoding the logic's outputs into the controls of the analog lane
#pragma once
#include <cstdint>

#include "analog.hpp"

namespace jaspra::model {

// Interpolator code of slice s from its select bits and unit weights. The
// weights must be a thermometer (units 0 .. n-1 on input B). A slice that
// puts all sixteen units on B in quadrant 0, or none in quadrant 1, sits at
// the next quadrant's boundary and decodes to that code.
int slice_code(uint8_t pi_sel, uint64_t pi_wt, int slice);

// Signed trim code of slicer n: sign bit set is +magnitude
int signed_trim(uint64_t trim, int n);

Controls decode_controls(uint8_t pi_sel, uint64_t pi_wt, int dac_code, uint64_t trim, bool cal_en);

// Shortest move from one code to another, -32 .. 31
int code_step(int from, int to);

}  // namespace jaspra::model
