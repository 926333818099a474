#include <algorithm>
#include <atomic>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.hpp"
#include "fitmath.hpp"
#include "jobs.hpp"

using namespace jc;

namespace {

std::string case_path(const std::string& name) { return std::string(JC_CASES_DIR) + "/" + name; }

}  // namespace

JC_TEST(step_two_poles) {
    const Waveform trace = read_waveform(case_path("fit_step_two_pole.txt"));
    const TwoPoles poles = two_poles_from_step(trace.time, trace.value, 5e-9);
    CHECK_NEAR(poles.f_low, 5.8e6, 0.01 * 5.8e6);
    CHECK_NEAR(poles.f_high, 25e6, 0.02 * 25e6);
    CHECK_NEAR(poles.start, 0.25, 1e-6);
    CHECK_NEAR(poles.end, 0.75, 1e-4);
}

JC_TEST(step_falling) {
    // the same poles from a falling step
    Waveform trace = read_waveform(case_path("fit_step_two_pole.txt"));
    for (double& v : trace.value) v = 1.0 - v;
    const TwoPoles poles = two_poles_from_step(trace.time, trace.value, 5e-9);
    CHECK_NEAR(poles.f_low, 5.8e6, 0.01 * 5.8e6);
    CHECK_NEAR(poles.f_high, 25e6, 0.02 * 25e6);
    CHECK(poles.end < poles.start);
}

JC_TEST(step_one_pole) {
    // one pole at 10 MHz and a second far above it
    std::vector<double> time, value;
    const double tau = 1.0 / (2.0 * M_PI * 10e6);
    for (int i = 0; i <= 4000; ++i) {
        const double t = i * 0.1e-9;
        time.push_back(t);
        value.push_back(t <= 10e-9 ? 0.0 : 1.0 - std::exp(-(t - 10e-9) / tau));
    }
    const TwoPoles poles = two_poles_from_step(time, value, 10e-9);
    CHECK_NEAR(poles.f_low, 10e6, 0.2e6);
    CHECK(poles.f_high > 100e6);
}

JC_TEST(step_garbled) {
    CHECK_THROWS(read_waveform(case_path("fit_step_garbled.txt")), "not a number");
}

JC_TEST(step_unsettled) {
    const Waveform trace = read_waveform(case_path("fit_step_short.txt"));
    CHECK_THROWS(two_poles_from_step(trace.time, trace.value, 5e-9), "not settled");
}

JC_TEST(step_missing_file) {
    CHECK_THROWS(read_waveform(case_path("fit_no_such_trace.txt")), "cannot read");
}

JC_TEST(step_ringing) {
    // a second-order step with Q = 2 rings, so no two real poles fit it
    std::vector<double> time, value;
    const double w = 2.0 * M_PI * 10e6, zeta = 0.25, wd = w * std::sqrt(1.0 - zeta * zeta);
    for (int i = 0; i <= 20000; ++i) {
        const double t = i * 0.1e-9;
        time.push_back(t);
        const double u = t - 10e-9;
        value.push_back(u <= 0.0 ? 0.0
                                 : 1.0 - std::exp(-zeta * w * u) * (std::cos(wd * u) + zeta * w / wd * std::sin(wd * u)));
    }
    CHECK_THROWS(two_poles_from_step(time, value, 10e-9), "complex");
}

JC_TEST(settle_exponential) {
    const Waveform trace = read_waveform(case_path("fit_start_exp.txt"));
    // 1 % of a 0.3 us exponential is 0.3 ln(100) us, within one 5 ns sample
    CHECK_NEAR(settle_time(trace.time, trace.value, 1e-7, 0.01), 0.3e-6 * std::log(100.0), 5e-9);
    CHECK_NEAR(settle_time(trace.time, trace.value, 1e-7, 0.05), 0.3e-6 * std::log(20.0), 5e-9);
}

JC_TEST(settle_still_moving) {
    Waveform trace = read_waveform(case_path("fit_start_exp.txt"));
    trace.time.resize(200);
    trace.value.resize(200);
    CHECK_THROWS(settle_time(trace.time, trace.value, 1e-7, 0.01), "still moves");
}

