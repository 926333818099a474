// jclogic: self-checking bench of jc_logic around the loop model, and the Icarus reset test
#include <algorithm>
#include <array>
#include <cstdarg>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "analog.hpp"
#include "figures.hpp"
#include "loop.hpp"
#include "params.hpp"

using namespace jc::model;

namespace {

constexpr double frame_span = 115e6;
constexpr double half_frame = 57.5e6;
constexpr double lock_budget = 20e-6;
constexpr double flag_limit = 100e3;
constexpr double kfine_tolerance = 0.01;
constexpr double segment_time = 20e-6;
constexpr double frame_time = 8 * segment_time;
constexpr int code_low = 16;
constexpr int code_high = 239;
constexpr unsigned reg_lockdet = 0x15;

enum State { idle = 0, bias = 1, reg_on = 2, vco = 3, search = 4, close = 5, kfine = 6, trim = 7, gain = 8,
             lockwait = 9, locked = 10, manual = 11, fail = 12 };

const char* state_names[] = {"IDLE", "BIAS", "REG", "VCO", "SEARCH", "CLOSE", "KFINE", "TRIM",
                             "GAIN", "LOCKWAIT", "LOCKED", "MANUAL", "FAIL", "13", "14", "15"};

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
    char text[512];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(text, sizeof text, pattern, args);
    va_end(args);
    return text;
}

// tallies

struct Tally {
    int cases = 0;
    int failures = 0;
};

class Case {
public:
    Case(Tally& tally, std::string name) : tally_(tally), name_(std::move(name)), start_(std::clock()) {
        ++tally_.cases;
    }
    // A case left by an exception counts as failed; the suite's guard prints the error.
    ~Case() {
        const double cpu = static_cast<double>(std::clock() - start_) / CLOCKS_PER_SEC;
        const bool stopped = std::uncaught_exceptions() > 0;
        if (stopped) ++tally_.failures;
        std::printf("case %-26s %s  (%.2f CPU s)\n", name_.c_str(), stopped ? "ERROR" : misses_ ? "MISS" : "ok", cpu);
        std::fflush(stdout);
    }
    bool check(bool good, const std::string& reason) {
        if (!good) {
            ++misses_;
            ++tally_.failures;
            std::fprintf(stderr, "miss %s: %s\n", name_.c_str(), reason.c_str());
        }
        return good;
    }
    void note(const std::string& text) const { std::printf("  %s: %s\n", name_.c_str(), text.c_str()); }

private:
    Tally& tally_;
    std::string name_;
    std::clock_t start_;
    int misses_ = 0;
};

// the model's own oscillator, for the expected answers

class Tuning {
public:
    explicit Tuning(const Params& params) : levels_(params.osc_codes, params.osc_vfine) {
        for (const auto& table : params.osc_band) bands_.emplace_back(params.osc_vfine, table);
    }
    double code(int band, double f) const { return levels_.inverse(bands_.at(band).inverse(f)); }
    double frequency(int band, double code) const { return bands_.at(band).value(levels_.value(code)); }
    double gain(int band, double code) const {
        return bands_.at(band).slope(levels_.value(code)) * levels_.slope(code);
    }

    // the least local fine gain between two codes, in Hz per LSB
    double least_gain(int band, double code_from, double code_to) const {
        double least = gain(band, code_from);
        for (double code = code_from; code < code_to; code += 0.5) least = std::min(least, gain(band, code));
        return std::min(least, gain(band, code_to));
    }

private:
    Curve levels_;
    std::vector<Curve> bands_;
};

// output frequency of a word
double word_frequency(std::uint32_t word, double f_ref) { return word * f_ref / 65536.0; }

// Parameter variants. Each band's table is mapped point by point.
Params map_bands(Params params, const std::function<double(double code, double f, double f128)>& map) {
    const Tuning tuning(params);
    for (int band = 0; band < band_count; ++band) {
        const double f128 = tuning.frequency(band, 128.0);
        auto& table = params.osc_band[static_cast<std::size_t>(band)];
        for (std::size_t i = 0; i < table.size(); ++i) table[i] = map(params.osc_codes[i], table[i], f128);
    }
    return params;
}

Params fine_gain(const Params& params, double factor) {
    return map_bands(params, [factor](double, double f, double f128) { return f128 + factor * (f - f128); });
}

Params shifted(const Params& params, double offset) {
    return map_bands(params, [offset](double, double f, double) { return f + offset; });
}

// a run with its state log

struct Transition {
    double t;
    int state;
    int band;
};

class Run {
public:
    Run(const Params& params, double vco_phase = 0.0) : params_(adjust(params, vco_phase)), loop_(params_) {
        period_ = loop_.reference_period();
    }

    Loop& loop() { return loop_; }
    const Loop& loop() const { return loop_; }
    const Params& params() const { return params_; }
    double period() const { return period_; }
    double now() const { return loop_.now(); }
    int state() const { return static_cast<int>(status_ & 0xf); }
    unsigned status() const { return status_; }
    const Pins& pins() const { return pins_; }
    const std::vector<Transition>& log() const { return log_; }
    bool lock_seen() const { return lock_seen_; }
    bool lost_seen() const { return lost_seen_; }
    double last_lock_rise() const { return lock_rise_; }

    void write_f0(double t, std::uint32_t word) {
        loop_.write(t, reg::f0_lo, word & 0xffff);
        loop_.write(t, reg::f0_hi, word >> 16 & 0x1f);
    }

    // the edge that takes a write made at t
    double edge_after(double t) const { return std::ceil(t / period_ - 1e-9) * period_; }

    // one reference cycle at a time until done() or t_end
    bool run(double t_end, const std::function<bool(Run&)>& done = nullptr) {
        while (loop_.now() < t_end - 1e-12) {
            loop_.run_until(std::min(t_end, loop_.now() + period_));
            sample();
            if (done && done(*this)) return true;
        }
        return false;
    }

    void clear_marks() {
        lock_seen_ = false;
        lost_seen_ = false;
    }

    // first time a state was entered at or after t, negative when never
    double entered(int state, double t_from = 0.0) const {
        for (const Transition& step : log_)
            if (step.state == state && step.t >= t_from) return step.t;
        return -1.0;
    }

    // cycles spent in each state between two times
    std::array<long, 16> cycles(double t_from, double t_to) const {
        std::array<long, 16> count{};
        for (std::size_t i = 0; i < log_.size(); ++i) {
            const double start = std::max(log_[i].t, t_from);
            const double end = std::min(i + 1 < log_.size() ? log_[i + 1].t : now(), t_to);
            if (end > start) count[static_cast<std::size_t>(log_[i].state)] += std::lround((end - start) / period_);
        }
        return count;
    }

private:
    static Params adjust(Params params, double vco_phase) {
        params.vco_start += vco_phase;
        return params;
    }

    void sample() {
        status_ = loop_.read(reg::status);
        pins_ = loop_.pins();
        const int now_state = static_cast<int>(status_ & 0xf);
        if (log_.empty() || log_.back().state != now_state || log_.back().band != pins_.band)
            log_.push_back({loop_.now(), now_state, pins_.band});
        if (pins_.locked && !was_locked_) lock_rise_ = loop_.now();
        was_locked_ = pins_.locked;
        if (pins_.locked) lock_seen_ = true;
        if (status_ & 0x20) lost_seen_ = true;
    }

