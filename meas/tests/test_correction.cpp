#include "check.hpp"
#include "jcmeas.hpp"

#include <cmath>
#include <limits>
#include <vector>

namespace {

const double f_ref = 150e6;
const double t_ref = 1.0 / f_ref;
const double division = 86.0 / 3.0;
const double f_lock = division * f_ref;
const double delay = 140e-12;
const int pattern[3] = {28, 28, 30};

struct Run {
    std::vector<double> ref;
    std::vector<double> div;
    std::vector<double> vco;
    std::vector<double> vp;
    double source_t0 = 0.0;
    double t_last = 0.0;  // the last divider edge after the first
};

// The oscillator runs at f_lock (1 - ramp (t - t_first)) from the divider's first edge at t_first
// and at f_lock before it, and the divider counts 28, 28, 30 from there. The source's rising edges
// fall at source_t0 + k T, with the first clk_ref edge offset after the divider's first edge, and
// clk_ref follows the source by the buffer's delay plus settle (1 - exp(-k / 3)).
Run synthetic(double ramp, double offset, double settle, double vp_step, int cycles = 11) {
    const double t_first = 5e-9;
    auto time_of = [&](double cycles_after) {
        if (cycles_after <= 0.0 || ramp == 0.0) return t_first + cycles_after / f_lock;
        return t_first + (1.0 - std::sqrt(1.0 - 2.0 * ramp * cycles_after / f_lock)) / ramp;
    };
    Run run;
    for (int n = -20; n < 340; ++n) run.vco.push_back(time_of(n));
    int counted = 0;
    for (int k = 0; k <= cycles; ++k) {
        run.div.push_back(time_of(counted));
        counted += pattern[k % 3];
    }
    run.t_last = run.div[static_cast<std::size_t>(cycles) - 1] - t_first;
    run.source_t0 = t_first + offset - delay;
    for (int k = 0; k < cycles; ++k) {
        run.ref.push_back(run.source_t0 + k * t_ref + delay + settle * (1.0 - std::exp(-k / 3.0)));
        run.vp.push_back(0.6 + vp_step * k);
    }
    return run;
}

jc::Correction measure(const Run& run) {
    return jc::correction(run.ref, run.div, run.vco, run.vp, division, f_ref, run.source_t0);
}

}  // namespace

JC_TEST(correction_quantization_mean) {
    // First edges together and the oscillator on frequency: the divider is early by the mean of the
    // quantization phase, 0, -2/3 and -4/3 periods, over eleven cycles, and nothing moves.
    const jc::Correction c = measure(synthetic(0.0, 0.0, 0.0, 0.0));
    CHECK(c.cycles == 11);
    CHECK_NEAR(c.start_error, -(20.0 / 3.0) / 11.0 / f_lock, 0.05e-12);
    CHECK_NEAR(c.phase_move, 0.0, 0.05e-12);
    CHECK_NEAR(c.freq_move, 0.0, 1e3);
    CHECK_NEAR(c.vp_move, 0.0, 1e-9);
    CHECK(!c.right_sign);
}

JC_TEST(correction_pulled_later) {
    // The loop slows the oscillator by 3.6 MHz over seven periods, which moves the divider about
    // 40 ps later against the source; clk_ref itself drifts 40 ps later as its buffer settles.
    const double ramp = 1.8e4;
    const Run run = synthetic(ramp, 0.0, 40e-12, -2e-3);
    const jc::Correction c = measure(run);
    CHECK_NEAR(c.vp_move, -20e-3, 1e-9);
    CHECK_NEAR(c.phase_move, 0.5 * ramp * run.t_last * run.t_last, 0.3e-12);
    CHECK_NEAR(c.freq_move, -ramp * f_lock * 7.0 * t_ref, 0.03 * ramp * f_lock * 7.0 * t_ref);
    CHECK(c.start_error < -100e-12);
    CHECK(c.right_sign);
}

JC_TEST(correction_pushed_earlier) {
    // The mirror: the reference 400 ps early, so the divider is late on average, and the loop
    // speeds the oscillator up and raises vp.
    const double ramp = -1.8e4;
    const Run run = synthetic(ramp, -400e-12, 0.0, 2e-3);
    const jc::Correction c = measure(run);
    CHECK(c.start_error > 200e-12);
    CHECK_NEAR(c.vp_move, 20e-3, 1e-9);
    CHECK_NEAR(c.phase_move, 0.5 * ramp * run.t_last * run.t_last, 0.3e-12);
    CHECK(c.freq_move > 3e6);
    CHECK(c.right_sign);
}

JC_TEST(correction_wrong_sign) {
    // vp rising while the divider is early
    CHECK(!measure(synthetic(1.8e4, 0.0, 0.0, 2e-3)).right_sign);
    // vp falling while the oscillator speeds up and the divider moves earlier
    CHECK(!measure(synthetic(-1.8e4, 0.0, 0.0, -2e-3)).right_sign);
    // the divider late on average and everything moving as for an early one
    CHECK(!measure(synthetic(1.8e4, -400e-12, 0.0, -2e-3)).right_sign);
}

JC_TEST(correction_needs_an_offset) {
    // The reference on the divider's mean phase leaves too little to correct.
    const jc::Correction c = measure(synthetic(1.8e4, -150e-12, 0.0, -2e-3));
    CHECK(std::abs(c.start_error) < 30e-12);
    CHECK(!c.right_sign);
}

JC_TEST(correction_bad_input) {
    const Run run = synthetic(1.8e4, 0.0, 0.0, -2e-3);
    Run short_vp = run;
    short_vp.vp.pop_back();
    CHECK_THROWS(measure(short_vp), "vp samples");
    Run bad_vp = run;
    bad_vp.vp[4] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(measure(bad_vp), "not finite");
    CHECK_THROWS(measure(synthetic(1.8e4, 0.0, 0.0, -2e-3, 5)), "at least 6");
    Run extra = run;
    extra.ref.push_back(extra.ref.back() + 3.0 * t_ref);
    extra.vp.push_back(0.5);
    CHECK_THROWS(measure(extra), "no divider edge");
    Run garbled = run;
    garbled.div[3] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(measure(garbled), "non-finite");
    CHECK_THROWS(jc::correction(run.ref, run.div, run.vco, run.vp, 0.0, f_ref, run.source_t0), "division");
}