JC_TEST(pump_currents_from_charge) {
    const Waveform table = read_waveform(case_path("fit_pump_charge.txt"));
    std::vector<std::pair<double, double>> points;
    for (std::size_t i = 0; i < table.time.size(); ++i) points.emplace_back(table.time[i], table.value[i]);
    const PumpCurrents currents = currents_from_charge(points);
    CHECK_NEAR(currents.up, 520e-6, 1e-9);
    CHECK_NEAR(currents.dn, 480e-6, 1e-9);

    // the same points in the other order
    std::vector<std::pair<double, double>> reversed(points.rbegin(), points.rend());
    const PumpCurrents again = currents_from_charge(reversed);
    CHECK_NEAR(again.up, 520e-6, 1e-9);
    CHECK_NEAR(again.dn, 480e-6, 1e-9);
}

JC_TEST(pump_currents_need_zero) {
    const std::vector<std::pair<double, double>> points{{-2e-10, -9e-14}, {2e-10, 1.1e-13}, {4e-10, 2.14e-13}};
    CHECK_THROWS(currents_from_charge(points), "zero offset");
    const std::vector<std::pair<double, double>> one_side{{0.0, 6e-15}, {2e-10, 1.1e-13}};
    CHECK_THROWS(currents_from_charge(one_side), "early side");
}

JC_TEST(charge_of_pulses) {
    // two current pulses of 0.5 mA for 200 ps and -0.3 mA for 100 ps, 10 ps samples
    std::vector<double> time, current;
    for (int i = 0; i <= 1000; ++i) {
        const double t = i * 10e-12;
        time.push_back(t);
        current.push_back(t >= 1e-9 && t < 1.2e-9 ? 0.5e-3 : t >= 5e-9 && t < 5.1e-9 ? -0.3e-3 : 0.0);
    }
    CHECK_NEAR(integral(time, current, 0.5e-9, 4e-9), 100e-15, 6e-15);
    CHECK_NEAR(integral(time, current, 4e-9, 9e-9), -30e-15, 4e-15);
    CHECK_THROWS(integral(time, current, 4e-9, 11e-9), "not inside");
}

JC_TEST(integrator_charge_cycles) {
    // 1 pF charged by 7 fC a cycle for two cycles, then by nothing, on 240 V that 240 pA hold across
    // 1 Tohm, so that the resistor's share is the leakage of 1.6 fC a cycle
    const double period = 6.66667e-9, c = 1e-12, r = 1e12;
    std::vector<double> time, volts;
    for (int i = 0; i <= 3000; ++i) {
        const double t = i * 10e-12;
        time.push_back(t);
        const double charged = std::min(std::max(t - 1e-9, 0.0), 2 * period) / period * 7e-15;
        volts.push_back(240.0 + charged / c);
    }
    const std::vector<double> charges = integrator_charges(time, volts, c, r, 1e-9, period, 3);
    CHECK(charges.size() == 3);
    const double leak = 240.0 / r * period;
    CHECK_NEAR(charges[0], 7e-15 + leak, 0.01e-15);
    CHECK_NEAR(charges[1], 7e-15 + leak, 0.01e-15);
    CHECK_NEAR(charges[2], leak, 0.01e-15);
    CHECK_THROWS(integrator_charges(time, volts, c, r, 1e-9, period, 5), "not inside");
    CHECK_THROWS(integrator_charges(time, volts, 0.0, r, 1e-9, period, 3), "must be positive");
}