    Params params_;
    Loop loop_;
    double period_ = 0.0;
    unsigned status_ = 0;
    Pins pins_{};
    std::vector<Transition> log_;
    bool was_locked_ = false;
    bool lock_seen_ = false;
    bool lost_seen_ = false;
    double lock_rise_ = -1.0;
};

// 100 ns mean at or before t against its target
double miss_at(const Run& run, double t) {
    const auto means = window_means(run.loop().periods(), run.params().f_ref, 100e-9, t - 2e-6);
    const WindowMean* last = nullptr;
    for (const WindowMean& mean : means)
        if (mean.t <= t) last = &mean;
    return last ? last->freq - last->target : NAN;
}

// worst 1 us mean over [t_from, t_to) against its target
double worst_mean(const Run& run, double t_from, double t_to) {
    double worst = 0.0;
    const auto& periods = run.loop().periods();
    for (double t0 = t_from; t0 + 1e-6 <= t_to; t0 += 1e-6) {
        double counts = 0.0, divisions = 0.0, first = -1.0, last = 0.0;
        int used = 0;
        for (const DividerPeriod& period : periods) {
            if (period.t_start < t0 || period.t_end > t0 + 1e-6) continue;
            if (first < 0.0) first = period.t_start;
            last = period.t_end;
            counts += period.count;
            divisions += period.division;
            ++used;
        }
        if (used < 10) return NAN;
        const double miss = counts / (last - first) - divisions / used * run.params().f_ref;
        worst = std::max(worst, std::abs(miss));
    }
    return worst;
}

std::string state_list(const Run& run, double t_from) {
    std::string text;
    int last = -1;
    for (const Transition& step : run.log()) {
        if (step.t < t_from || step.state == last) continue;
        text += format("%s%s@%.2f", text.empty() ? "" : " ", state_names[step.state], step.t * 1e6);
        last = step.state;
    }
    return text;
}

// Cold start: f0 written, then CTRL.enable at 0.1 us. Returns the enable edge.
double start(Run& run, double f0) {
    const std::uint32_t word = word_for(f0, run.params().f_ref);
    run.write_f0(0.05e-6, word);
    run.loop().write(0.1e-6, reg::ctrl, ctrl::enable);
    return run.edge_after(0.1e-6);
}

bool settled(Run& run) { return run.pins().locked || run.pins().cal_fail; }

struct Expect {
    double centre_tolerance = 41.5e6;  // a nominal band step and one count of 256 cycles
    double lock_limit = lock_budget;
};

// Checks of a locked cold start, and the cycles spent in each state
void check_cold(Case& c, Run& run, double f0, double enable_edge, const Expect& expect) {
    const Params& params = run.params();
    const Tuning tuning(params);
    const std::uint32_t word = word_for(f0, params.f_ref);
    const double f_start = word_frequency(word, params.f_ref);
    const double f_top = word_frequency(word + 50244, params.f_ref);
    if (!c.check(run.pins().locked, format("no lock flag by %.1f us; states %s", (run.now() - enable_edge) * 1e6,
                                           state_list(run, 0.0).c_str())))
        return;
    const double lock_time = run.last_lock_rise() - enable_edge;
    c.check(lock_time <= expect.lock_limit,
            format("lock after %.2f us, over %.1f us", lock_time * 1e6, expect.lock_limit * 1e6));

    const int band = run.pins().band;
    const double code_start = tuning.code(band, f_start);
    const double code_top = tuning.code(band, f_top);
    const double centre_miss = f_start + half_frame - tuning.frequency(band, 128.0);
    c.check(code_start >= code_low && code_top <= code_high,
            format("band %d puts the frame at codes %.1f to %.1f", band, code_start, code_top));
    c.check(std::abs(centre_miss) <= expect.centre_tolerance,
            format("band %d has the frame centre %.1f MHz from code 128", band, centre_miss / 1e6));

    const double kfine_read = run.loop().read(reg::kfine) / 256.0;
    const double kfine_true = code_top - code_start;
    c.check(std::abs(kfine_read / kfine_true - 1.0) <= kfine_tolerance,
            format("KFINE %.2f LSB, the model's %.2f LSB for 115 MHz (%.2f %%)", kfine_read, kfine_true,
                   (kfine_read / kfine_true - 1.0) * 100.0));

    // pump trim: K_prop R_p I_cp against the product that TRIMREF stands for
    const unsigned trim_reg = run.loop().read(reg::trim);
    const int m = trim_reg & 7, g = trim_reg >> 3 & 7, icp = trim_reg >> 6 & 7;
    const double full_scale = params.tdc_qfb / (0.5 * (params.tdc_up + params.tdc_dn));
    const double reference = run.loop().read(0x0b) & 0xff;
    const double nominal = 2e6 / (reference * full_scale / 128.0);
    const double f_kp = tuning.frequency(params.osc_kprop_band, 128.0);
    const double kprop = params.osc_kprop * std::pow(f_start / f_kp, 3);
    const double product = kprop * params.rp * 0.5 * (params.pump_up + params.pump_dn) * params.f_ref;
    const double ratio = (4.0 + icp) / 8.0 * product / nominal;
    c.check(std::abs(ratio - 1.0) <= 0.15, format("icp %d gives %.2f of the nominal pump gain", icp, ratio));

    // integral gain from the model's K_fine: m 2^g = 39 kHz / K_fine * 1024
    const double k_fine = frame_span / kfine_true;
    const double wanted = 39e3 / k_fine * 1024.0;
    const double gain_ratio = m * std::ldexp(1.0, g) / wanted;
    c.check(std::abs(gain_ratio - 1.0) <= 0.15, format("m %d, g %d give %.2f of the integral gain", m, g, gain_ratio));

    const double miss = miss_at(run, run.last_lock_rise());
    c.check(std::abs(miss) <= flag_limit, format("100 ns mean %.0f kHz off at the lock flag", miss / 1e3));

    c.note(format("f0 %.3f GHz: lock %.2f us, band %d (frame codes %.0f to %.0f), KFINE %.2f (model %.2f), icp %d, "
                  "m %d, g %d, %.0f kHz at the flag",
                  f0 / 1e9, lock_time * 1e6, band, code_start, code_top, kfine_read, kfine_true, icp, m, g,
                  miss / 1e3));
    const auto count = run.cycles(enable_edge, run.last_lock_rise());
    std::string line = "cycles";
    long total = 0;
    for (int state = idle; state <= lockwait; ++state) {
        line += format(" %s %ld", state_names[state], count[static_cast<std::size_t>(state)]);
        total += count[static_cast<std::size_t>(state)];
    }
    c.note(line + format(" total %ld", total));
}

// cases

