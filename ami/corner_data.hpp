// What the AMI library takes from one corner's block benches
#pragma once
#include <iosfwd>
#include <string>

#include "analog.hpp"

namespace jaspra::ami {

// The model's parameters of one corner as text: everything the receiver
// needs behind the pads (slicers, DAC, interpolator, clocks, stated noise)
// and the CTLE pulse, but not the eye-node pulses, which the host's channel
// and the CTLE replace. Bench lane writes one per corner.
void write_corner_data(std::ostream& out, const model::Parameters& parameters);

// Throws on a missing or garbled line, a count that is off, a value that is
// not finite, or an empty CTLE pulse
model::Parameters read_corner_data(std::istream& in);
model::Parameters read_corner_data_file(const std::string& path);

}  // namespace jaspra::ami
