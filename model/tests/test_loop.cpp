#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "figures.hpp"
#include "loop.hpp"
#include "params.hpp"

using namespace jc::model;

namespace {

std::string cases(const std::string& name) { return std::string(JC_CASES_DIR) + "/" + name; }

Params nominal() { return read_params(cases("model_params_tt.txt")); }

// The loop as doc/loop_dynamics.md writes it: the PFD and both pumps as average currents in
// proportion to the phase error e, the TDC's bit density as e over its full scale, the ripple and
// DAC poles, and the oscillator integrating the frequency error into e. Sampled at the reference.
struct LinearLoop {
    double k_prop, i_cp, rp, cp, rr, cr, k_integral, full_scale, pole1, pole2, f_vco, f_ref;

    LinearLoop(const Params& params, const Presets& presets, double k_code) {
        k_prop = params.osc_kprop;
        i_cp = 0.5 * (params.pump_up + params.pump_dn) * (4 + presets.icp) / 8.0;
        rp = params.rp;
        cp = params.cp;
        rr = params.rr;
        cr = params.cr;
        k_integral = presets.m * std::ldexp(1.0, presets.g - 10) * k_code;
        full_scale = params.tdc_qfb / params.tdc_up;
        pole1 = params.dac_pole1;
        pole2 = params.dac_pole2;
        f_ref = params.f_ref;
        f_vco = presets.word / 65536.0 * f_ref;
    }

    // e at each reference edge from t_step on; the reference is delayed by delay at t_step and the
    // target frequency rises by df at t_word
    std::vector<double> run(double delay, double df, double t_word_after, int cycles) const {
        double e = -delay, u = 0, w = 0, integral = 0, d1 = 0, d2 = 0;
        const int per_cycle = 64;
        const double h = 1.0 / (f_ref * per_cycle);
        std::vector<double> out;
        for (int step = 0; step < cycles * per_cycle; ++step) {
            if (step % per_cycle == 0) out.push_back(e);
            const double t = step * h;
            const double target = t >= t_word_after ? df : 0.0;
            const double current = i_cp * e * f_ref;
            const double du = (current - u / rp - (u - w) / rr) / cp;
            const double dw = (u - w) / (rr * cr);
            const double dintegral = k_integral * f_ref * e / full_scale;
            const double dd1 = (integral - d1) * 2 * M_PI * pole1;
            const double dd2 = (d1 - d2) * 2 * M_PI * pole2;
            const double de = (target - (k_prop * w + d2)) / f_vco;
            u += h * du;
            w += h * dw;
            integral += h * dintegral;
            d1 += h * dd1;
            d2 += h * dd2;
            e += h * de;
        }
        return out;
    }
};

double largest_gap(const std::vector<double>& a, const std::vector<double>& b, std::size_t count) {
    double gap = 0.0;
    for (std::size_t k = 0; k < count; ++k) gap = std::max(gap, std::abs(a[k] - b[k]));
    return gap;
}

double peak(const std::vector<double>& values) {
    double most = 0.0;
    for (double v : values) most = std::max(most, std::abs(v));
    return most;
}

}  // namespace

JC_TEST(nominal_presets_follow_the_design_rules) {
    const Presets presets = nominal_presets(nominal(), 4.30e9);
    CHECK(presets.band == 8);
    CHECK_NEAR(presets.code, 128.0, 1e-6);
    CHECK(presets.m == 7 && presets.g == 2);
    CHECK(presets.word == 1878699);
}

JC_TEST(phase_step_against_linear_loop) {
    const Params params = nominal();
    TraceScenario scenario;
    scenario.kind = "phase_step";
    scenario.step = 30e-12;
    scenario.t_step = 1e-6;
    scenario.cycles = 300;
    scenario.presets = nominal_presets(params, 4.30e9);
    const auto trace = run_trace(params, scenario);
    std::vector<double> model;
    for (const auto& point : trace) model.push_back(point.phase_error);

    const LinearLoop linear(params, scenario.presets, 358.4e6 / 256.0);
    const auto expected = linear.run(30e-12, 0.0, 0.0, 300);
    const double gap = largest_gap(model, expected, 300);
    std::printf("phase step: model against linear loop within %.2f ps, first cycle %.2f ps\n", gap * 1e12,
                model[0] * 1e12);
    CHECK(model[0] < -25e-12);
    CHECK(gap < 4.5e-12);

    // the comparison would see K_prop off by 2; K_I shows in the frequency step
    LinearLoop strong = linear;
    strong.k_prop *= 2.0;
    CHECK(largest_gap(strong.run(30e-12, 0.0, 0.0, 300), expected, 300) > 4.5e-12);
}