// KNOM's reset value is the 115 MHz code difference around code 128 at the middle frame's centre
// (f0 = 4.24 GHz), interpolated between the bands on either side. Run on any other oscillator
// than the design's, this case fails, and so would the cold starts' 20 us.
void nominal_slope(Tally& tally, const Params& params) {
    Case c(tally, "knom_reset");
    const Tuning tuning(params);
    const double centre = 4.24e9 + half_frame;
    auto span = [&](int band) {
        const double f128 = tuning.frequency(band, 128.0);
        return tuning.code(band, f128 + half_frame) - tuning.code(band, f128 - half_frame);
    };
    int below = 0;
    while (below + 2 < band_count && tuning.frequency(below + 1, 128.0) <= centre) ++below;
    const double f_below = tuning.frequency(below, 128.0), f_above = tuning.frequency(below + 1, 128.0);
    const double share = (centre - f_below) / (f_above - f_below);
    const double wanted = span(below) + share * (span(below + 1) - span(below));
    Run run(params);
    run.run(0.1e-6);
    const double knom = run.loop().read(0x09) / 256.0;
    c.check(std::abs(knom / wanted - 1.0) <= 0.01,
            format("KNOM resets to %.2f LSB, the oscillator's 115 MHz at %.4f GHz take %.2f LSB", knom,
                   centre / 1e9, wanted));
    c.note(format("KNOM %.2f LSB, oscillator %.2f LSB (%.3f MHz/LSB) between bands %d and %d", knom, wanted,
                  frame_span / 1e6 / wanted, below, below + 1));
}

void cold_starts(Tally& tally, const Params& params) {
    for (double f0 : {4.20e9, 4.24e9, 4.28e9}) {
        Case c(tally, format("cold_start_%.0f", f0 / 1e6));
        Run run(params);
        const double enable_edge = start(run, f0);
        run.run(enable_edge + 40e-6, settled);
        check_cold(c, run, f0, enable_edge, Expect{});
    }
}

// Fine curves scaled about code 128 while KNOM stays at its reset. The fitted K_fine moves by
// -8 % to +8 % over the corners and by up to 7 % with the layout (doc/sequencer.md), so starts at
// 0.85 and 1.15 of the fitted curve, and at 1.8 MHz/LSB, must lock within the cold start's 20 us.
// The 1.0 MHz/LSB and +-50 % curves lie beyond that range. Their preloads miss by 19 to 96 LSB, and
// they are held to 40 us.
void fine_gain_off(Tally& tally, const Params& params) {
    const Tuning tuning(params);
    const double nominal = (tuning.frequency(8, 184.0) - tuning.frequency(8, 72.0)) / 112.0;
    struct Variant {
        std::string name;
        double factor;
        double f0;
        bool beyond;
    };
    std::vector<Variant> variants;
    for (double f0 : {4.20e9, 4.24e9, 4.28e9}) {
        variants.push_back({format("kfine_minus15pct_%.0f", f0 / 1e6), 0.85, f0, false});
        variants.push_back({format("kfine_plus15pct_%.0f", f0 / 1e6), 1.15, f0, false});
    }
    variants.push_back({"kfine_1p8_4240", 1.8e6 / nominal, 4.24e9, false});
    variants.push_back({"kfine_1p0_4280", 1.0e6 / nominal, 4.28e9, true});
    variants.push_back({"kfine_plus50pct", 1.5, 4.24e9, true});
    variants.push_back({"kfine_minus50pct", 0.5, 4.24e9, true});
    for (const Variant& variant : variants) {
        Case c(tally, variant.name);
        Run run(fine_gain(params, variant.factor));
        const double enable_edge = start(run, variant.f0);
        run.run(enable_edge + 60e-6, settled);
        Expect expect;
        expect.lock_limit = variant.beyond ? 40e-6 : lock_budget;
        check_cold(c, run, variant.f0, enable_edge, expect);
        c.note(format("%.2f of the fitted fine curve, %s", variant.factor,
                      variant.beyond ? "beyond the corner and layout range, held to 40 us" : "held to 20 us"));
    }
}

// The regulator and the oscillator start later than the fixed waits allow, so the search's first
// window sees few or no clk_div edges. The count is taken again instead of steering the search.
void late_oscillator(Tally& tally, const Params& params) {
    Case c(tally, "late_oscillator_4200");
    Params late = params;
    late.ldo_start += 0.3e-6;
    late.vco_start += 0.2e-6;
    Run run(late);
    const double enable_edge = start(run, 4.20e9);
    run.run(enable_edge + 40e-6, settled);
    check_cold(c, run, 4.20e9, enable_edge, Expect{});
}

// No band holds 115 MHz within codes 16 to 239.
void calibration_fails(Tally& tally, const Params& params) {
    Case c(tally, "cal_impossible");
    Run run(fine_gain(params, 0.35));
    const double enable_edge = start(run, 4.24e9);
    run.run(enable_edge + 100e-6, [](Run& r) { return r.pins().cal_fail; });
    c.check(run.pins().cal_fail, format("no cal_fail in 100 us; states %s", state_list(run, 0.0).c_str()));
    c.check(!run.lock_seen(), "the lock flag was raised");
    run.run(run.now() + 5e-6);
    c.check(!run.pins().en_pump && run.pins().cal_fail && !run.pins().locked,
            format("after cal_fail: en_pump %d, cal_fail %d, locked %d", run.pins().en_pump, run.pins().cal_fail,
                   run.pins().locked));
    c.check((run.status() & 0x40) != 0, format("STATUS %04x without cal_fail", run.status()));
    c.note(format("cal_fail after %.1f us; states %s", (run.entered(fail) - enable_edge) * 1e6,
                  state_list(run, 0.0).c_str()));
}

// The band that the search picks at f0, from a run up to the end of the search
int searched_band(const Params& params, double f0) {
    Run run(params);
    const double enable_edge = start(run, f0);
    run.run(enable_edge + 15e-6, [](Run& r) { return r.state() >= close; });
    if (run.state() != close) throw std::runtime_error(format("the search at %.3f GHz did not end", f0 / 1e9));
    return run.pins().band;
}

// One band squeezed on one side so that it cannot hold the frame at f0. Below code 128 the curve is
// raised until f0 lies 2 MHz above code 16, or above it lowered until f0 + 115 MHz lies 2 MHz beyond
// code 239. Code 128 keeps its frequency, so the search still picks that band.
Params squeezed(Params params, int band, double f0, bool top) {
    const double f_start = word_frequency(word_for(f0, params.f_ref), params.f_ref);
    const double f_top = word_frequency(word_for(f0, params.f_ref) + 50244, params.f_ref);
    auto& table = params.osc_band.at(static_cast<std::size_t>(band));
    const double f128 = table[2];
    if (top) {
        table[4] = std::min(table[4], f_top - 2e6);
        table[3] = std::min(table[3], table[4] - 0.3 * (table[4] - f128));
    } else {
        table[0] = std::max(table[0], f_start + 2e6);
        table[1] = std::max(table[1], table[0] + 0.3 * (f128 - table[0]));
    }
    return params;
}

int times_entered(const Run& run, int state) {
    int entries = 0, last = -1;
    for (const Transition& step : run.log()) {
        if (step.state == state && last != state) ++entries;
        last = step.state;
    }
    return entries;
}