JC_TEST(cancel_units_of_both_signs) {
    // 116 fC at code 16 as a source, 115 fC taken as a sink, small residues at code 0
    const CancelUnits units = cancel_units(116e-15, 0.02e-15, -115e-15, -0.01e-15, 16);
    CHECK_NEAR(units.source, (116e-15 - 0.02e-15) / 16, 1e-21);
    CHECK_NEAR(units.sink, (115e-15 - 0.01e-15) / 16, 1e-21);
    CHECK_THROWS(cancel_units(-116e-15, 0.0, -115e-15, 0.0, 16), "source's full code");
    CHECK_THROWS(cancel_units(116e-15, 0.0, 115e-15, 0.0, 16), "sink's full code");
    CHECK_THROWS(cancel_units(116e-15, std::nan(""), -115e-15, 0.0, 16), "not finite");
}

JC_TEST(overlap_of_pulses) {
    // up high from 1 to 1.5 ns, dn from 1.3 to 1.6 ns: 200 ps both on
    std::vector<double> time, up, dn;
    for (int i = 0; i <= 300; ++i) {
        const double t = i * 10e-12;
        time.push_back(t);
        up.push_back(t >= 1e-9 && t <= 1.5e-9 ? 1.2 : 0.0);
        dn.push_back(t >= 1.3e-9 && t <= 1.6e-9 ? 1.2 : 0.0);
    }
    CHECK_NEAR(overlap(time, up, dn, 0.6, 0.0, 3e-9), 200e-12, 12e-12);
    CHECK_NEAR(overlap(time, dn, up, 0.6, 0.0, 3e-9), 200e-12, 12e-12);
    CHECK_NEAR(overlap(time, up, dn, 0.6, 1.4e-9, 3e-9), 100e-12, 12e-12);
}

JC_TEST(comparator_threshold) {
    const std::vector<double> up{-3e-3, -2e-3, -1e-3, 0.0, 1e-3, 2e-3};
    const std::vector<int> up_bits{0, 0, 0, 1, 1, 1};
    const std::vector<double> down{2e-3, 1e-3, 0.0, -1e-3, -2e-3, -3e-3};
    const std::vector<int> down_bits{1, 1, 1, 1, 0, 0};
    const Threshold threshold = staircase_threshold(up, up_bits, down, down_bits);
    CHECK_NEAR(threshold.rising, -0.5e-3, 1e-12);
    CHECK_NEAR(threshold.falling, -1.5e-3, 1e-12);
    CHECK_NEAR(threshold.mean(), -1e-3, 1e-12);

    const std::vector<int> chattering{0, 1, 0, 1, 1, 1};
    CHECK_THROWS(staircase_threshold(up, chattering, down, down_bits), "exactly once");
    const std::vector<int> stuck{1, 1, 1, 1, 1, 1};
    CHECK_THROWS(staircase_threshold(up, up_bits, down, stuck), "exactly once");
}

JC_TEST(log_figure_lines) {
    const auto figures = log_figures("Note: run\nfit_cint = 1.01785E-12\nfit_vreg = 1.0157 \nother = 3\n", "fit_");
    CHECK(figures.size() == 2);
    CHECK_NEAR(figure(figures, "fit_cint", "test"), 1.01785e-12, 1e-20);
    CHECK_NEAR(figure(figures, "fit_vreg", "test"), 1.0157, 1e-12);
    CHECK_THROWS(figure(figures, "fit_vcm", "test"), "no figure fit_vcm");
    CHECK_THROWS(log_figures("fit_zvp_low = \n", "fit_"), "not a number");
    CHECK_THROWS(log_figures("fit_zvp_low = 25O0\n", "fit_"), "not a number");
}

JC_TEST(jobs_keep_order) {
    std::vector<std::function<int()>> tasks;
    for (int i = 0; i < 12; ++i) tasks.push_back([i] { return i * i; });
    const std::vector<int> results = run_jobs_for(tasks, 3);
    CHECK(results.size() == 12);
    for (int i = 0; i < 12; ++i) CHECK(results[i] == i * i);
}

JC_TEST(jobs_report_failure) {
    std::atomic<int> ran{0};
    std::vector<std::function<void()>> tasks;
    for (int i = 0; i < 4; ++i)
        tasks.push_back([i, &ran] {
            ++ran;
            if (i == 2) throw std::runtime_error("deck did not converge");
        });
    CHECK_THROWS(run_jobs(tasks, 1), "task 2: deck did not converge");
    CHECK(ran == 3);
    CHECK_THROWS(run_jobs(tasks, 0), "at least one slot");
}

