// The AMI parameters that the library takes in AMI_Init
#pragma once
#include <array>
#include <cstdint>
#include <optional>
#include <string>

namespace jaspra::ami {

// The trained codes: with none the library trains itself
struct Codes {
    int pi = 0;
    int dac = 0;
    std::array<int, 8> trims{};  // signed, slicer order u0 m0 l0 u180 m180 l180 e90 e270
};

// Where the aggressors stand against the victim's waveform. The host's
// waveform starts with the launch of the victim's first run-in symbol, so
// victim symbol 0 is launched victim_run_in UI in. Aggressor symbol j
// (from -aggressor_run_in on) is launched delay after victim symbol j and
// carries symbol far_offset + j of PRBS9 or near_offset + j of PRBS11.
struct Alignment {
    double delay = 0;
    int far_offset = 0;
    int near_offset = 0;
    int victim_run_in = 0;
    int aggressor_run_in = 0;
};

struct Settings {
    std::string corner;
    std::string corner_data;
    std::optional<Codes> codes;
    std::optional<Alignment> alignment;
    bool noise = false;
    uint64_t seed = 1;
    bool report_samples = true;
};

// Reads AMI_parameters_in, such as
// (jaspra (Corner "typical") (Corner_Data "typical.corner") (PI_Code 49)
//         (DAC_Code 13) (Trim_u0 0) (Trim_m0 -2) ...)
// PI_Code and DAC_Code of -1 leave the codes to the logic. Throws on a
// syntax error, an unknown or repeated name, a value of the wrong kind or
// range, codes given in part, or an alignment given in part.
Settings parse_settings(const std::string& text);

}  // namespace jaspra::ami