// The searched band cannot hold the frame, so the start moves once to the neighbour band, below
// for f0 under code 16 and above for a top over code 239. It must lock within 20 us and never close
// again after K_fine has started.
void band_retry(Tally& tally, const Params& params) {
    for (bool top : {false, true})
        for (double f0 : {4.20e9, 4.24e9, 4.28e9}) {
            Case c(tally, format("retry_%s_%.0f", top ? "high" : "low", f0 / 1e6));
            const int band = searched_band(params, f0);
            const int neighbour = top ? band + 1 : band - 1;
            if (!c.check(neighbour >= 0 && neighbour < band_count, format("band %d has no neighbour there", band)))
                continue;
            Run run(squeezed(params, band, f0, top));
            const double enable_edge = start(run, f0);
            run.run(enable_edge + 40e-6, settled);

            std::vector<int> bands;
            for (const Transition& step : run.log())
                if (step.t >= run.entered(close) && (bands.empty() || bands.back() != step.band))
                    bands.push_back(step.band);
            c.check(bands.size() == 2 && bands.front() == band && bands.back() == neighbour,
                    format("band %d, then %zu band changes to band %d; states %s", band, bands.size() - 1,
                           run.pins().band, state_list(run, 0.0).c_str()));
            c.check(times_entered(run, close) == 1 && times_entered(run, kfine) == 1,
                    format("CLOSE entered %d times, KFINE %d times", times_entered(run, close),
                           times_entered(run, kfine)));

            // the neighbour's code 128 lies a band step further from the frame's centre
            Expect expect;
            expect.centre_tolerance += 30e6;
            check_cold(c, run, f0, enable_edge, expect);
            c.note(format("searched band %d, states %s", band, state_list(run, enable_edge).c_str()));
        }
}

// Band search over f0 and the phase of clk_div at the count's start, up to the end of the search.
void search_sweep(Tally& tally, const Params& params) {
    Case c(tally, "search_sweep");
    const Tuning tuning(params);
    int runs = 0;
    double worst_centre = 0.0, longest = 0.0;
    for (int step = 0; step <= 16; ++step) {
        const double f0 = 4.20e9 + step * 5e6;
        for (int phase = 0; phase < 4; ++phase) {
            Run run(params, phase * 1.63e-9 + step * 0.11e-9);
            const double enable_edge = start(run, f0);
            run.run(enable_edge + 15e-6, [](Run& r) { return r.state() >= close; });
            ++runs;
            const int band = run.pins().band;
            const std::uint32_t word = word_for(f0, params.f_ref);
            const double f_start = word_frequency(word, params.f_ref);
            const double centre_miss = f_start + half_frame - tuning.frequency(band, 128.0);
            const double code_start = tuning.code(band, f_start);
            const double code_top = tuning.code(band, f_start + frame_span);
            if (!c.check(run.state() == close,
                         format("f0 %.3f GHz, phase %d: search did not end in 15 us", f0 / 1e9, phase)))
                continue;
            c.check(std::abs(centre_miss) <= 41.5e6 && code_start >= code_low && code_top <= code_high,
                    format("f0 %.3f GHz, phase %d: band %d, centre %.1f MHz from code 128, frame codes %.0f to %.0f",
                           f0 / 1e9, phase, band, centre_miss / 1e6, code_start, code_top));
            longest = std::max(longest, run.entered(close) - run.entered(search));
            worst_centre = std::max(worst_centre, std::abs(centre_miss));
        }
    }
    c.note(format("%d searches, the longest %.2f us, frame centre at most %.1f MHz from code 128", runs, longest * 1e6,
                  worst_centre / 1e6));
}

// Locked with frames running; returns the time of the chirp start.
double lock_and_chirp(Case& c, Run& run, double f0) {
    const double enable_edge = start(run, f0);
    run.run(enable_edge + 40e-6, settled);
    if (!c.check(run.pins().locked, format("no lock at %.3f GHz; states %s", f0 / 1e9, state_list(run, 0.0).c_str())))
        return -1.0;
    const double t_chirp = run.now() + 0.2e-6;
    run.loop().write(t_chirp, reg::ctrl, ctrl::enable | ctrl::chirp);
    return run.edge_after(t_chirp);
}

// Ramps of two frames: the flag holds, no loss, and the 1 us means follow the ramp.
void ramp_lock(Tally& tally, const Params& params) {
    Case c(tally, "ramp_lock_4240");
    Run run(params);
    const double t_chirp = lock_and_chirp(c, run, 4.24e9);
    if (t_chirp < 0.0) return;
    run.clear_marks();
    bool dropped = false;
    int worst_state = locked;
    std::vector<std::pair<double, bool>> detector;
    run.run(t_chirp + 2 * frame_time + 3e-6, [&](Run& r) {
        if (!r.pins().locked) dropped = true;
        if (r.state() != locked) worst_state = r.state();
        const unsigned lockdet = r.loop().read(reg_lockdet);
        detector.emplace_back(r.now(), (lockdet & 7) >= 3 && !(lockdet & 8));
        return false;
    });
    c.check(!dropped, "the lock flag fell during the frames");
    c.check(!run.lost_seen(), "STATUS.lock_lost was set during the frames");
    c.check(worst_state == locked, format("state %s during the frames", state_names[worst_state]));

    // Ramps run between the word's jumps (a step of 5 MHz) and wraps (a fall). The wrap slews over
    // 256 cycles, so a ramp after it starts 1.7 us later.
    std::vector<std::pair<double, double>> ramps;
    const auto& periods = run.loop().periods();
    const double jump = 5e6 / params.f_ref;
    double t_start = t_chirp;
    for (std::size_t j = 1; j < periods.size(); ++j) {
        if (periods[j].t_start <= t_chirp) continue;
        const double step = periods[j].division - periods[j - 1].division;
        const bool is_jump = std::abs(step - jump) < 0.3 * jump;
        const bool is_wrap = step < -0.3 * jump && periods[j].t_start > t_start + 5e-6;
        if (!is_jump && !is_wrap) continue;
        ramps.emplace_back(t_start, periods[j].t_start);
        t_start = periods[j].t_start + (is_wrap ? 256 * run.period() : 0.0);
    }
    if (run.now() - t_start > 10e-6) ramps.emplace_back(t_start, run.now());
    c.check(ramps.size() == 16, format("%zu ramps found in two frames", ramps.size()));

    // The detector takes the commanded ramp off, so once the jump has settled it reports lock for
    // the rest of the ramp. Without the ramp taken off, no window would count as steady.
    double worst_onset = 0.0;
    int gaps = 0;
    for (const auto& [t0, t1] : ramps) {
        double onset = -1.0;
        for (const auto& [t, steady] : detector) {
            if (t < t0 || t >= t1 - 0.1e-6) continue;
            if (!steady) onset = -1.0;
            else if (onset < 0.0) onset = t - t0;
        }
        if (onset < 0.0 || onset > 10e-6) ++gaps;
        worst_onset = std::max(worst_onset, onset < 0.0 ? t1 - t0 : onset);
    }
    c.check(gaps == 0, format("on %d ramps the detector reported lock for less than the last 10 us", gaps));

    // ramps from 2 us after each jump or wrap
    double worst = 0.0;
    for (const auto& [t0, t1] : ramps) {
        const double miss = worst_mean(run, t0 + 2e-6, t1 - 0.1e-6);
        worst = std::max(worst, std::isnan(miss) ? 1e9 : miss);
    }
    c.check(worst <= 100e3, format("a 1 us mean of a ramp misses by %.0f kHz", worst / 1e3));

    double fastest = 0.0;
    for (const DividerPeriod& period : periods)
        if (period.t_start > t_chirp) fastest = std::max(fastest, 1.0 / (period.t_end - period.t_start));
    c.note(format("worst 1 us mean of the ramps %.0f kHz, detector reports lock from %.1f us into each ramp, clk_div up "
                  "to %.1f MHz",
                  worst / 1e3, worst_onset * 1e6, fastest / 1e6));
}

