// jcmodel: the specification's model rows at one corner, and step traces for the agreement runs
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "figures.hpp"
#include "loop.hpp"
#include "params.hpp"

using namespace jc::model;

namespace {

const std::vector<double> frame_starts{4.20e9, 4.24e9, 4.28e9};
constexpr double frame_span = 115e6;
constexpr double window_short = 100e-9;
constexpr double frequency_limit = 100e3;
constexpr double relock_tail = 2e-6;
constexpr double segment_time = 20e-6;
constexpr double frame_time = 8 * segment_time;
constexpr double pm_amplitude = 20e-12;
constexpr double lock_timeout = 80e-6;
constexpr double hold_time = 2.5e-6;
constexpr double wander_skip = 0.5e-6;
constexpr double manual_settle = 6e-6;

// The lock sweep: cold starts at every f0 from 4.20 to 4.28 GHz in 0.5 MHz steps, each at ten
// phases of the divider against clk_ref at the band search's first count.
constexpr double sweep_from = 4.20e9;
constexpr double sweep_to = 4.28e9;
constexpr double sweep_step = 0.5e6;
constexpr int sweep_phases = 10;

// The next jump's code step reaches the DAC five cycles ahead of its division step, so the
// oscillator starts to move before the boundary. A segment is judged up to eight cycles before it.
constexpr int lead_cycles = 8;

double simulated = 0.0;

// A figure that the run cannot give because of the design (no lock, no jump), not the model
struct Unmeasured : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void print_figure(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

std::string ghz(double f) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f GHz", f / 1e9);
    return text;
}

// gains and codes as the sequencer left them, code and K_fine in DAC LSB
struct Calibration {
    int band = 0;
    int icp = 0, m = 0, g = 0;
    double kfine = 0.0;
    double code = 0.0;
};

struct ColdRun {
    double f0 = 0.0;
    std::string failure;
    double t_enable = 0.0;
    double lock_time = -1.0;    // enable to the flag
    double flag_error = 0.0;    // 100 ns mean at the flag less its target
    double lock_figure = -1.0;  // the flag, or later where the mean is not yet within 100 kHz there
    double wander_f0 = 0.0;
    Calibration calibration;

    double t_chirp = 0.0;
    std::vector<double> boundaries;  // chirp start, jumps and wraps
    std::vector<int> frame_of;       // frame of each boundary, from 1
    std::vector<bool> is_jump;
    std::vector<DividerPeriod> periods;
    double t_end = 0.0;