JC_TEST(frequency_step_against_linear_loop) {
    const Params params = nominal();
    const Presets presets = nominal_presets(params, 4.30e9);
    Loop loop(params, presets);
    const std::uint32_t word = presets.word + 437;  // 1.0005 MHz
    const double t_step = 1e-6;
    loop.write(t_step - 2 * loop.reference_period(), reg::word_lo, word & 0xffff);
    loop.write(t_step, reg::word_hi, word >> 16);
    loop.run_until(t_step + 2.5e-6);

    // the step reaches the divider a few cycles after the write; the linear loop starts there
    double t_word = -1.0;
    for (const auto& period : loop.periods())
        if (t_word < 0.0 && period.division > presets.word / 65536.0 + 1e-4) t_word = period.t_start;
    CHECK(t_word > t_step && t_word < t_step + 10 * loop.reference_period());

    const auto& records = loop.records();
    std::size_t first = 0;
    while (records[first].t_ref < t_word) ++first;
    double before = 0.0;
    for (std::size_t k = first - 64; k < first; ++k) before += records[k].phase_corrected / 64.0;
    std::vector<double> model;
    for (std::size_t k = first; k < first + 300; ++k) model.push_back(records[k].phase_corrected - before);

    const double df = 437.0 / 65536.0 * params.f_ref;
    const LinearLoop linear(params, presets, 358.4e6 / 256.0);
    const auto expected = linear.run(0.0, df, records[first].t_ref - t_word, 300);
    const double gap = largest_gap(model, expected, 300);
    std::printf("1 MHz word step: peak %.2f ps, model against linear loop within %.2f ps\n", peak(model) * 1e12,
                gap * 1e12);
    CHECK(peak(model) > 15e-12);
    CHECK(gap < 0.15 * peak(expected));

    // the comparison would see K_prop or K_I off by 2
    const double lead = records[first].t_ref - t_word;
    LinearLoop strong = linear;
    strong.k_prop *= 2.0;
    LinearLoop fast = linear;
    fast.k_integral *= 2.0;
    CHECK(largest_gap(strong.run(0.0, df, lead, 300), expected, 300) > 0.15 * peak(expected));
    CHECK(largest_gap(fast.run(0.0, df, lead, 300), expected, 300) > 0.15 * peak(expected));
}

JC_TEST(pump_charge_at_zero_offset_sets_vprop) {
    // An integer word keeps the phase error free of the modulator's pattern; the TDC then holds the
    // mean phase error where its own charge is zero, here at zero, and the proportional pump's charge
    // at zero offset, put on over the reset overlap, lifts vp. vprop is read, because the records
    // take vp just before each pulse, at the low end of its sawtooth.
    Params params = nominal();
    params.pump_q0 = 0.1e-3 * params.pfd_reset;
    const Presets presets = nominal_presets(params, 4.20e9);
    CHECK(presets.word == 28u << 16);
    Loop loop(params, presets);
    loop.run_until(4e-6);
    double vp = 0.0;
    int used = 0;
    for (const auto& record : loop.records())
        if (record.t_ref > 3e-6) {
            vp += record.vprop;
            ++used;
        }
    vp /= used;
    const double expected = params.pump_q0 * params.f_ref * params.rp;
    CHECK_NEAR(vp - params.vcm, expected, 0.1 * expected);
}

JC_TEST(tdc_charge_at_zero_offset_moves_the_lock_point) {
    // the same kind of charge on the TDC's pump moves the phase error at which it balances, by Q / I_tdc
    Params params = nominal();
    params.tdc_q0 = 0.01e-3 * params.pfd_reset;
    const Presets presets = nominal_presets(params, 4.20e9);
    Loop loop(params, presets);
    loop.run_until(4e-6);
    double error = 0.0;
    int used = 0;
    for (const auto& record : loop.records())
        if (record.t_ref > 3e-6) {
            error += record.phase_error;
            ++used;
        }
    error /= used;
    const double lock_point = -params.tdc_q0 / params.tdc_dn;
    CHECK_NEAR(error, lock_point, 0.15 * std::abs(lock_point));
}