// Jumps and wraps of the word after t_from. A wrap slews over 256 cycles, and its first falling
// period marks it.
struct Boundary {
    double t;
    bool jump;
};

std::vector<Boundary> boundaries(const Run& run, double t_from) {
    std::vector<Boundary> found;
    const auto& periods = run.loop().periods();
    const double jump = 5e6 / run.params().f_ref;
    for (std::size_t j = 1; j < periods.size(); ++j) {
        if (periods[j].t_start <= t_from) continue;
        const double step = periods[j].division - periods[j - 1].division;
        if (std::abs(step - jump) < 0.3 * jump)
            found.push_back({periods[j].t_start, true});
        else if (step < -1e-3 && (found.empty() || found.back().jump || periods[j].t_start > found.back().t + 2e-6))
            found.push_back({periods[j].t_start, false});
    }
    return found;
}

// The frame that starts at t_first: every jump must settle within the relock limit, the 100 ns mean
// staying within 100 kHz from then on up to eight cycles before the next jump, and the ramp after
// the wrap must follow within 100 kHz in 1 us means unless judge_wrap is false.
void check_frame(Case& c, Run& run, double t_first, bool judge_wrap) {
    constexpr double relock_limit = 2e-6;
    const double lead = 8 * run.period();
    run.run(t_first + frame_time + 25e-6);
    const auto found = boundaries(run, t_first + 1e-6);
    std::vector<double> jumps;
    double t_wrap = -1.0;
    for (const Boundary& boundary : found) {
        if (!boundary.jump) {
            t_wrap = boundary.t;
            break;
        }
        jumps.push_back(boundary.t);
    }
    if (!c.check(jumps.size() == 7 && t_wrap > 0.0,
                 format("%zu jumps and %s wrap found in the frame from %.1f us", jumps.size(), t_wrap > 0.0 ? "a" : "no",
                        t_first * 1e6)))
        return;

    const auto means = window_means(run.loop().periods(), run.params().f_ref, 100e-9, t_first);
    std::string list;
    double worst = 0.0;
    int straying = 0;
    for (std::size_t i = 0; i < jumps.size(); ++i) {
        const double t_end = (i + 1 < jumps.size() ? jumps[i + 1] : t_wrap) - lead;
        const double settled_at = last_miss(means, jumps[i], t_end, flag_limit) - jumps[i];
        if (t_end - jumps[i] - settled_at < relock_limit) ++straying;
        worst = std::max(worst, settled_at);
        list += format(" %.2f", settled_at * 1e6);
    }
    c.check(worst <= relock_limit && straying == 0,
            format("jumps settle within 100 kHz after%s us, %d of them not before their segment's last 2 us",
                   list.c_str(), straying));

    // the ramp after the wrap, from 2 us after its slew
    const double t_ramp = t_wrap + 256 * run.period();
    double t_next = run.now();
    for (const Boundary& boundary : found)
        if (boundary.t > t_ramp) {
            t_next = boundary.t;
            break;
        }
    const double after_wrap = worst_mean(run, t_ramp + 2e-6, t_next - lead);
    if (judge_wrap)
        c.check(!std::isnan(after_wrap) && after_wrap <= flag_limit,
                format("the ramp after the wrap misses by %.0f kHz in 1 us means", after_wrap / 1e3));
    c.note(format("new frame: jumps within 100 kHz after%s us, ramp after the wrap within %.0f kHz%s", list.c_str(),
                  after_wrap / 1e3, judge_wrap ? "" : " (not judged)"));
}

// A frame write during segment 3 acts at the next frame start. The sequencer searches again when
// the band's usable fine range cannot hold the new frame, and the new frame and the ramp after its
// wrap must then follow as check_frame judges them.
void frame_write(Tally& tally, const Params& params, const std::string& name, double f0, double f0_new,
                 bool judge_wrap = true) {
    Case c(tally, name);
    Run run(params);
    const double t_chirp = lock_and_chirp(c, run, f0);
    if (t_chirp < 0.0) return;
    const int band_before = run.pins().band;
    const double kfine_calibrated = frame_span / (run.loop().read(reg::kfine) / 256.0);
    const double t_write = t_chirp + 3.5 * segment_time;
    run.run(t_write);
    run.write_f0(t_write, word_for(f0_new, params.f_ref));
    run.clear_marks();
    const double t_wrap = t_chirp + frame_time;
    run.run(t_wrap + 60e-6, [&](Run& r) { return r.pins().cal_fail; });

    const Tuning tuning(params);
    const double f_new = word_frequency(word_for(f0_new, params.f_ref), params.f_ref);
    const double code_start = tuning.code(band_before, f_new);
    const double code_top = tuning.code(band_before, f_new + frame_span);

    // The band holds the new frame where the local fine gain stays above 0.7 of the calibrated
    // average. Between 0.65 and 0.75 either answer is taken.
    const double least = code_start >= code_low && code_top <= code_high
                             ? tuning.least_gain(band_before, code_start, code_top) / kfine_calibrated
                             : 0.0;
    const bool fits = least >= 0.75;
    const bool misfit = least < 0.65;
    const double searched = run.entered(search, t_write);
    c.check(!run.pins().cal_fail, "cal_fail after the frame write");
    c.check(run.entered(search, t_write) < 0.0 || run.entered(search, t_write) >= t_wrap - 0.1e-6,
            "the search ran before the frame ended");
    if (fits)
        c.check(searched < 0.0, format("band %d holds codes %.0f to %.0f with a local gain down to %.2f of the "
                                       "calibrated, yet the search ran",
                                       band_before, code_start, code_top, least));
    if (misfit)
        c.check(searched >= 0.0, format("band %d would need codes %.0f to %.0f with a local gain down to %.2f of the "
                                        "calibrated, yet no search ran",
                                        band_before, code_start, code_top, least));

    // the new frame: find its first ramp once locked again
    const double relock = run.last_lock_rise();
    c.check(relock > t_wrap - 1e-6 && run.pins().locked,
            format("no lock on the new frame; states %s", state_list(run, t_write).c_str()));
    if (relock > 0.0) {
        // first segment of the new frame, from 2 us into it
        const double miss = worst_mean(run, relock + 2e-6, std::min(relock + 18e-6, run.now()));
        c.check(!std::isnan(miss) && miss <= 100e3, format("the new frame's ramp misses by %.0f kHz", miss / 1e3));
        double division = 0.0;
        for (const DividerPeriod& period : run.loop().periods())
            if (period.t_start >= relock - 0.2e-6) {
                division = period.division;
                break;
            }
        const double start_miss = division * params.f_ref - f_new;
        c.check(std::abs(start_miss) < 1.5e6, format("the new frame starts %.1f MHz from f0", start_miss / 1e6));
        c.note(format("band %d -> %d, relock %.1f us after the frame end, search %s, codes in band %d %.0f to %.0f "
                      "with a local gain down to %.2f of the calibrated",
                      band_before, run.pins().band, (relock - t_wrap) * 1e6, searched >= 0.0 ? "ran" : "not run",
                      band_before, code_start, code_top, least));
        check_frame(c, run, relock, judge_wrap);
    }
}

