#include "check.hpp"
#include "jcmeas.hpp"

#include <cmath>
#include <functional>
#include <string>
#include <vector>

namespace {

const double f_ref = 150e6;

// Divider periods of a first-order accumulator with the fraction in 60ths, as the modulator
// would give for N = 28 + sixtieths / 60.
struct Divider {
    std::vector<double> edges;
    std::vector<int> counts;
    std::vector<double> divisions;
};

// frequency(t) is the oscillator's frequency and phase(t) its integral in cycles; each divider
// edge is where the phase reaches the counted periods.
Divider divider(double t_stop, const std::function<int(int)>& sixtieths,
                const std::function<double(double)>& phase, const std::function<double(double)>& frequency) {
    Divider result;
    int accumulator = 0;
    double cycles = 0.0;
    double t = 0.0;
    result.edges.push_back(0.0);
    for (int j = 0; t < t_stop; ++j) {
        const int fraction = sixtieths(j);
        accumulator += fraction;
        const int count = 28 + (accumulator >= 60 ? 1 : 0);
        if (accumulator >= 60) accumulator -= 60;
        cycles += count;
        for (int step = 0; step < 30; ++step) t -= (phase(t) - cycles) / frequency(t);
        result.counts.push_back(count);
        result.divisions.push_back(28.0 + fraction / 60.0);
        result.edges.push_back(t);
    }
    return result;
}

// 28.5 with the oscillator's frequency off by amplitude cos(2 pi rate t)
Divider sinusoid(double amplitude, double rate) {
    const double f0 = 28.5 * f_ref;
    auto frequency = [=](double t) { return f0 + amplitude * std::cos(2.0 * M_PI * rate * t); };
    auto phase = [=](double t) { return f0 * t + amplitude / (2.0 * M_PI * rate) * std::sin(2.0 * M_PI * rate * t); };
    return divider(3e-6, [](int) { return 30; }, phase, frequency);
}

double sinc(double x) { return std::sin(M_PI * x) / (M_PI * x); }

}  // namespace

JC_TEST(wander_sinusoid) {
    // The window ends span 0.9 us, one whole period at 1.111 MHz, so the rms is the peak over sqrt 2.
    const double rate = 1e6 / 0.9;
    const Divider run = sinusoid(200e3, rate);
    const jc::Wander wander = jc::frequency_wander(run.edges, run.counts, run.divisions, f_ref, 1e-6, 2e-6);
    const double peak = 200e3 * sinc(rate * 100e-9);
    CHECK_NEAR(wander.peak_hz, peak, 0.01 * peak);
    CHECK_NEAR(wander.rms_hz, peak / std::sqrt(2.0), 0.02 * peak);
}

JC_TEST(wander_window_length) {
    // At 5 MHz the 100 ns mean keeps 2/pi of the swing; a 50 ns window would keep 0.9 of it.
    const Divider run = sinusoid(300e3, 5e6);
    const jc::Wander wander = jc::frequency_wander(run.edges, run.counts, run.divisions, f_ref, 1e-6, 2e-6);
    CHECK_NEAR(wander.peak_hz, 300e3 * 2.0 / M_PI, 5e3);
    const jc::Wander half = jc::frequency_wander(run.edges, run.counts, run.divisions, f_ref, 1e-6, 2e-6, 50e-9);
    CHECK_NEAR(half.peak_hz, 300e3 * sinc(0.25), 5e3);
}

JC_TEST(wander_frequency_step) {
    // 400 kHz high from 1.4 us on: every window after it is off by exactly that.
    const double f0 = 28.5 * f_ref;
    const double t_step = 1.4e-6;
    auto frequency = [=](double t) { return f0 + (t > t_step ? 400e3 : 0.0); };
    auto phase = [=](double t) { return f0 * t + (t > t_step ? 400e3 * (t - t_step) : 0.0); };
    const Divider run = divider(3e-6, [](int) { return 30; }, phase, frequency);
    const jc::Wander wander = jc::frequency_wander(run.edges, run.counts, run.divisions, f_ref, 1e-6, 2e-6);
    CHECK_NEAR(wander.peak_hz, 400e3, 1e3);
    // 0.5 of the 0.9 us of window ends lie wholly after the step, 0.1 us on the ramp
    CHECK(wander.rms_hz > 400e3 * std::sqrt(0.5 / 0.9) && wander.rms_hz < 400e3 * std::sqrt(0.6 / 0.9));
    const jc::Wander before = jc::frequency_wander(run.edges, run.counts, run.divisions, f_ref, 0.2e-6, 1.3e-6);
    CHECK_NEAR(before.peak_hz, 0.0, 1.0);
}