JC_TEST(shape_fill_scales_the_nearest_band) {
    // bands 1 and 2 run their middle code alone and take the shape of bands 0 and 3
    std::vector<std::vector<double>> table{{90, 100, 130}, {0, 150, 0}, {0, 250, 0}, {280, 300, 330}};
    fill_from_shape(table, {true, false, false, true}, 1);
    const double low = std::pow(150.0 / 100.0, 3);
    const double high = std::pow(250.0 / 300.0, 3);
    CHECK_NEAR(table[1][0], 150.0 - 10.0 * low, 1e-9);
    CHECK_NEAR(table[1][2], 150.0 + 30.0 * low, 1e-9);
    CHECK_NEAR(table[2][0], 250.0 - 20.0 * high, 1e-9);
    CHECK_NEAR(table[2][2], 250.0 + 30.0 * high, 1e-9);
    CHECK_NEAR(table[0][0], 90.0, 0.0);
}

JC_TEST(shape_fill_needs_a_full_band) {
    std::vector<std::vector<double>> table{{0, 100, 0}, {0, 200, 0}};
    CHECK_THROWS(fill_from_shape(table, {false, false}, 1), "no band");
    std::vector<std::vector<double>> ragged{{90, 100, 130}, {0, 200}};
    CHECK_THROWS(fill_from_shape(ragged, {true, false}, 1), "differ");
}

namespace {

struct Impedance {
    std::vector<double> frequency, real, imaginary;
};

Impedance impedance_of(const std::vector<double>& poles, const std::vector<double>& residues, double scale = 1.0) {
    Impedance z;
    for (int i = 0; i <= 36; ++i) {
        const double f = 10e3 * std::pow(10.0, 4.5 * i / 36.0);
        double re = 0.0, im = 0.0;
        for (std::size_t k = 0; k < poles.size(); ++k) {
            const double x = f / poles[k];
            re += scale * residues[k] / (1.0 + x * x);
            im -= scale * residues[k] * x / (1.0 + x * x);
        }
        z.frequency.push_back(f);
        z.real.push_back(re);
        z.imaginary.push_back(im);
    }
    return z;
}

double settled(const RealPoles& fit) {
    double sum = 0.0;
    for (double residue : fit.residues) sum += residue;
    return sum;
}

}  // namespace

JC_TEST(impedance_real_poles) {
    // the DAC reference's shape at tt: 6.5 ohm at low frequency, about 120 ohm near 10 MHz
    const std::vector<double> poles{0.44e6, 4.3e6, 31e6}, residues{-7.6, -136.0, 150.0};
    const Impedance z = impedance_of(poles, residues);
    const RealPoles fit = real_poles_from_impedance(z.frequency, z.real, z.imaginary, 3, 0.1);
    CHECK(fit.rms_error < 0.02);
    CHECK_NEAR(settled(fit), 6.4, 0.3);
    CHECK(fit.poles.size() == 3 && fit.poles[0] < fit.poles[1] && fit.poles[1] < fit.poles[2]);
    for (std::size_t k = 0; k < 3; ++k) CHECK_NEAR(std::log10(fit.poles[k]), std::log10(poles[k]), 0.1);

    // twice the impedance gives twice the residues
    const Impedance doubled = impedance_of(poles, residues, 2.0);
    const RealPoles fit2 = real_poles_from_impedance(doubled.frequency, doubled.real, doubled.imaginary, 3, 0.1);
    CHECK_NEAR(settled(fit2), 2.0 * settled(fit), 0.01 * settled(fit));
}