// The lock flag judges window means of the integral code and the TDC's saturation (doc/datasheet.md).
// Locked at 4.24 GHz, current doublets into vp (+0.8 uA for 100 ns, then -0.8 uA, every 0.5 us for
// 6 us) move the 100 ns mean past 100 kHz, and the proportional path takes each back within a
// window, so the code's 128-cycle means stay within the detector's 50 kHz and the flag stays
// asserted. A current of 0.32 uA held for 4 us then puts about 150 kHz on the proportional path
// until the code takes it over: the detector sees that as unsteady windows, and the flag, which
// after its rise falls only on a loss of lock, stays asserted.
void flag_short_excursion(Tally& tally, const Params& params) {
    Case c(tally, "flag_short_excursion");
    Run run(params);
    const double enable_edge = start(run, 4.24e9);
    run.run(enable_edge + 40e-6, settled);
    if (!c.check(run.pins().locked, format("no lock; states %s", state_list(run, 0.0).c_str()))) return;

    const double window = 128 * run.period();
    const double t_first = run.now() + 3e-6;
    const double t_last = t_first + 6e-6;
    const double t_held = t_last + 3e-6;
    for (double t = t_first; t < t_last - 1e-9; t += 0.5e-6) {
        run.loop().disturb(t, t + 100e-9, 0.8e-6);
        run.loop().disturb(t + 100e-9, t + 200e-9, -0.8e-6);
    }
    run.loop().disturb(t_held, t_held + 4e-6, 0.32e-6);
    run.clear_marks();
    bool dropped = false, saturated = false;
    int unsteady_doublets = 0, unsteady_held = 0;
    run.run(t_held + 8e-6, [&](Run& r) {
        dropped = dropped || !r.pins().locked;
        const unsigned value = r.loop().read(reg_lockdet);
        saturated = saturated || (value & 8) != 0;
        const bool unsteady = (value & 7) < 3;
        if (unsteady && r.now() > t_first && r.now() < t_last + window) ++unsteady_doublets;
        if (unsteady && r.now() > t_held) ++unsteady_held;
        return false;
    });

    // the doublets as the 100 ns mean sees them
    double peak = 0.0;
    for (const WindowMean& mean : window_means(run.loop().periods(), params.f_ref, 100e-9, t_first))
        if (mean.t > t_first && mean.t < t_last) peak = std::max(peak, std::abs(mean.freq - mean.target));

    // the code's 128-cycle means, in output frequency at the calibrated K_fine
    const double kfine = frame_span / (run.loop().read(reg::kfine) / 256.0);
    auto worst_move = [&](double t_from, double t_to) {
        std::vector<double> means;
        double sum = 0.0;
        int used = 0;
        for (const CycleRecord& record : run.loop().records()) {
            if (record.t_ref < t_from || record.t_ref >= t_to) continue;
            sum += record.code;
            if (++used == 128) {
                means.push_back(sum / used);
                sum = 0.0;
                used = 0;
            }
        }
        double worst = 0.0;
        for (std::size_t i = 1; i < means.size(); ++i)
            worst = std::max(worst, std::abs(means[i] - means[i - 1]) * kfine);
        return worst;
    };
    const double move_doublets = worst_move(t_first - window, t_last + window);
    const double move_held = worst_move(t_held - window, t_held + 4e-6);

    c.check(peak > 100e3, format("the doublets moved the 100 ns mean by only %.0f kHz", peak / 1e3));
    c.check(move_doublets < 50e3 && unsteady_doublets == 0,
            format("with the doublets the code's window means moved by %.0f kHz, and the detector was unsteady for "
                   "%d cycles",
                   move_doublets / 1e3, unsteady_doublets));
    c.check(move_held > 50e3 && unsteady_held > 0,
            format("the held current moved the code's window means by %.0f kHz, and the detector was unsteady for "
                   "%d cycles",
                   move_held / 1e3, unsteady_held));
    c.check(!dropped && !run.lost_seen() && !saturated,
            format("the flag fell (%d), lock_lost %d, a window saturated (%d)", dropped, run.lost_seen(), saturated));
    c.note(format("doublets: 100 ns mean up to %.0f kHz off, code window means moved up to %.0f kHz; held current: "
                  "code window means moved up to %.0f kHz, detector unsteady for %d cycles; flag held throughout",
                  peak / 1e3, move_doublets / 1e3, move_held / 1e3, unsteady_held));
}

// Loss of lock from 20 MHz steps: re-close, then search, then cal_fail. A reference that runs slow
// by 20 MHz / f0 looks to the loop like the oscillator stepping up by 20 MHz. The delay grows by one
// step a cycle while the offset is on, and stays where it is when it goes off.
void loss_escalation(Tally& tally, const Params& params) {
    Case c(tally, "loss_escalation");
    Run run(params);
    const double enable_edge = start(run, 4.20e9);
    run.run(enable_edge + 40e-6, settled);
    if (!c.check(run.pins().locked, "no first lock")) return;

    const double per_cycle = 20e6 / 4.20e9 * run.period();
    bool offset = false;
    auto drive = [&](Run& r) {
        if (offset) r.loop().phase_step(0.0, per_cycle);
    };
    const std::array<int, 3> expected{close, search, fail};
    const std::array<const char*, 3> names{"CLOSE", "SEARCH", "FAIL"};
    for (std::size_t loss = 0; loss < 3; ++loss) {
        run.run(run.now() + 2e-6, [&](Run& r) {
            drive(r);
            return false;
        });
        offset = !offset;
        const double t_step = run.now();
        run.clear_marks();
        run.run(t_step + 15e-6, [&](Run& r) {
            drive(r);
            return r.lost_seen();
        });
        if (!c.check(run.lost_seen(), format("no loss of lock within 15 us of step %zu; states %s", loss + 1,
                                             state_list(run, t_step).c_str())))
            return;
        const double t_lost = run.now();
        run.run(t_lost + 0.1e-6, [&](Run& r) {
            drive(r);
            return false;
        });
        const int next = run.state();
        c.check(next == expected[loss], format("loss %zu went to %s, not %s", loss + 1, state_names[next], names[loss]));
        c.note(format("step %zu: loss %.2f us after it, then %s", loss + 1, (t_lost - t_step) * 1e6, state_names[next]));
        if (loss == 2) break;
        run.run(t_lost + 40e-6, [&](Run& r) {
            drive(r);
            return r.pins().locked || r.pins().cal_fail;
        });
        if (!c.check(run.pins().locked,
                     format("no lock after loss %zu; states %s", loss + 1, state_list(run, t_lost).c_str())))
            return;
        run.loop().write(run.now(), reg::status, 0x20);
    }
    run.run(run.now() + 5e-6, [&](Run& r) {
        drive(r);
        return false;
    });
    c.check(run.pins().cal_fail && !run.pins().locked && !run.pins().en_pump,
            format("after the third loss: cal_fail %d, locked %d, en_pump %d", run.pins().cal_fail, run.pins().locked,
                   run.pins().en_pump));
}

