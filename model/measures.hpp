// Measurements the model makes on its own runs
#pragma once
#include <cstdint>
#include <vector>

#include "analog.hpp"

namespace jaspra::model {

// The sixteen symbols of one word, oldest first: s0 of the older cycle sits
// in bits 31:30, msb first, Gray coded
std::vector<int> word_levels(uint32_t word);

// Compares received symbols with a periodic sent pattern. The first
// align_count symbols choose the pattern offset with the fewest errors; the
// choice must be unique and hold fewer than align_count / 8 errors, or
// aligned() stays false and errors() throws. Every symbol after that counts.
class SymbolChecker {
public:
    SymbolChecker(std::vector<int> pattern, int align_count = 254);
    void add(int level);
    bool aligned() const { return aligned_; }
    long long errors() const;
    long long compared() const { return compared_; }
    long long received() const { return received_; }
    long long searches() const { return searches_; }
    int offset() const { return offset_; }
    void restart();

private:
    std::vector<int> pattern_;
    int align_count_;
    std::vector<int> first_;
    bool aligned_ = false;
    int offset_ = 0;
    long long position_ = 0;
    long long errors_ = 0;
    long long compared_ = 0;
    long long received_ = 0;
    long long searches_ = 0;
};

// Lock losses: falling edges of lock once it has been high
class LockWatch {
public:
    void add(bool lock);
    int losses() const { return losses_; }
    bool ever_locked() const { return ever_; }

private:
    bool ever_ = false;
    bool last_ = false;
    int losses_ = 0;
};

// Code visited most often; a tie goes to the code met first
int dwell_code(const std::vector<int>& codes);

// Half the peak-to-peak excursion of a code sequence, unwrapped over the
// 64-code circle by shortest steps
double code_half_range(const std::vector<int>& codes);

// Same on a phase sequence in seconds, given in interpolator steps
double phase_half_range_steps(const std::vector<double>& phases);

// Cursors h(-1) .. h(2) of a pulse at a sampling phase
struct Cursors {
    double pre, main, post1, post2;
};
Cursors cursors_at(const Pulse& pulse, double phase);

// Noise-free data samples of a lane at a fixed code, each with its instant,
// the victim symbol it belongs to and that symbol's level, over symbols
// first .. first + count - 1
struct EyeSamples {
    std::vector<double> times;
    std::vector<double> values;
    std::vector<int> levels;
    std::vector<long long> symbols;
};
EyeSamples data_samples(Lane& lane, int code, long long first, long long count);

}  // namespace jaspra::model