    // manual run with the calibrated gains after the frames
    double manual_f = 0.0;
    std::string manual_failure;
    double wander_manual = -1.0;
    std::vector<Response> sweep;
};

void write_word(Loop& loop, double t, unsigned low_addr, unsigned high_addr, std::uint32_t word) {
    loop.write(t, low_addr, word & 0xffff);
    loop.write(t, high_addr, word >> 16 & 0x1f);
}

double peak_error(const std::vector<WindowMean>& means, double t_from, double t_to) {
    double most = 0.0;
    int used = 0;
    for (const WindowMean& mean : means)
        if (mean.t >= t_from && mean.t < t_to) {
            most = std::max(most, std::abs(mean.freq - mean.target));
            ++used;
        }
    if (used < 100) throw std::runtime_error("fewer than 100 window means between two times");
    return most;
}

Calibration read_calibration(Loop& loop, double t_from) {
    Calibration calibration;
    const unsigned trim = loop.read(reg::trim);
    calibration.m = static_cast<int>(trim & 7);
    calibration.g = static_cast<int>(trim >> 3 & 7);
    calibration.icp = static_cast<int>(trim >> 6 & 7);
    calibration.band = static_cast<int>(loop.read(reg::status) >> 8 & 15);
    calibration.kfine = loop.read(reg::kfine) / 256.0;
    double sum = 0.0;
    int used = 0;
    for (const CycleRecord& record : loop.records())
        if (record.t_ref >= t_from) {
            sum += record.code;
            ++used;
        }
    if (used == 0) throw std::runtime_error("no cycle records to average the code over");
    calibration.code = sum / used;
    return calibration;
}

// The manual registers take the calibrated band and gains, and CTRL.manual closes the loop at the
// given code and word at once. KFINE stays as calibrated, and with it the quantization cancelling.
void go_manual(Loop& loop, const Params& params, const Calibration& calibration, double code, double f) {
    const double t = loop.now() + 0.05e-6;
    const std::uint32_t word = word_for(f, params.f_ref);
    const unsigned gain = static_cast<unsigned>(calibration.icp << 6 | calibration.g << 3 | calibration.m);
    loop.write(t, reg::man_band, static_cast<unsigned>(calibration.band));
    loop.write(t, reg::man_code, static_cast<unsigned>(std::lround(code * 256.0)) & 0xffff);
    loop.write(t, reg::man_gain, gain);
    write_word(loop, t, reg::word_lo, reg::word_hi, word);
    loop.write(t, reg::ctrl, ctrl::enable | ctrl::manual);
    loop.run_until(t + manual_settle);
    const double give_up = loop.now() + 20e-6;
    while (!loop.pins().locked && loop.now() < give_up) loop.run_until(loop.now() + 0.5e-6);
    if (!loop.pins().locked) throw Unmeasured("no lock in manual mode at " + ghz(f) + " with the calibrated gains");
}

std::vector<Response> modulation_sweep(Loop& loop) {
    const std::vector<double> tones{0.05e6, 0.08e6, 0.12e6, 0.18e6, 0.25e6, 0.35e6, 0.5e6, 0.7e6, 1.0e6, 1.3e6,
                                    1.6e6, 2.0e6, 2.4e6, 2.8e6, 3.3e6, 4.0e6, 5.0e6, 6.5e6, 8.0e6};
    double t = loop.now() + 0.1e-6;
    std::vector<Response> sweep;
    for (double tone : tones) {
        const double settle = std::ceil(std::max(2e-6, 2.0 / tone) * tone) / tone;
        // Twelve microseconds average out the in-lock wander, which is a few picoseconds of phase.
        const double measure = std::ceil(std::max(12e-6, 3.0 / tone) * tone) / tone;
        loop.modulate(t, pm_amplitude, tone);
        loop.run_until(t + settle + measure + 2 * loop.reference_period());
        sweep.push_back(modulation_response(loop.records(), tone, pm_amplitude, t, t + settle, t + settle + measure));
        t += settle + measure;
    }
    loop.modulate(t, 0.0, 0.0);
    return sweep;
}

void find_boundaries(ColdRun& run, const Loop& loop, const Params& params) {
    run.boundaries.push_back(run.t_chirp);
    run.frame_of.push_back(1);
    run.is_jump.push_back(false);
    int frame = 1;
    const auto& periods = loop.periods();
    const double jump = 5e6 / params.f_ref;
    for (std::size_t j = 1; j < periods.size(); ++j) {
        if (periods[j].t_start < run.t_chirp) continue;
        const double step = periods[j].division - periods[j - 1].division;
        if (std::abs(step - jump) < 0.3 * jump) {
            run.boundaries.push_back(periods[j].t_start);
            run.frame_of.push_back(frame);
            run.is_jump.push_back(true);
        } else if (step < -1e-3) {
            // Ramps only rise, so a fall is the wrap. It slews over many periods, and its first
            // period marks it.
            if (!run.is_jump.back() && run.boundaries.back() > periods[j].t_start - 2e-6) continue;
            ++frame;
            run.boundaries.push_back(periods[j].t_start);
            run.frame_of.push_back(frame);
            run.is_jump.push_back(false);
        }
    }
}

// Enable at f0 from cold, on to the lock flag and a hold of hold_time at f0. Fills the run's
// failure, or its lock figures and wander; the calibration is read only when asked.
void lock_from_cold(ColdRun& run, Loop& loop, double f0, bool calibration) {
    const Params& params = loop.params();
    run.f0 = f0;
    const double period = loop.reference_period();
    write_word(loop, 0.05e-6, reg::f0_lo, reg::f0_hi, word_for(f0, params.f_ref));
    run.t_enable = 0.1e-6;
    loop.write(run.t_enable, reg::ctrl, ctrl::enable);
    const double enable_edge = std::ceil(run.t_enable / period - 1e-9) * period;

    while (loop.locked_at() < 0.0 && loop.now() < lock_timeout && !loop.pins().cal_fail)
        loop.run_until(loop.now() + 0.5e-6);
    if (loop.locked_at() < 0.0) {
        run.failure = loop.pins().cal_fail ? "the cold start at " + ghz(f0) + " ends in cal_fail"
                                           : "the cold start at " + ghz(f0) + " gives no lock flag in 80 us";
        return;
    }
    const double flag = loop.locked_at();
    run.lock_time = flag - enable_edge;

    // hold at f0: the frequency at the flag, and the wander in lock
    loop.run_until(flag + hold_time);
    const auto means = window_means(loop.periods(), params.f_ref, window_short, flag - 0.2e-6);
    const WindowMean* at_flag = nullptr;
    for (const WindowMean& mean : means)
        if (mean.t <= flag) at_flag = &mean;
    if (!at_flag) throw std::runtime_error("no divider edge before the lock flag");
    run.flag_error = at_flag->freq - at_flag->target;
    run.lock_figure = std::max(flag, last_miss(means, flag, flag + hold_time, frequency_limit)) - enable_edge;
    run.wander_f0 = peak_error(means, flag + wander_skip, flag + hold_time);
    if (calibration) run.calibration = read_calibration(loop, flag + hold_time - 128 * period);
}

// Cold start, a hold at f0 and the frames, then a manual run at f0 + manual_offset with the
// calibrated gains (none for a negative offset), with the modulation sweep there when asked.
ColdRun cold_start(const Params& params, double f0, int frames, double manual_offset, bool sweep) {
    ColdRun run;
    Loop loop(params);
    lock_from_cold(run, loop, f0, true);
    if (!run.failure.empty()) {
        simulated += loop.now();
        return run;
    }

    if (frames > 0) {
        run.t_chirp = loop.now() + 0.1e-6;
        loop.write(run.t_chirp, reg::ctrl, ctrl::enable | ctrl::chirp);
        loop.run_until(run.t_chirp + frames * frame_time + 2e-6);
        find_boundaries(run, loop, params);
    }
    run.periods = loop.periods();
    run.t_end = loop.now();

    if (manual_offset >= 0.0) {
        const Calibration& calibration = run.calibration;
        run.manual_f = f0 + manual_offset;
        try {
            go_manual(loop, params, calibration, calibration.code + calibration.kfine * manual_offset / frame_span,
                      run.manual_f);
            const double t0 = loop.now();
            loop.run_until(t0 + hold_time);
            run.wander_manual = peak_error(window_means(loop.periods(), params.f_ref, window_short, t0),
                                           t0 + wander_skip, t0 + hold_time);
            if (sweep) run.sweep = modulation_sweep(loop);
        } catch (const Unmeasured& error) {
            run.manual_failure = error.what();
        }
    }
    simulated += loop.now();
    return run;
}

// The slowest lock of the sweep, with the slowest few and how many starts took over 20 us on stderr
double lock_sweep(const Params& params) {
    std::vector<StartResult> starts;
    const int f0_count = static_cast<int>(std::lround((sweep_to - sweep_from) / sweep_step)) + 1;
    for (int i = 0; i < f0_count; ++i) {
        const double f0 = sweep_from + i * sweep_step;
        for (double offset : search_phase_offsets(params, f0, sweep_phases)) {
            Params shifted = params;
            shifted.vco_start += offset;
            Loop loop(shifted);
            ColdRun run;
            lock_from_cold(run, loop, f0, false);
            simulated += loop.now();
            starts.push_back({f0, offset, run.lock_figure, run.failure});
        }
    }
    int failed = 0;
    for (const StartResult& start : starts)
        if (!start.failure.empty() && ++failed <= 10)
            std::fprintf(stderr, "lock sweep: %s with the start-up %.2f ns later\n", start.failure.c_str(),
                         start.phase * 1e9);
    if (failed > 0) throw Unmeasured(std::to_string(failed) + " of " + std::to_string(starts.size()) +
                                     " cold starts of the sweep did not lock");

    const StartResult& slowest = slowest_start(starts);
    std::vector<const StartResult*> order;
    int over = 0;
    for (const StartResult& start : starts) {
        order.push_back(&start);
        if (start.lock > 20e-6) ++over;
    }
    std::sort(order.begin(), order.end(), [](const StartResult* a, const StartResult* b) { return a->lock > b->lock; });
    std::fprintf(stderr, "lock sweep: %zu cold starts (%d f0 from %s to %s, %d phases), %d lock after more than 20 us\n",
                 starts.size(), f0_count, ghz(sweep_from).c_str(), ghz(sweep_to).c_str(), sweep_phases, over);
    for (std::size_t k = 0; k < order.size() && k < 5; ++k)
        std::fprintf(stderr, "lock sweep: %.2f us at f0 %.4f GHz with the start-up %.2f ns later\n",
                     order[k]->lock * 1e6, order[k]->f0 / 1e9, order[k]->phase * 1e9);
    return slowest.lock;
}

double segment_end(const ColdRun& run, std::size_t i, double period) {
    return i + 1 < run.boundaries.size() ? run.boundaries[i + 1] - lead_cycles * period : run.t_end;
}

// The time after each jump from which the 100 ns mean stays within 100 kHz, the worst. A jump
// whose mean is not within 100 kHz over the last 2 us of its segment gives its last miss, so the
// figure then shows how late in the segment the mean still strays.
double worst_relock(const Params& params, const ColdRun& run, int frame_wanted) {
    const double period = 1.0 / params.f_ref;
    const auto means = window_means(run.periods, params.f_ref, window_short, run.t_chirp);
    double worst = -1.0;
    std::string list;
    for (std::size_t i = 0; i < run.boundaries.size(); ++i) {
        if (!run.is_jump[i] || run.frame_of[i] != frame_wanted) continue;
        const double t_jump = run.boundaries[i];
        const double t_end = segment_end(run, i, period);
        const double last = last_miss(means, t_jump, t_end, frequency_limit);
        if (t_end - last < relock_tail) {
            double miss = 0.0;
            for (const WindowMean& mean : means)
                if (mean.t >= t_end - relock_tail && mean.t < t_end) miss = std::max(miss, std::abs(mean.freq - mean.target));
            std::fprintf(stderr,
                         "after the jump at %.2f us (f0 %s, frame %d) the 100 ns mean is not within 100 kHz over the "
                         "last 2 us of the segment; it misses by up to %.0f kHz there\n",
                         t_jump * 1e6, ghz(run.f0).c_str(), frame_wanted, miss / 1e3);
        }
        worst = std::max(worst, last - t_jump);
        char text[16];
        std::snprintf(text, sizeof text, " %.2f", (last - t_jump) * 1e6);
        list += text;
    }
    if (worst < 0.0) throw Unmeasured("no 5 MHz jump found in frame " + std::to_string(frame_wanted));
    std::fprintf(stderr, "relock at f0 %s, frame %d, us:%s\n", ghz(run.f0).c_str(), frame_wanted, list.c_str());
    return worst;
}

double chirp_rms(const Params& params, const ColdRun& run) {
    const double period = 1.0 / params.f_ref;
    double sum = 0.0;
    int windows = 0;
    const auto& periods = run.periods;
    for (std::size_t i = 0; i + 1 < run.boundaries.size(); ++i) {
        if (run.frame_of[i] > 2) continue;
        const double t_end = segment_end(run, i, period);
        for (double t0 = run.boundaries[i] + 2e-6; t0 + 1e-6 <= t_end; t0 += 1e-6) {
            double counts = 0.0, divisions = 0.0, first = -1.0, last = 0.0;
            int used = 0;
            for (const DividerPeriod& divider : periods)
                if (divider.t_start >= t0 && divider.t_end <= t0 + 1e-6) {
                    if (first < 0.0) first = divider.t_start;
                    last = divider.t_end;
                    counts += divider.count;
                    divisions += divider.division;
                    ++used;
                }
            if (used < 100) throw std::runtime_error("a 1 us chirp window holds fewer than 100 divider periods");
            const double error = counts / (last - first) - divisions / used * params.f_ref;
            sum += error * error;
            ++windows;
        }
    }
    if (windows < 100) throw Unmeasured("fewer than 100 chirp windows over two frames");
    return std::sqrt(sum / windows);
}

int trace_mode(const Params& params, const std::string& scenario_path, const std::string& out_path) {
    const TraceScenario scenario = read_trace_scenario(scenario_path, params);
    const std::clock_t start = std::clock();
    std::vector<DividerPeriod> periods;
    const auto points = run_trace(params, scenario, &periods);
    std::ofstream out(out_path);
    if (!out) throw std::runtime_error(out_path + ": cannot write the trace");
    write_trace(out, scenario, params.corner, points);
    if (!out) throw std::runtime_error(out_path + ": write failed");

    // the divider periods beside the trace, for the wander in lock
    const std::string periods_path = out_path + ".periods";
    std::ofstream periods_out(periods_path);
    if (!periods_out) throw std::runtime_error(periods_path + ": cannot write the divider periods");
    write_periods(periods_out, params.corner, periods);
    if (!periods_out) throw std::runtime_error(periods_path + ": write failed");
    std::fprintf(stderr, "trace of %zu cycles in %.2f CPU s\n", points.size(),
                 double(std::clock() - start) / CLOCKS_PER_SEC);
    return 0;
}

// Rows that the design misses are printed with their figures. A row that cannot be measured
// (no lock, no jump) is explained on stderr and left out, so that sign-off finds it missing.
// The exit status is 1 only when the model itself could not run.
int rows(const Params& params) {
    const std::clock_t start = std::clock();
    std::vector<ColdRun> runs;
    for (double f0 : frame_starts) {
        // the frame's lowest segment is measured from the lowest f0 and its highest from the highest
        const bool low = f0 == frame_starts.front();
        const bool high = f0 == frame_starts.back();
        runs.push_back(cold_start(params, f0, 2, low ? 0.0 : high ? frame_span : -1.0, low || high));
        const ColdRun& run = runs.back();
        if (!run.failure.empty()) {
            std::fprintf(stderr, "jcmodel: %s\n", run.failure.c_str());
            continue;
        }
        const Calibration& c = run.calibration;
        std::fprintf(stderr,
                     "f0 %s: lock flag %.2f us after enable, 100 ns mean %+.0f kHz there; band %d, icp %d, m %d, "
                     "g %d, K_fine %.3f MHz/LSB, code %.2f\n",
                     ghz(run.f0).c_str(), run.lock_time * 1e6, run.flag_error / 1e3, c.band, c.icp, c.m, c.g,
                     frame_span / 1e6 / c.kfine, c.code);
    }

    auto all_locked = [&] {
        for (const ColdRun& run : runs)
            if (!run.failure.empty()) throw Unmeasured("a cold start did not lock");
    };
    auto row = [&](const char* what, const std::function<void()>& body) {
        try {
            body();
        } catch (const Unmeasured& error) {
            std::fprintf(stderr, "jcmodel: no figure for %s: %s\n", what, error.what());
        }
    };
    auto worst_of = [&](const char* name, double scale, const std::function<double(const ColdRun&)>& figure) {
        row(name, [&] {
            all_locked();
            double worst = 0.0;
            for (const ColdRun& run : runs) worst = std::max(worst, figure(run));
            print_figure(name, worst * scale);
        });
    };

    worst_of("lock_us", 1e6, [](const ColdRun& run) { return run.lock_figure; });
    row("lock_sweep_us", [&] { print_figure("lock_sweep_us", lock_sweep(params) * 1e6); });
    worst_of("lock_flag_error_khz", 1e-3, [](const ColdRun& run) { return std::abs(run.flag_error); });
    worst_of("relock_us", 1e6, [&](const ColdRun& run) { return worst_relock(params, run, 1); });
    worst_of("relock_reload_us", 1e6, [&](const ColdRun& run) { return worst_relock(params, run, 2); });
    worst_of("chirp_rms_khz", 1e-3, [&](const ColdRun& run) { return chirp_rms(params, run); });

    // only the lowest and highest f0 carry a sweep, so a start between them that fails leaves these rows
    row("bw_mhz and peaking_db", [&] {
        double chosen = -1.0, margin_least = 1e30, peak = -1e9;
        for (const ColdRun& run : runs) {
            if (run.f0 != frame_starts.front() && run.f0 != frame_starts.back()) continue;
            if (!run.failure.empty()) throw Unmeasured(run.failure);
            if (!run.manual_failure.empty()) throw Unmeasured(run.manual_failure);
            if (run.sweep.empty()) throw std::runtime_error("no modulation sweep in the run at " + ghz(run.f0));
            for (const Response& point : run.sweep)
                std::fprintf(stderr, "response at %s: %6.3f MHz %7.2f dB %7.1f deg\n", ghz(run.manual_f).c_str(),
                             point.frequency / 1e6, point.gain_db, point.phase_deg);
            const double bw = bandwidth(run.sweep);
            if (bw < 0.0) throw Unmeasured("the response never falls 3 dB below its low-frequency gain");
            const double margin = std::min(bw - 1.5e6, 3.0e6 - bw);
            if (margin < margin_least) {
                margin_least = margin;
                chosen = bw;
            }
            peak = std::max(peak, peaking(run.sweep));
        }
        print_figure("bw_mhz", chosen / 1e6);
        print_figure("peaking_db", peak);
    });

    worst_of("lock_wander_khz", 1e-3, [](const ColdRun& run) {
        if (!run.manual_failure.empty()) throw Unmeasured(run.manual_failure);
        std::fprintf(stderr, "wander at f0 %s: %.0f kHz", ghz(run.f0).c_str(), run.wander_f0 / 1e3);
        if (run.wander_manual >= 0.0)
            std::fprintf(stderr, ", at %s in manual mode: %.0f kHz", ghz(run.manual_f).c_str(), run.wander_manual / 1e3);
        std::fprintf(stderr, "\n");
        return std::max(run.wander_f0, run.wander_manual);
    });

    const double cpu = double(std::clock() - start) / CLOCKS_PER_SEC;
    print_figure("model_speed_us_per_cpu_s", simulated * 1e6 / std::max(cpu, 1e-6));
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc == 2) return rows(read_params(argv[1]));
        if (argc == 5 && std::string(argv[2]) == "--trace") return trace_mode(read_params(argv[1]), argv[3], argv[4]);
        std::fprintf(stderr, "usage: jcmodel PARAMS\n       jcmodel PARAMS --trace SCENARIO OUT\n");
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "jcmodel: %s\n", error.what());
        return 1;
    }
}
