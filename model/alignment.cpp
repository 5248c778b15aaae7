#include "alignment.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "decks.hpp"
#include "measures.hpp"

namespace jaspra::model {

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();

// Samples in level order -3, -1, +1, +3; group g is order[bounds[g]] ..
// order[bounds[g + 1] - 1]
struct Groups {
    std::vector<std::size_t> order;
    std::array<std::size_t, 5> bounds{};
};

Groups group_by_level(const std::vector<int>& levels) {
    Groups groups;
    for (int g = 0; g < 4; ++g) {
        groups.bounds[g] = groups.order.size();
        for (std::size_t i = 0; i < levels.size(); ++i)
            if (levels[i] == 2 * g - 3) groups.order.push_back(i);
        if (groups.order.size() == groups.bounds[g])
            throw std::runtime_error("alignment: no sample of level " + std::to_string(2 * g - 3));
    }
    groups.bounds[4] = groups.order.size();
    if (groups.order.size() != levels.size()) throw std::runtime_error("alignment: a sample is not a PAM4 level");
    return groups;
}

// Crosstalk of one aggressor at every sample (rows, in level order) for
// every offset of its pattern (columns)
struct Table {
    std::size_t width = 0;
    std::vector<double> values;
    const double* row(std::size_t sample) const { return &values[sample * width]; }
};

Table crosstalk_table(const Pulse& pulse, const std::vector<double>& times, const Groups& groups, double delay,
                      const std::vector<int>& period, long long run_in, long long symbols) {
    long long length = static_cast<long long>(period.size());
    Table table;
    table.width = period.size();
    table.values.assign(times.size() * table.width, 0.0);
    for (std::size_t sample = 0; sample < times.size(); ++sample) {
        double tau = times[groups.order[sample]] - delay;
        long long first = std::max(-run_in, static_cast<long long>(std::floor((tau - pulse.end()) / ui)) - 1);
        long long last = std::min(symbols - 1, static_cast<long long>(std::ceil((tau - pulse.start) / ui)) + 1);
        double* row = &table.values[sample * table.width];
        for (long long j = first; j <= last; ++j) {
            double weight = pulse.at(tau - j * ui) / 3.0;
            if (weight == 0) continue;
            long long shift = (j % length + length) % length;
            for (long long offset = 0; offset < length; ++offset)
                row[offset] += weight * period[(shift + offset) % length];
        }
    }
    return table;
}

}  // namespace

RunIn lane_run_in(const Parameters& parameters) {
    for (const Pulse* pulse : {&parameters.far, &parameters.near})
        if (pulse->end() > (aggressor_run_in + 1) * ui)
            throw std::runtime_error("alignment: an aggressor pulse outlasts the run-in");
    if (parameters.victim.end() > (victim_run_in + 1) * ui)
        throw std::runtime_error("alignment: the victim pulse outlasts the run-in");
    LaneSymbols sent = lane_symbols(1, 0, 0);
    return {{sent.victim.begin(), sent.victim.begin() + victim_run_in}, static_cast<int>(aggressor_run_in)};
}