JC_TEST(impedance_resonance_fails) {
    // a parallel LC with Q = 5 has complex poles, which no sum of real ones follows
    Impedance z;
    const double f0 = 10e6, q = 5.0, r = 500.0;
    for (int i = 0; i <= 36; ++i) {
        const double f = 10e3 * std::pow(10.0, 4.5 * i / 36.0);
        const double x = f / f0;
        // Z = r / (1 + j q (x - 1/x))
        const double d = q * (x - 1.0 / x);
        z.frequency.push_back(f);
        z.real.push_back(r / (1.0 + d * d));
        z.imaginary.push_back(-r * d / (1.0 + d * d));
    }
    CHECK_THROWS(real_poles_from_impedance(z.frequency, z.real, z.imaginary, 3, 0.1), "real poles leave");
}

JC_TEST(impedance_bad_input_fails) {
    const Impedance z = impedance_of({1e6}, {10.0});
    std::vector<double> shorter(z.real.begin(), z.real.end() - 1);
    CHECK_THROWS(real_poles_from_impedance(z.frequency, shorter, z.imaginary, 1, 0.1), "differ in length");
    std::vector<double> garbled = z.real;
    garbled[3] = std::nan("");
    CHECK_THROWS(real_poles_from_impedance(z.frequency, garbled, z.imaginary, 1, 0.1), "not finite");
    std::vector<double> backwards(z.frequency.rbegin(), z.frequency.rend());
    CHECK_THROWS(real_poles_from_impedance(backwards, z.real, z.imaginary, 1, 0.1), "must be positive and rise");
    const std::vector<double> few(z.frequency.begin(), z.frequency.begin() + 5);
    CHECK_THROWS(real_poles_from_impedance(few, std::vector<double>(5, 1.0), std::vector<double>(5, 0.0), 3, 0.1),
                 "too few");
}

namespace {

// 500 uA flat from 0.4 to 0.8 V, falling linearly to nothing at 0 V and at 1.2 V
Waveform pump_sweep(double sign) {
    Waveform sweep;
    for (int i = 0; i <= 120; ++i) {
        const double v = 0.01 * i;
        const double share = std::min({1.0, v / 0.4, (1.2 - v) / 0.4});
        sweep.time.push_back(v);
        sweep.value.push_back(sign * 500e-6 * share);
    }
    return sweep;
}

}  // namespace

JC_TEST(range_source_and_sink) {
    // each side at its own half point, whatever the current's sign
    for (double sign : {1.0, -1.0}) {
        const Waveform sweep = pump_sweep(sign);
        CHECK_NEAR(half_current_voltage(sweep.time, sweep.value, 0.6, true), 1.0, 1e-9);
        CHECK_NEAR(half_current_voltage(sweep.time, sweep.value, 0.6, false), 0.2, 1e-9);
    }
}

JC_TEST(range_from_a_slope) {
    // from 0.9 V, where the current is 375 uA, half is 187.5 uA: 1.05 V above and 0.15 V below
    const Waveform sweep = pump_sweep(1.0);
    CHECK_NEAR(half_current_voltage(sweep.time, sweep.value, 0.9, true), 1.05, 1e-9);
    CHECK_NEAR(half_current_voltage(sweep.time, sweep.value, 0.9, false), 0.15, 1e-9);
}

JC_TEST(range_bad_sweeps) {
    Waveform sweep = pump_sweep(1.0);
    CHECK_THROWS(half_current_voltage(sweep.time, sweep.value, 1.5, true), "outside the sweep");
    Waveform flat = sweep;
    for (double& i : flat.value) i = 500e-6;
    CHECK_THROWS(half_current_voltage(flat.time, flat.value, 0.6, true), "stays above half");
    Waveform dead = sweep;
    for (double& i : dead.value) i = 0.0;
    CHECK_THROWS(half_current_voltage(dead.time, dead.value, 0.6, false), "no current");
    Waveform garbled = sweep;
    garbled.value[30] = std::nan("");
    CHECK_THROWS(half_current_voltage(garbled.time, garbled.value, 0.6, true), "not finite");
    Waveform backwards = sweep;
    std::swap(backwards.time[10], backwards.time[11]);
    CHECK_THROWS(half_current_voltage(backwards.time, backwards.value, 0.6, true), "does not rise");
}