JC_TEST(disturbance_current_is_taken_up_by_the_code) {
    // A steady extra current I into vp lifts vprop by I R_p once the phase error has returned to
    // zero, so the integral path must lower the code by K_prop I R_p / K_code, and raise it again
    // when the current stops.
    const Params params = nominal();
    const Presets presets = nominal_presets(params, 4.30e9);
    Loop loop(params, presets);
    const double current = 4e-6;
    loop.disturb(3e-6, 12e-6, current);
    loop.run_until(21e-6);

    auto mean_code = [&](double t_from, double t_to) {
        double sum = 0.0;
        int used = 0;
        for (const auto& record : loop.records())
            if (record.t_ref >= t_from && record.t_ref < t_to) {
                sum += record.code;
                ++used;
            }
        return sum / used;
    };
    const double before = mean_code(1e-6, 3e-6);
    const double during = mean_code(9e-6, 12e-6);
    const double after = mean_code(18e-6, 21e-6);
    const double expected = -params.osc_kprop * current * params.rp / (358.4e6 / 256.0);
    std::printf("disturbance of 4 uA: code moved %.3f LSB, expected %.3f; %.3f LSB left after it\n",
                during - before, expected, after - before);
    CHECK_NEAR(during - before, expected, 0.1 * std::abs(expected));
    CHECK_NEAR(after - before, 0.0, 0.1 * std::abs(expected));

    CHECK_THROWS(loop.disturb(30e-6, 30e-6, current), "ends after it starts");
    CHECK_THROWS(loop.disturb(1e-6, 30e-6, current), "not before the present time");
    CHECK_THROWS(loop.disturb(30e-6, 31e-6, NAN), "finite current");
}

JC_TEST(nothing_oscillates_before_start_up) {
    const Params params = nominal();
    const Presets presets = nominal_presets(params, 4.30e9);
    Loop loop(params);
    loop.write(0.05e-6, reg::man_band, static_cast<unsigned>(presets.band));
    loop.write(0.05e-6, reg::man_code, static_cast<unsigned>(presets.code * 256));
    loop.write(0.05e-6, reg::man_gain, static_cast<unsigned>(presets.icp << 6 | presets.g << 3 | presets.m));
    loop.write(0.05e-6, reg::word_lo, presets.word & 0xffff);
    loop.write(0.05e-6, reg::word_hi, presets.word >> 16);
    loop.write(0.1e-6, reg::ctrl, ctrl::enable | ctrl::manual);
    loop.run_until(12e-6);
    const double earliest = 0.1e-6 + params.bias_start + params.ldo_start + params.vco_start;
    CHECK(!loop.periods().empty());
    if (loop.periods().empty()) return;
    CHECK(loop.periods().front().t_start >= earliest);
    CHECK(loop.periods().front().t_start < 10e-6);
    CHECK(loop.pins().en_pump);
}

// With en_pump low the PFD is held in reset, so no pump acts during the band search however far
// the oscillator runs from N f_ref; at the close the pumps start and vp leaves V_cm.
JC_TEST(pumps_stay_off_through_the_search) {
    const Params params = nominal();
    Loop loop(params);
    loop.write(0.1e-6, reg::ctrl, ctrl::enable);
    double search_offset = 0.0;
    bool closed = false;
    for (double t = 0.2e-6; t < 12e-6 && !closed; t += 0.05e-6) {
        loop.run_until(t);
        closed = loop.pins().en_pump;
        if (closed) break;
        for (const CycleRecord& record : loop.records())
            search_offset = std::max(search_offset, std::abs(record.vp - params.vcm));
    }
    CHECK(closed);
    CHECK(search_offset < 1e-6);

    const std::size_t close = loop.records().size();
    loop.run_until(loop.now() + 1e-6);
    double close_offset = 0.0;
    for (std::size_t k = close; k < loop.records().size(); ++k)
        close_offset = std::max(close_offset, std::abs(loop.records()[k].vp - params.vcm));
    CHECK(close_offset > 10e-3);
}

// Each side of the pump stops beyond its output range: a 2 ns late reference runs the sink long
// enough to take vp far below a range of 20 mV.
JC_TEST(pump_stops_beyond_its_range) {
    auto lowest_vp = [](const Params& params) {
        Loop loop(params, nominal_presets(params, 4.30e9));
        loop.phase_step(0.1e-6, 2e-9);
        loop.run_until(0.4e-6);
        double lowest = 0.0;
        for (const CycleRecord& record : loop.records()) lowest = std::min(lowest, record.vp - params.vcm);
        return lowest;
    };
    Params wide = nominal();
    Params narrow = nominal();
    narrow.pump_vp_low = -0.02;
    const double wide_low = lowest_vp(wide);
    const double narrow_low = lowest_vp(narrow);
    std::printf("lowest vp - vcm: %.1f mV with the typed range, %.1f mV with -20 mV\n", wide_low * 1e3, narrow_low * 1e3);
    CHECK(wide_low < -0.04);
    CHECK(narrow_low > -0.035);
}