JC_TEST(wander_division_step) {
    // The word moves from 28.5 to 28.5333 at divider period 200 and the oscillator follows at once:
    // windows on either side hold no error, and those across the step only the count's weighting.
    const int moved = 200;
    std::vector<double> period_frequency;
    auto sixtieths = [&](int j) { return j < moved ? 30 : 32; };
    Divider run;
    run.edges.push_back(0.0);
    int accumulator = 0;
    for (int j = 0; run.edges.back() < 3e-6; ++j) {
        accumulator += sixtieths(j);
        const int count = 28 + (accumulator >= 60 ? 1 : 0);
        if (accumulator >= 60) accumulator -= 60;
        const double division = 28.0 + sixtieths(j) / 60.0;
        run.counts.push_back(count);
        run.divisions.push_back(division);
        run.edges.push_back(run.edges.back() + count / (division * f_ref));
    }
    const double t_moved = run.edges[moved];
    const jc::Wander wander = jc::frequency_wander(run.edges, run.counts, run.divisions, f_ref, t_moved - 0.5e-6,
                                                   t_moved + 0.5e-6);
    CHECK(wander.peak_hz < 20e3);
    const jc::Wander after = jc::frequency_wander(run.edges, run.counts, run.divisions, f_ref, t_moved + 0.2e-6,
                                                  t_moved + 1.2e-6);
    CHECK_NEAR(after.peak_hz, 0.0, 1.0);
    // the old division throughout reads as the whole 5 MHz step
    const std::vector<double> stale(run.divisions.size(), 28.5);
    const jc::Wander wrong = jc::frequency_wander(run.edges, run.counts, stale, f_ref, t_moved + 0.2e-6,
                                                  t_moved + 1.2e-6);
    CHECK_NEAR(wrong.peak_hz, 5e6, 1e3);
}

JC_TEST(wander_bad_input) {
    const Divider run = sinusoid(100e3, 1e6);
    const std::vector<double> none;
    CHECK_THROWS(jc::frequency_wander(none, {}, {}, f_ref, 1e-6, 2e-6), "fewer than 2");
    CHECK_THROWS(jc::frequency_wander(run.edges, run.counts, run.divisions, f_ref, 1e-6, 1.05e-6), "shorter");
    CHECK_THROWS(jc::frequency_wander(run.edges, run.counts, run.divisions, f_ref, 2.5e-6, 3.5e-6), "cover");
    std::vector<int> short_counts(run.counts.begin(), run.counts.end() - 1);
    CHECK_THROWS(jc::frequency_wander(run.edges, short_counts, run.divisions, f_ref, 1e-6, 2e-6), "one fewer");
    std::vector<double> swapped = run.edges;
    std::swap(swapped[170], swapped[171]);
    CHECK_THROWS(jc::frequency_wander(swapped, run.counts, run.divisions, f_ref, 1e-6, 2e-6), "not increasing");
    std::vector<double> garbled = run.edges;
    garbled[170] = std::nan("");
    CHECK_THROWS(jc::frequency_wander(garbled, run.counts, run.divisions, f_ref, 1e-6, 2e-6), "non-finite");
    CHECK_THROWS(jc::frequency_wander(run.edges, run.counts, run.divisions, 0.0, 1e-6, 2e-6), "reference");
}

JC_TEST(divider_periods_read) {
    const jc::DividerPeriods periods = jc::read_divider_periods(std::string(JC_CASES_DIR) + "/periods_good.txt");
    CHECK(periods.counts.size() == 3 && periods.edges.size() == 4);
    CHECK(periods.counts[1] == 28);
    CHECK_NEAR(periods.edges.back(), 1.02e-6, 1e-15);
    CHECK_NEAR(periods.divisions[0], 28.666672, 1e-9);
}

JC_TEST(divider_periods_bad_input) {
    const std::string cases = JC_CASES_DIR;
    CHECK_THROWS(jc::read_divider_periods(cases + "/no_such_periods.txt"), "cannot open");
    CHECK_THROWS(jc::read_divider_periods(cases + "/periods_gap.txt"), "does not start where");
    CHECK_THROWS(jc::read_divider_periods(cases + "/periods_garbled.txt"), "expected 't_start");
    CHECK_THROWS(jc::read_divider_periods(cases + "/raw_ascii.txt"), "expected 't_start");
}

// 25 % of the run's wander above 80 kHz, 20 kHz below; the same distance either way
JC_TEST(wander_agreement_allowance) {
    CHECK_NEAR(jc::wander_agreement_pct(125e3, 100e3), 100.0, 1e-9);
    CHECK_NEAR(jc::wander_agreement_pct(100e3, 125e3), 80.0, 1e-9);
    CHECK_NEAR(jc::wander_agreement_pct(50e3, 40e3), 50.0, 1e-9);
    CHECK_NEAR(jc::wander_agreement_pct(40e3, 50e3), 50.0, 1e-9);
    CHECK_NEAR(jc::wander_agreement_pct(270e3, 270e3), 0.0, 1e-9);
    CHECK_THROWS(jc::wander_agreement_pct(-1.0, 50e3), "not negative");
    CHECK_THROWS(jc::wander_agreement_pct(50e3, std::nan("")), "finite");
}