// Manual mode driven past the top and the bottom code: the DAC saturates and never wraps. The
// second-order requantizer puts the DAC 1 below to 2 above the code's integer part, so it may step
// by 3 there. Manual mode cancels the quantization from its first cycle, and the phase can move by
// up to 2 periods a cycle at 3.5 codes a period (the reset KFINE), so the bound is 10, while a wrap
// would step by about 255.
void rails(Tally& tally, const Params& params) {
    Case c(tally, "accumulator_rails");
    const Tuning tuning(params);
    struct Rail {
        int band;
        double f;
        double preload;
        bool top;
    };
    for (const Rail& rail : {Rail{0, tuning.frequency(0, 262.0), 246.0, true},
                             Rail{15, tuning.frequency(15, -8.0), 10.0, false}}) {
        Presets presets;
        presets.band = rail.band;
        presets.code = rail.preload;
        presets.word = word_for(rail.f, params.f_ref);
        Loop loop(params, presets);
        loop.run_until(8e-6);
        double extreme = rail.top ? 0.0 : 256.0;
        int worst_jump = 0, beyond = 0;
        const auto& records = loop.records();
        for (std::size_t i = 1; i < records.size(); ++i) {
            const CycleRecord& now = records[i];
            extreme = rail.top ? std::max(extreme, now.code) : std::min(extreme, now.code);
            const bool at_rail = rail.top ? now.code > 250.0 : now.code < 5.0;
            if (!at_rail) continue;
            ++beyond;
            worst_jump = std::max(worst_jump, std::abs(now.dac - records[i - 1].dac));
        }
        const char* side = rail.top ? "top" : "bottom";
        c.check(beyond > 100, format("%s: the code reached only %.2f", side, extreme));
        c.check(worst_jump <= 10, format("%s: the DAC jumped by %d codes at the rail", side, worst_jump));
        c.note(format("%s: code reached %.2f, %d cycles past %s, largest DAC step %d", side, extreme, beyond,
                      rail.top ? "250" : "5", worst_jump));
    }
}

// COUNT against the model's own clk_div rate, over windows of 64, 128 or 256 cycles
void check_counts(Case& c, Run& run, const std::vector<std::pair<double, unsigned>>& counts, double& fastest) {
    const auto& periods = run.loop().periods();
    for (const auto& [t, count] : counts) {
        // clk_div rate over the 2 us before the reading
        int edges = 0;
        double first = -1.0, last = 0.0;
        for (const DividerPeriod& period : periods) {
            if (period.t_end > t - 0.05e-6 || period.t_start < t - 0.45e-6) continue;
            if (first < 0.0) first = period.t_start;
            last = period.t_end;
            ++edges;
        }
        if (edges < 10) continue;
        const double rate = edges / (last - first);
        fastest = std::max(fastest, rate);
        double best = 1e9;
        for (int window : {64, 128, 256})
            best = std::min(best, std::abs(count - window * rate * run.period()));
        c.check(best <= 1.5, format("COUNT %u at %.2f us is %.1f edges off a window at %.1f MHz", count, t * 1e6, best,
                                    rate / 1e6));
    }
}

// clk_div at 161 and 182 MHz during the search, with the oscillator shifted up
void fast_divider(Tally& tally, const Params& params) {
    const Tuning tuning(params);
    for (double rate : {161e6, 182e6}) {
        Case c(tally, format("clk_div_%.0f", rate / 1e6));
        const double offset = 28.0 * rate - tuning.frequency(8, 128.0);
        Run run(shifted(params, offset));
        const double enable_edge = start(run, 4.20e9);
        std::vector<std::pair<double, unsigned>> counts;
        unsigned last = 0;
        run.run(enable_edge + 60e-6, [&](Run& r) {
            const unsigned count = r.loop().read(reg::count);
            if (count != last) counts.emplace_back(r.now(), count);
            last = count;
            return settled(r);
        });
        double fastest = 0.0;
        check_counts(c, run, counts, fastest);
        c.check(fastest >= rate * 0.995, format("clk_div reached only %.1f MHz", fastest / 1e6));
        const Tuning moved(run.params());
        bool holds = false;
        for (int band = 0; band < band_count; ++band)
            holds = holds || (moved.code(band, 4.20e9) >= code_low && moved.code(band, 4.315e9) <= code_high);
        if (holds) {
            c.check(run.pins().locked, format("no lock; states %s", state_list(run, 0.0).c_str()));
            if (run.pins().locked) {
                const double miss = miss_at(run, run.last_lock_rise());
                c.check(std::abs(miss) <= flag_limit, format("100 ns mean %.0f kHz off at the flag", miss / 1e3));
            }
        } else {
            c.check(run.pins().cal_fail && !run.lock_seen(),
                    format("no band holds the frame, yet cal_fail %d, lock seen %d", run.pins().cal_fail,
                           run.lock_seen()));
        }
        c.note(format("%zu counts read, clk_div up to %.1f MHz, ends in %s", counts.size(), fastest / 1e6,
                      state_names[run.state()]));
    }
}

// Reset in the middle of the band search and of a frame: defaults come back and a cold start locks.
void resets(Tally& tally, const Params& params) {
    for (bool in_frame : {false, true}) {
        Case c(tally, in_frame ? "reset_in_frame" : "reset_in_search");
        Run run(params);
        double t_reset = 0.0;
        if (in_frame) {
            const double t_chirp = lock_and_chirp(c, run, 4.24e9);
            if (t_chirp < 0.0) return;
            t_reset = t_chirp + 2.4 * segment_time + 3.3e-9;
        } else {
            start(run, 4.24e9);
            run.run(15e-6, [](Run& r) { return r.state() == search; });
            t_reset = run.now() + 1.7e-6 + 2.1e-9;
        }
        const int state_before = [&] {
            run.run(t_reset);
            return run.state();
        }();
        run.loop().reset(t_reset);
        run.run(t_reset + 0.1e-6);
        const Pins pins = run.pins();
        const unsigned ctrl_read = run.loop().read(reg::ctrl);
        const unsigned f0_low = run.loop().read(reg::f0_lo), f0_high = run.loop().read(reg::f0_hi);
        c.check(!pins.en_bias && !pins.en_ldo && !pins.en_vco && !pins.en_pump && !pins.locked && !pins.cal_fail,
                "an enable or status pin stayed high through reset");
        c.check(run.status() == 0x0800 && ctrl_read == 0 && f0_low == 0 && f0_high == 0x1c,
                format("after reset STATUS %04x, CTRL %04x, F0 %04x%04x", run.status(), ctrl_read, f0_high, f0_low));

        // a new cold start
        const double t_again = run.now() + 1e-6;
        run.write_f0(t_again, word_for(4.24e9, params.f_ref));
        run.loop().write(t_again + 0.05e-6, reg::ctrl, ctrl::enable);
        const double enable_edge = run.edge_after(t_again + 0.05e-6);
        run.clear_marks();
        run.run(enable_edge + 40e-6, settled);
        check_cold(c, run, 4.24e9, enable_edge, Expect{});
        c.note(format("reset in %s", state_names[state_before]));
    }
}

