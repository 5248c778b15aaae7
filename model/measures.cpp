#include "measures.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>

#include "controls.hpp"
#include "pam4.hpp"

namespace jaspra::model {

std::vector<int> word_levels(uint32_t word) {
    std::vector<int> levels;
    for (int i = 0; i < 16; ++i) {
        int shift = 30 - 2 * i;
        levels.push_back(level_from_bits((word >> (shift + 1)) & 1, (word >> shift) & 1));
    }
    return levels;
}

SymbolChecker::SymbolChecker(std::vector<int> pattern, int align_count)
    : pattern_(std::move(pattern)), align_count_(align_count) {
    if (pattern_.empty() || align_count_ < 16) throw std::runtime_error("checker: no pattern to compare");
}

void SymbolChecker::restart() {
    first_.clear();
    aligned_ = false;
    position_ = errors_ = compared_ = received_ = searches_ = 0;
}

void SymbolChecker::add(int level) {
    if (level != 3 && level != 1 && level != -1 && level != -3)
        throw std::runtime_error("checker: " + std::to_string(level) + " is not a PAM4 level");
    long long n = static_cast<long long>(pattern_.size());
    ++received_;

    if (!aligned_) {
        first_.push_back(level);
        if (static_cast<int>(first_.size()) < align_count_) return;
        ++searches_;
        int best = -1, best_errors = align_count_ + 1, runner_up = align_count_ + 1;
        for (long long shift = 0; shift < n; ++shift) {
            int errors = 0;
            for (int i = 0; i < align_count_; ++i) errors += first_[i] != pattern_[(shift + i) % n];
            if (errors < best_errors) {
                runner_up = best_errors;
                best_errors = errors;
                best = static_cast<int>(shift);
            } else if (errors < runner_up) {
                runner_up = errors;
            }
        }
        if (best_errors * 8 >= align_count_ || runner_up == best_errors) {
            // No clear alignment yet: start a fresh window. Sliding by one
            // symbol searched the whole pattern again for every symbol, which
            // on a link with a closed eye took many CPU-minutes.
            first_.clear();
            return;
        }
        aligned_ = true;
        offset_ = best;
        position_ = (best + align_count_) % n;
        return;
    }

    ++compared_;
    if (level != pattern_[position_]) ++errors_;
    position_ = (position_ + 1) % n;
}

long long SymbolChecker::errors() const {
    if (!aligned_) throw std::runtime_error("checker: the received symbols never aligned with the pattern");
    return errors_;
}

void LockWatch::add(bool lock) {
    if (ever_ && last_ && !lock) ++losses_;
    if (lock) ever_ = true;
    last_ = lock;
}

int dwell_code(const std::vector<int>& codes) {
    if (codes.empty()) throw std::runtime_error("dwell: no codes");
    std::map<int, int> count;
    for (int code : codes) {
        if (code < 0 || code >= pi_codes) throw std::runtime_error("dwell: code out of range");
        ++count[code];
    }
    int best = codes.front();
    for (int code : codes)
        if (count[code] > count[best]) best = code;
    return best;
}

double code_half_range(const std::vector<int>& codes) {
    if (codes.empty()) throw std::runtime_error("limit cycle: no codes");
    long long position = 0, low = 0, high = 0;
    for (std::size_t i = 1; i < codes.size(); ++i) {
        position += code_step(codes[i - 1], codes[i]);
        low = std::min(low, position);
        high = std::max(high, position);
    }
    return (high - low) / 2.0;
}

double phase_half_range_steps(const std::vector<double>& phases) {
    if (phases.empty()) throw std::runtime_error("limit cycle: no phases");
    auto range = std::minmax_element(phases.begin(), phases.end());
    return (*range.second - *range.first) / 2 / pi_step;
}

Cursors cursors_at(const Pulse& pulse, double phase) {
    if (pulse.volts.empty()) throw std::runtime_error("cursors: empty pulse");
    return {cursor(pulse, phase, -1), cursor(pulse, phase, 0), cursor(pulse, phase, 1), cursor(pulse, phase, 2)};
}

EyeSamples data_samples(Lane& lane, int code, long long first, long long count) {
    if (count < 1) throw std::runtime_error("eye: no symbols");
    lane.set_codes({code, (code + 16) % 64, (code + 32) % 64, (code + 48) % 64});
    EyeSamples result;
    long long period = static_cast<long long>(std::floor(first * ui / clock_period)) - 8;
    long long stop = static_cast<long long>(std::ceil((first + count) * ui / clock_period)) + 8;
    for (; period <= stop; ++period) {
        for (int slice : {0, 2}) {
            double t = lane.sample_time(period, slice);
            long long symbol = lane.symbol_at(t);
            if (symbol < first || symbol >= first + count) continue;
            result.times.push_back(t);
            result.values.push_back(lane.eye(t));
            result.levels.push_back(lane.level_at(t));
            result.symbols.push_back(symbol);
        }
    }
    return result;
}

}  // namespace jaspra::model
