#include "check.hpp"
#include "jcmeas.hpp"

#include <algorithm>
#include <cmath>
#include <vector>

namespace {

const double f_ref = 150e6;
const double t_ref = 1.0 / f_ref;
const double division = 86.0 / 3.0;
const double t_vco = 1.0 / (division * f_ref);

std::vector<double> reference(int cycles, double start, double skew = 0.0) {
    std::vector<double> edges;
    for (int k = 0; k < cycles; ++k) edges.push_back(start + k * t_ref + skew);
    return edges;
}

// An oscillator whose period is off by the share slow (positive is slower), and a divider
// that counts 28 or 29 of its periods after a first-order accumulator and adds a fixed delay.
struct Loop {
    std::vector<double> vco;
    std::vector<double> div;
    std::vector<double> ref;
    std::vector<int> counts;
};

Loop fractional_loop(int cycles, double slow, double delay) {
    Loop loop;
    double period = t_vco * (1.0 + slow);
    int accumulator = 0;
    long vco_index = 0;
    std::vector<long> div_index{0};
    for (int k = 1; k < cycles + 2; ++k) {
        accumulator += 2;
        int n = 28 + (accumulator >= 3 ? 1 : 0);
        if (accumulator >= 3) accumulator -= 3;
        vco_index += n;
        loop.counts.push_back(n);
        div_index.push_back(vco_index);
    }
    for (long m = 0; m <= vco_index + 2; ++m) loop.vco.push_back(0.2e-9 + m * period);
    for (long index : div_index) loop.div.push_back(0.2e-9 + index * period + delay);
    loop.ref = reference(cycles, loop.div.front() - 20e-12);
    return loop;
}

double spread(const std::vector<double>& values) {
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

}  // namespace

JC_TEST(phase_error_sign) {
    std::vector<double> ref = reference(20, 1e-9);
    jc::PhaseErrors late = jc::phase_errors(ref, reference(20, 1e-9, 30e-12));
    jc::PhaseErrors early = jc::phase_errors(ref, reference(20, 1e-9, -20e-12));
    CHECK(late.pairs.size() == 20 && early.pairs.size() == 20);
    CHECK_NEAR(late.ref_period, t_ref, 1e-18);
    for (const jc::PhasePair& pair : late.pairs) CHECK_NEAR(pair.error, 30e-12, 1e-18);
    for (const jc::PhasePair& pair : early.pairs) CHECK_NEAR(pair.error, -20e-12, 1e-18);
}

JC_TEST(phase_error_nearest_edge) {
    std::vector<double> ref = reference(20, 10e-9);
    jc::PhaseErrors late = jc::phase_errors(ref, reference(22, 10e-9, 0.45 * t_ref));
    jc::PhaseErrors early = jc::phase_errors(ref, reference(22, 10e-9, -0.45 * t_ref));
    CHECK(late.unpaired == 0 && early.unpaired == 0);
    CHECK_NEAR(late.pairs.at(5).error, 0.45 * t_ref, 1e-18);
    CHECK(late.pairs.at(5).div_index == 5);
    CHECK_NEAR(early.pairs.at(5).error, -0.45 * t_ref, 1e-18);
}

JC_TEST(phase_error_pairing_failure) {
    std::vector<double> ref = reference(40, 1e-9);
    std::vector<double> div;
    for (int k = 0; k < 40; ++k)
        if (k % 10 != 3) div.push_back(ref[k] + 10e-12);  // 4 of 40 cycles lack an edge
    CHECK_THROWS(jc::phase_errors(ref, div), "4 of 40 reference edges");
    jc::PhaseErrors loose = jc::phase_errors(ref, div, 0.2);
    CHECK(loose.unpaired == 4);
    CHECK(loose.pairs.size() == 36);
}

JC_TEST(phase_error_bad_input_fails) {
    std::vector<double> ref = reference(10, 1e-9);
    std::vector<double> shuffled = ref;
    std::swap(shuffled[2], shuffled[5]);
    CHECK_THROWS(jc::phase_errors(ref, shuffled), "divider edges are not increasing");
    CHECK_THROWS(jc::phase_errors(shuffled, ref), "reference edges are not increasing");
    CHECK_THROWS(jc::phase_errors({1e-9}, ref), "fewer than 2 reference edges");
    CHECK_THROWS(jc::phase_errors(ref, {}), "no divider edges");
}

JC_TEST(periods_per_division_counts) {
    Loop loop = fractional_loop(30, 0.0, 0.4e-9);
    std::vector<int> counts = jc::periods_per_division(loop.vco, loop.div);
    CHECK(counts.size() == loop.div.size() - 1);
    for (std::size_t j = 0; j < counts.size(); ++j) CHECK(counts[j] == loop.counts[j]);
    CHECK(counts.at(0) == 28 && counts.at(1) == 29 && counts.at(2) == 29);
}

JC_TEST(periods_per_division_misaligned_fails) {
    Loop loop = fractional_loop(10, 0.0, 0.1e-9);
    std::vector<double> div = loop.div;
    div[4] += 0.5 * t_vco;
    CHECK_THROWS(jc::periods_per_division(loop.vco, div), "not near a whole number");
    CHECK_THROWS(jc::periods_per_division({1e-9}, loop.div), "fewer than 2 oscillator edges");
}

JC_TEST(settled_phase_removes_quantization) {
    Loop loop = fractional_loop(300, 0.0, 0.15e-9);
    jc::SettledPhase phase = jc::settled_phase(loop.ref, loop.div, loop.vco, division, f_ref);
    CHECK(phase.raw.pairs.size() == 300);
    CHECK(phase.window_means.size() == 4);
    // the raw error carries the accumulator's sawtooth, 2/3 of an oscillator period
    std::vector<double> errors;
    for (const jc::PhasePair& pair : phase.raw.pairs) errors.push_back(pair.error);
    CHECK_NEAR(spread(errors), 2.0 / 3.0 * t_vco, 1e-15);
    CHECK_NEAR(spread(phase.corrected), 0.0, 1e-15);
    CHECK_NEAR(phase.quantization.at(1) - phase.quantization.at(0), (28 - division) * t_vco, 1e-18);
    CHECK_NEAR(phase.quantization.at(2) - phase.quantization.at(1), (29 - division) * t_vco, 1e-18);
    CHECK_NEAR(phase.corrected.at(0), 20e-12, 1e-15);
    CHECK_NEAR(phase.drift, 0.0, 1e-15);
}

JC_TEST(settled_phase_drift_sign) {
    const double slow = 1e-5;
    const double expected = 64 * t_ref * slow;
    Loop slow_loop = fractional_loop(300, slow, 0.15e-9);
    Loop fast_loop = fractional_loop(300, -slow, 0.15e-9);
    jc::SettledPhase late = jc::settled_phase(slow_loop.ref, slow_loop.div, slow_loop.vco, division, f_ref);
    jc::SettledPhase early = jc::settled_phase(fast_loop.ref, fast_loop.div, fast_loop.vco, division, f_ref);
    CHECK_NEAR(late.drift, expected, 0.01e-12);
    CHECK_NEAR(early.drift, -expected, 0.01e-12);
    CHECK_NEAR(late.window_means.at(3) - late.window_means.at(1), 2 * expected, 0.02e-12);
}

JC_TEST(settled_phase_needs_right_division) {
    Loop loop = fractional_loop(300, 0.0, 0.15e-9);
    jc::SettledPhase wrong = jc::settled_phase(loop.ref, loop.div, loop.vco, 28.5, f_ref);
    // q grows by (28.667 - 28.5) periods of the assumed oscillator each cycle
    CHECK_NEAR(wrong.drift, -64 * (division - 28.5) / (28.5 * f_ref), 1e-12);
}

JC_TEST(settled_phase_short_run_fails) {
    Loop loop = fractional_loop(100, 0.0, 0.15e-9);
    CHECK_THROWS(jc::settled_phase(loop.ref, loop.div, loop.vco, division, f_ref),
                 "at least 2 windows of 64");
    CHECK_THROWS(jc::settled_phase(loop.ref, loop.div, loop.vco, 0.0, f_ref), "positive");
}

JC_TEST(settled_phase_counts_matches_edges) {
    Loop loop = fractional_loop(300, 1e-5, 0.15e-9);
    std::vector<int> counts(loop.counts.begin(), loop.counts.begin() + (loop.div.size() - 1));
    jc::SettledPhase from_edges = jc::settled_phase(loop.ref, loop.div, loop.vco, division, f_ref);
    jc::SettledPhase from_counts = jc::settled_phase_counts(loop.ref, loop.div, counts, division, f_ref);
    CHECK(from_counts.corrected.size() == from_edges.corrected.size());
    for (std::size_t i = 0; i < from_edges.corrected.size(); ++i)
        CHECK_NEAR(from_counts.corrected[i], from_edges.corrected[i], 1e-18);
    CHECK_NEAR(from_counts.drift, 64 * t_ref * 1e-5, 0.01e-12);
}

JC_TEST(settled_phase_counts_shifted_by_one_shows) {
    Loop loop = fractional_loop(300, 0.0, 0.15e-9);
    std::vector<int> counts(loop.counts.begin(), loop.counts.begin() + (loop.div.size() - 1));
    std::rotate(counts.begin(), counts.begin() + 1, counts.end());
    jc::SettledPhase shifted = jc::settled_phase_counts(loop.ref, loop.div, counts, division, f_ref);
    CHECK(spread(shifted.corrected) > 0.5 * t_vco);
}

JC_TEST(settled_phase_counts_bad_input_fails) {
    Loop loop = fractional_loop(300, 0.0, 0.15e-9);
    std::vector<int> counts(loop.counts.begin(), loop.counts.begin() + (loop.div.size() - 1));
    std::vector<int> short_counts(counts.begin(), counts.end() - 1);
    CHECK_THROWS(jc::settled_phase_counts(loop.ref, loop.div, short_counts, division, f_ref), "one fewer");
    counts[5] = 40;
    CHECK_THROWS(jc::settled_phase_counts(loop.ref, loop.div, counts, division, f_ref), "outside the chain");
}

// An ideal loop whose word steps from 28.5 to 28.75 after 150 periods: the oscillator follows at
// once, so the phase error with the right divisions is constant.
JC_TEST(settled_phase_counts_word_step) {
    const double n0 = 28.5;
    const double n1 = 28.75;
    std::vector<double> div{1e-9};
    std::vector<int> counts;
    std::vector<double> divisions;
    int accumulator = 0;
    for (int k = 0; k < 301; ++k) {
        const bool after = k >= 150;
        const double n = after ? n1 : n0;
        accumulator += after ? 3 : 2;
        int count = 28;
        if (accumulator >= 4) {
            count = 29;
            accumulator -= 4;
        }
        counts.push_back(count);
        divisions.push_back(n);
        div.push_back(div.back() + count / (n * f_ref));
    }
    std::vector<double> ref = reference(300, div.front() + 10e-12);
    jc::SettledPhase right = jc::settled_phase_counts(ref, div, counts, divisions, f_ref);
    CHECK(spread(right.corrected) < 1e-15);
    CHECK_NEAR(right.drift, 0.0, 0.5e-12);
    jc::SettledPhase constant = jc::settled_phase_counts(ref, div, counts, n1, f_ref);
    CHECK(spread(constant.corrected) > 150 * (n1 - n0) / (n1 * f_ref) * 0.9);
    divisions.pop_back();
    CHECK_THROWS(jc::settled_phase_counts(ref, div, counts, divisions, f_ref), "divisions for");
}