// F0 outside 4.20 to 4.28 GHz is refused, also while locked
void f0_range(Tally& tally, const Params& params) {
    Case c(tally, "f0_out_of_range");
    Run run(params);
    const double enable_edge = start(run, 4.24e9);
    run.run(enable_edge + 40e-6, settled);
    if (!c.check(run.pins().locked, "no lock at 4.24 GHz")) return;
    const unsigned band = static_cast<unsigned>(run.pins().band);
    const std::uint32_t word = word_for(4.24e9, params.f_ref);
    double t = run.now() + 0.1e-6;
    for (double f : {4.30e9, 4.19e9, 4.2801e9}) {
        run.write_f0(t, word_for(f, params.f_ref));
        run.run(t + 0.1e-6);
        const unsigned low = run.loop().read(reg::f0_lo), high = run.loop().read(reg::f0_hi);
        c.check((run.status() & 0x80) != 0, format("%.4f GHz: STATUS.error not set", f / 1e9));
        c.check((high << 16 | low) == word, format("%.4f GHz: F0 reads %05x", f / 1e9, high << 16 | low));
        run.loop().write(run.now(), reg::status, 0x80);
        run.run(run.now() + 0.05e-6);
        c.check((run.status() & 0x80) == 0, "STATUS.error did not clear");
        t = run.now() + 0.05e-6;
    }
    run.run(run.now() + 10e-6);
    c.check(run.state() == locked && run.pins().locked && static_cast<unsigned>(run.pins().band) == band,
            format("a refused write moved the loop: state %s, band %d", state_names[run.state()], run.pins().band));

    // both ends are legal
    for (double f : {4.20e9, 4.28e9}) {
        const std::uint32_t edge = word_for(f, params.f_ref);
        run.write_f0(run.now(), edge);
        run.run(run.now() + 0.1e-6);
        const unsigned low = run.loop().read(reg::f0_lo), high = run.loop().read(reg::f0_hi);
        c.check((high << 16 | low) == edge && (run.status() & 0x80) == 0,
                format("%.2f GHz (word %u) was refused", f / 1e9, edge));
    }
}

// Icarus reset test, as make logic-reset runs it
int reset_test() {
    namespace fs = std::filesystem;
    const char* signoff_dir = std::getenv("SIGNOFF_DIR");
    const fs::path work = signoff_dir ? fs::path(signoff_dir) / "logic_reset" : fs::path("build/logic_reset");
    fs::create_directories(work);
    std::vector<std::string> sources;
    for (const auto& entry : fs::directory_iterator("rtl"))
        if (entry.path().extension() == ".sv") sources.push_back(entry.path().string());
    std::sort(sources.begin(), sources.end());
    if (sources.empty()) throw std::runtime_error("no rtl/*.sv in " + fs::current_path().string());

    const std::string image = (work / "reset.vvp").string();
    const std::string log = (work / "reset.log").string();
    std::string compile = "iverilog -g2012 -I tests/rtl -s jc_logic_reset_tb -o '" + image + "'";
    for (const auto& source : sources) compile += " '" + source + "'";
    compile += " tests/rtl/jc_logic_reset_tb.sv > '" + (work / "compile.log").string() + "' 2>&1";
    if (std::system(compile.c_str()) != 0)
        throw std::runtime_error("the reset test did not compile (iverilog missing or an error), see " +
                                 (work / "compile.log").string());
    const std::string simulate = "vvp -n '" + image + "' > '" + log + "' 2>&1";
    const int status = std::system(simulate.c_str());

    std::ifstream in(log);
    std::string line;
    int unknowns = -1;
    bool verdict = false;
    while (std::getline(in, line)) {
        if (line.rfind("reset_unknowns = ", 0) == 0) unknowns = std::stoi(line.substr(17));
        if (line.rfind("PASS logic_reset", 0) == 0 || line.rfind("FAIL logic_reset", 0) == 0) verdict = true;
        if (line.rfind("FAIL", 0) == 0) std::fprintf(stderr, "reset test: %s\n", line.c_str());
    }
    if (unknowns < 0 || !verdict)
        throw std::runtime_error("the reset test printed no reset_unknowns or no verdict (vvp status " +
                                 std::to_string(status) + "), see " + log);
    return unknowns;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: jclogic PARAMS\n");
        return 2;
    }
    try {
        const Params params = read_params(argv[1]);
        const std::clock_t begin = std::clock();
        Tally tally;

        // An error in one suite fails its case and the bench goes on with the next suite.
        auto guarded = [&](const char* suite, const std::function<void()>& run) {
            try {
                run();
            } catch (const std::exception& error) {
                std::fprintf(stderr, "miss %s: stopped by an error: %s\n", suite, error.what());
            }
        };
        guarded("nominal_slope", [&] { nominal_slope(tally, params); });
        guarded("cold_starts", [&] { cold_starts(tally, params); });
        guarded("calibration_fails", [&] { calibration_fails(tally, params); });
        guarded("late_oscillator", [&] { late_oscillator(tally, params); });
        guarded("fine_gain_off", [&] { fine_gain_off(tally, params); });
        guarded("search_sweep", [&] { search_sweep(tally, params); });
        guarded("band_retry", [&] { band_retry(tally, params); });
        guarded("frame_write", [&] {
            frame_write(tally, params, "frame_write_inside", 4.20e9, 4.21e9);
            frame_write(tally, params, "frame_write_80mhz", 4.20e9, 4.28e9);
            // At 0.6 of the fitted fine curve the band of the 4.20 GHz frame would need codes past
            // 300 for the 4.28 GHz frame, so the write must search again. That curve lies beyond the
            // K_fine range of the corners and the layout: no band holds the frame on its steep part,
            // and the ramp after the wrap is reported but not judged (doc/sequencer.md).
            frame_write(tally, fine_gain(params, 0.6), "frame_write_80mhz_refit", 4.20e9, 4.28e9, false);
        });
        guarded("ramp_lock", [&] { ramp_lock(tally, params); });
        guarded("flag_short_excursion", [&] { flag_short_excursion(tally, params); });
        guarded("loss_escalation", [&] { loss_escalation(tally, params); });
        guarded("rails", [&] { rails(tally, params); });
        guarded("fast_divider", [&] { fast_divider(tally, params); });
        guarded("resets", [&] { resets(tally, params); });
        guarded("f0_range", [&] { f0_range(tally, params); });

        const int unknowns = reset_test();
        std::printf("model runs took %.1f CPU s\n", static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC);
        std::printf("failures = %d\n", tally.failures);
        std::printf("cases = %d\n", tally.cases);
        std::printf("reset_unknowns = %d\n", unknowns);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "jclogic: %s\n", error.what());
        return 1;
    }
    return 0;
}