JC_TEST(trace_file_and_scenarios) {
    const Params params = nominal();
    CHECK_THROWS(read_trace_scenario(cases("model_trace_garbled.txt"), params), "feedforward");
    std::istringstream bad_count("kind = phase_step\nstep = 30e-12\nf = 4.3e9\ncycles = 20O\n");
    CHECK_THROWS(parse_trace_scenario(bad_count, "text", params), "'20O' of 'cycles' is not a number");
    std::istringstream unknown("kind = phase_step\nstep = 30e-12\nf = 4.3e9\nsize = 3\n");
    CHECK_THROWS(parse_trace_scenario(unknown, "text", params), "unknown key 'size'");

    const TraceScenario scenario = read_trace_scenario(cases("model_trace_word_step_no_ff.txt"), params);
    CHECK(scenario.kind == "word_step" && !scenario.feedforward);
    const auto points = run_trace(params, scenario);
    CHECK(points.size() == 200);
    std::ostringstream text;
    write_trace(text, scenario, params.corner, points);
    std::istringstream lines(text.str());
    std::string first, second, third;
    std::getline(lines, first);
    std::getline(lines, second);
    std::getline(lines, third);
    CHECK(first == "# trace word_step 5e6 no_ff | model at tt");
    CHECK(second == "# cycle t_ref_s phase_error_s freq_error_hz");
    CHECK(third.rfind("0 ", 0) == 0);

    // the divider falls behind a word step without feed-forward before the loop catches up
    double most = 0.0;
    for (const auto& point : points) most = std::max(most, point.phase_error);
    CHECK(most > 50e-12);
}

// The sweep's phase offsets span one divider period as the cold start's first band count sees it:
// the mean clk_div period over the first counts, in integer mode at band 8 and code 128.
JC_TEST(search_phase_offsets_span_one_divider_period) {
    const Params params = nominal();
    const double f0 = 4.24e9;
    const auto offsets = search_phase_offsets(params, f0, 10);
    CHECK(offsets.size() == 10);
    if (offsets.size() != 10) return;
    CHECK(offsets.front() == 0.0);
    const double step = offsets[1] - offsets[0];
    for (std::size_t k = 1; k < offsets.size(); ++k) CHECK_NEAR(offsets[k] - offsets[k - 1], step, 1e-15);

    Loop loop(params);
    loop.write(0.05e-6, reg::f0_lo, word_for(f0, params.f_ref) & 0xffff);
    loop.write(0.05e-6, reg::f0_hi, word_for(f0, params.f_ref) >> 16);
    loop.write(0.1e-6, reg::ctrl, ctrl::enable);
    loop.run_until(0.1e-6 + params.bias_start + params.ldo_start + params.vco_start + 0.5e-6);
    const auto& periods = loop.periods();
    CHECK(periods.size() > 40);
    if (periods.size() <= 40) return;
    const double mean = (periods[40].t_end - periods[10].t_start) / 31.0;
    CHECK_NEAR(10 * step, mean, 0.005 * mean);
    CHECK_THROWS(search_phase_offsets(params, f0, 0), "at least one phase");
}

// The slowest start is found in either order; a start that failed or a garbled figure fails.
JC_TEST(slowest_start_of_a_sweep) {
    const StartResult early{4.20e9, 0.0, 16e-6, ""};
    const StartResult late{4.26e9, 2e-9, 21e-6, ""};
    CHECK_NEAR(slowest_start({early, late}).lock, 21e-6, 1e-12);
    CHECK_NEAR(slowest_start({late, early}).lock, 21e-6, 1e-12);
    CHECK_NEAR(slowest_start({late, early}).f0, 4.26e9, 1.0);
    CHECK_THROWS(slowest_start({}), "no cold starts");
    CHECK_THROWS(slowest_start({early, {4.22e9, 0.0, 0.0, "the cold start at 4.220 GHz ends in cal_fail"}}), "cal_fail");
    CHECK_THROWS(slowest_start({early, {4.22e9, 0.0, NAN, ""}}), "not a positive number");
    CHECK_THROWS(slowest_start({{4.22e9, 0.0, -1e-6, ""}}), "not a positive number");
}