AlignmentSearch search_alignment(const Parameters& parameters, int pi_code, const std::vector<int>& victim,
                                 const std::vector<int>& far_period, const std::vector<int>& near_period,
                                 int delay_steps, const RunIn& run_in) {
    if (victim.empty() || far_period.empty() || near_period.empty())
        throw std::runtime_error("alignment: a pattern is empty");
    if (delay_steps < 1) throw std::runtime_error("alignment: no delay to search");
    if (run_in.aggressor < 0) throw std::runtime_error("alignment: the aggressor run-in is negative");
    for (const auto* pattern : {&far_period, &near_period, &run_in.victim})
        for (int level : *pattern)
            if (level != -3 && level != -1 && level != 1 && level != 3)
                throw std::runtime_error("alignment: a symbol of an aggressor or of the run-in is not a PAM4 level");

    Conditions quiet;
    quiet.noise = false;
    quiet.aggressors_on = false;
    Pattern sent{run_in.victim, false, -static_cast<long long>(run_in.victim.size())};
    sent.levels.insert(sent.levels.end(), victim.begin(), victim.end());
    Lane lane(parameters, quiet, sent, {}, {});
    long long symbols = static_cast<long long>(victim.size());
    EyeSamples samples = data_samples(lane, pi_code, 0, symbols);
    Groups groups = group_by_level(samples.levels);
    std::vector<double> victim_part;
    for (std::size_t index : groups.order) victim_part.push_back(samples.values[index]);

    AlignmentSearch search;
    search.worst_eye = infinity;
    std::size_t far_count = far_period.size(), near_count = near_period.size();
    for (int step = 0; step < delay_steps; ++step) {
        double delay = step * ui / delay_steps;
        Table far = crosstalk_table(parameters.far, samples.times, groups, delay, far_period, run_in.aggressor, symbols);
        Table near =
            crosstalk_table(parameters.near, samples.times, groups, delay, near_period, run_in.aggressor, symbols);

        // Range of each sample's near-end crosstalk over the offsets. A sample
        // whose lowest value stays above another sample's highest can never be
        // the lowest of its level, and the other way round, so it is skipped.
        std::vector<double> near_low(samples.times.size()), near_high(samples.times.size());
        for (std::size_t sample = 0; sample < near_low.size(); ++sample) {
            const double* row = near.row(sample);
            near_low[sample] = *std::min_element(row, row + near_count);
            near_high[sample] = *std::max_element(row, row + near_count);
        }

        std::vector<double> low(4 * near_count), high(4 * near_count), eye(near_count), base(samples.times.size());
        for (std::size_t far_offset = 0; far_offset < far_count; ++far_offset) {
            for (std::size_t sample = 0; sample < base.size(); ++sample)
                base[sample] = victim_part[sample] + far.row(sample)[far_offset];
            for (int g = 0; g < 4; ++g) {
                double low_bound = infinity, high_bound = -infinity;
                for (std::size_t sample = groups.bounds[g]; sample < groups.bounds[g + 1]; ++sample) {
                    low_bound = std::min(low_bound, base[sample] + near_high[sample]);
                    high_bound = std::max(high_bound, base[sample] + near_low[sample]);
                }
                double* lo = &low[g * near_count];
                double* hi = &high[g * near_count];
                std::fill(lo, lo + near_count, infinity);
                std::fill(hi, hi + near_count, -infinity);
                for (std::size_t sample = groups.bounds[g]; sample < groups.bounds[g + 1]; ++sample) {
                    double value_low = base[sample] + near_low[sample];
                    double value_high = base[sample] + near_high[sample];
                    const double* extra = near.row(sample);
                    if (g > 0 && value_low <= low_bound)
                        for (std::size_t k = 0; k < near_count; ++k) {
                            double value = base[sample] + extra[k];
                            lo[k] = value < lo[k] ? value : lo[k];
                        }
                    if (g < 3 && value_high >= high_bound)
                        for (std::size_t k = 0; k < near_count; ++k) {
                            double value = base[sample] + extra[k];
                            hi[k] = value > hi[k] ? value : hi[k];
                        }
                }
            }
            for (std::size_t k = 0; k < near_count; ++k) {
                double upper = low[3 * near_count + k] - high[2 * near_count + k];
                double middle = low[2 * near_count + k] - high[near_count + k];
                double lower = low[near_count + k] - high[k];
                double worst = upper < middle ? upper : middle;
                eye[k] = lower < worst ? lower : worst;
            }
            for (std::size_t near_offset = 0; near_offset < near_count; ++near_offset) {
                ++search.windows;
                if (eye[near_offset] < search.worst_eye) {
                    search.worst_eye = eye[near_offset];
                    search.delay = delay;
                    search.far_offset = static_cast<int>(far_offset);
                    search.near_offset = static_cast<int>(near_offset);
                }
            }
        }
    }
    return search;
}

}  // namespace jaspra::model
