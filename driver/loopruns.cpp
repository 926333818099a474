// The loop bench: settling runs with the behavioural oscillator and divider fitted at the corner, ten
// reference cycles on transistors alone, and the whole transistor loop as a recorded target.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

#include "fitmath.hpp"
#include "jcmeas.hpp"
#include "jobs.hpp"
#include "modelfit.hpp"
#include "oscfit.hpp"
#include "replay.hpp"
#include "spice.hpp"

namespace jc {

namespace {

constexpr double f_ref = 150e6;
constexpr double t_ref = 1.0 / f_ref;
constexpr int word_start = 1878699;           // 28.6667 in 5.16, 4.30 GHz
constexpr int word_step = 2185;               // 1/30, so 5 MHz at the output
constexpr double rp_icp = 1.25;                // V, R_p times the nominal I_cp
constexpr double tdc_full_scale = 0.151;       // rad at the reference, 160 ps
constexpr double phase_step = 30e-12;
constexpr double ref_amplitude = 0.3;
constexpr int window = 64;
constexpr double start_pulse = 3e-9;

// Every step comes at this reference cycle, once the start-up transient has settled and with 64
// settled cycles before it for the traces' reference. The phase step's run goes on in lock for its
// lock figures and wander, which the 100 ns mean shows settled from about 90 cycles after the step.
constexpr int step_cycle = 90;
// The logic's wrapper has WORD_HI sampled on this reference edge (counted from 0, as step_cycle
// counts from 1), two cycles ahead of the word's step, and the model's scenario writes it on the
// same edge. Both word-step traces start there.
constexpr int word_write_edge = step_cycle - 3;
constexpr int trace_cycles = 160;
constexpr int lock_cycles_after_phase = 255;
constexpr double after_word_step = 1.2e-6;
constexpr double beh_div_delay = 400e-12;

// the transistor run: ten cycles from the first reference edge, and half a period for the last edge
constexpr double transistor_cycles = 10.5;

double division(int word) { return word / 65536.0; }

// Notes go to stderr and to progress.txt in the run folder, which make loop shows while sign-off runs.
std::string progress_path;
std::mutex progress_lock;

void note(const std::string& text) {
    std::lock_guard<std::mutex> hold(progress_lock);
    std::fprintf(stderr, "%s\n", text.c_str());
    if (progress_path.empty()) return;
    std::ofstream out(progress_path, std::ios::app);
    out << text << "\n";
}

void print_figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

// ---- parallel runs ----

// Threads start every independent run of the bench; run_spice holds each ngspice run to a slot of
// the machine's.
void run_parallel(const std::vector<std::function<void()>>& tasks) {
    run_jobs(tasks, static_cast<int>(tasks.size()));
}

// ---- presets ----

struct Presets {
    int band = 8;
    double code = 128.0;   // DAC LSB, with fraction
    int icp = 4;
    int mantissa = 5;
    int shift = 3;
    int word_cycle = -1;   // clk_ref cycle of the word step, -1 for none
    int jump_cycle = -1;   // clk_ref cycle of the feed-forward step
    int jump_step = 0;     // 2^-10 LSB
    int knom = 0;          // KNOM, the code difference for 115 MHz in 8.8
    double vcm = 0.6;      // V, where vp and vint start
    std::string core = "xcore";  // the core's instance path in the deck
    std::string vfine_node;  // where vfine starts at vfine; empty leaves it to the operating point
    double vfine = 0.0;
    double ref_t0 = 0.0;   // the reference's rising zero crossings fall at ref_t0 + k T
    double tphase = 1.0;   // phase step time; beyond the run when there is none
    double step = 0.0;
    double tstop = 0.0;
};

// m 2^(g-10) LSB a bit, closest in ratio to the gain that puts the zero at f_c/8
void choose_gain(Presets& presets, double k_code, double k_prop) {
    const double n = division(word_start);
    const double f_c = k_prop * rp_icp / (2.0 * M_PI * n);
    const double target_ki = 2.0 * M_PI * (f_c / 8.0) * tdc_full_scale * n * f_c / f_ref;
    double best = 1e9;
    for (int m = 1; m <= 7; ++m)
        for (int g = 0; g <= 7; ++g) {
            const double ki = m * std::ldexp(1.0, g - 10) * k_code;
            const double miss = std::abs(std::log(ki / target_ki));
            if (miss < best) {
                best = miss;
                presets.mantissa = m;
                presets.shift = g;
            }
        }
}

double integral_gain(const Presets& presets, double k_code) {
    return presets.mantissa * std::ldexp(1.0, presets.shift - 10) * k_code;
}

int bit(int value, int position) { return (value >> position) & 1; }

// the logic's plusargs, read by the co-simulation wrapper in benches/cosim
std::vector<std::string> logic_args(const Presets& presets) {
    const int code_fixed = static_cast<int>(std::lround(presets.code * 1024.0));
    return {"+word=" + std::to_string(word_start),
            "+word_next=" + std::to_string(word_start + word_step),
            "+code=" + std::to_string(code_fixed),
            "+band=" + std::to_string(presets.band),
            "+icp=" + std::to_string(presets.icp),
            "+m=" + std::to_string(presets.mantissa),
            "+g=" + std::to_string(presets.shift),
            "+word_cycle=" + std::to_string(presets.word_cycle),
            "+jump_cycle=" + std::to_string(presets.jump_cycle),
            "+jump_step=" + std::to_string(presets.jump_step),
            "+knom=" + std::to_string(presets.knom)};
}

// The logic's model, the logic pins at their presets in the operating point, and the run's params.
std::string presets_text(const Presets& presets, const Corner& corner) {
    const int code_int = static_cast<int>(std::lround(presets.code * 1024.0)) >> 10;
    const int p_start = word_start / 65536 - 16;
    std::ostringstream text;
    text << "* presets of this run\n";
    text << ".param ref_t0=" << fmt(presets.ref_t0, 12) << " tphase=" << fmt(presets.tphase, 9)
         << " phase_step=" << fmt(presets.step, 6) << " p_start=" << p_start << "\n";
    text << ".model jc_logic d_cosim simulation=\"ivlng\" delay=150p sim_args=[\"" << cosim_top() << "\"";
    for (const std::string& arg : logic_args(presets)) text << " \"" << arg << "\"";
    text << "]\n";
    auto level = [&](int value) { return fmt(value * corner.vdd, 4); };
    text << ".ic";
    for (int i = 7; i >= 0; --i) text << " v(d" << i << ")=" << level(bit(code_int, i));
    text << "\n.ic";
    for (int i = 3; i >= 0; --i) text << " v(band" << i << ")=" << level(bit(presets.band, i));
    for (int i = 2; i >= 0; --i) text << " v(icp" << i << ")=" << level(bit(presets.icp, i));
    for (int i = 3; i >= 0; --i) text << " v(p" << i << ")=" << level(bit(p_start, i));
    text << "\n";

    // The loop filter starts at V_cm and the PFD idle: left to itself, the operating point can hold
    // either latch of the PFD set and pull vp to a rail.
    const std::string& core = presets.core;
    text << ".ic v(" << core << ".vp)=" << fmt(presets.vcm, 6) << " v(" << core << ".vint)=" << fmt(presets.vcm, 6)
         << " v(" << core << ".xpfd.up_n)=" << level(1) << " v(" << core << ".xpfd.dn_n)=" << level(1) << "\n";
    if (!presets.vfine_node.empty())
        text << ".ic v(" << presets.vfine_node << ")=" << fmt(presets.vfine, 6) << "\n.param vfine_hold="
             << fmt(presets.vfine, 6) << " hold_end=10n\n";
    return text.str();
}

// The logic's sources are copied into the run folder, where the replay later compiles the same
// ones, so that an edit of rtl/ during a run cannot part the two. Only the wrapper is elaborated as a
// root, which keeps other modules in rtl/ out of the run.
void compile_logic(const Corner& corner, const std::string& folder) {
    std::string command = "mkdir -p '" + folder + "/logic' && cp";
    for (const std::string& source : replay_sources(corner.root)) command += " '" + source + "'";
    command += " '" + folder + "/logic/' && cd '" + folder + "' && iverilog -g2012 -s " + cosim_top() +
               " -o " + cosim_top() + " logic/*.sv";
    if (std::system(command.c_str()) != 0) throw std::runtime_error("iverilog failed in " + folder);
}

std::map<std::string, std::string> deck_keys(const Corner& corner, double tstop, const std::string& stop) {
    return {{"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"ROOT", corner.root},
            {"TSTOP", fmt(tstop, 9)}, {"STOP", stop}};
}

// prepares a run folder: logic compiled, presets written, deck filled; stop is a control line that
// may end the run early
SpiceRun run_loop_deck(const Corner& corner, const std::string& folder, const std::string& deck,
                       const Presets& presets, const std::string& extra, RunPriority priority,
                       const std::string& stop = "") {
    std::string mkdir = "mkdir -p '" + folder + "'";
    if (std::system(mkdir.c_str()) != 0) throw std::runtime_error("cannot make " + folder);
    compile_logic(corner, folder);
    write_text(folder + "/presets.spice", presets_text(presets, corner) + extra);
    const std::string text =
        fill_template(read_text(corner.root + "/benches/" + deck), deck_keys(corner, presets.tstop, stop));
    const SpiceRun run = run_spice(corner, folder, text, priority);
    note("  " + folder.substr(corner.dir.size() + 1) + ": " + fmt(presets.tstop * 1e6, 3) + " us in " +
         fmt(run.cpu_seconds / 60.0, 3) + " CPU minutes");
    return run;
}

// ---- replay of the logic ----

// Every co-simulated run is checked against the RTL replayed from its own inputs, because d_cosim
// can lose an output change where the two clocks' edges nearly coincide.
class ReplayTally {
public:
    void check(const RawPlot& raw, const Corner& corner, const Presets& presets, const std::string& folder,
               const std::string& title) {
        const PinTrace trace = pin_trace(raw, corner.vdd, logic_args(presets), title);
        write_pin_trace(folder + "/pins.txt", trace);
        std::vector<std::string> sources;
        for (const std::string& source : replay_sources(corner.root))
            sources.push_back(folder + "/logic/" + source.substr(source.rfind('/') + 1));
        const ReplayResult result = replay_check(trace, sources, folder + "/replay");
        std::lock_guard<std::mutex> hold(lock_);
        ++runs_;
        if (!result.match) {
            ++mismatches_;
            note("logic replay differs in " + folder + ": " + result.first_difference);
        }
    }
    int runs() const { return runs_; }
    int mismatches() const { return mismatches_; }

private:
    std::mutex lock_;
    int runs_ = 0;
    int mismatches_ = 0;
};

// ---- waveforms ----

std::vector<double> rising(const RawPlot& raw, const std::string& name, double vdd) {
    return crossings(raw.scale(), raw.get(name), 0.5 * vdd, Edge::rising, 0.1 * vdd);
}

// value of a signal at time t, linear between points
double sample(const RawPlot& raw, const std::string& name, double t) {
    return sample_at(raw.scale(), raw.get(name), t);
}

// divisions[j] for the period from div[j] to div[j + 1]: the word that the modulator held when it set
// the P of that period, lag edges earlier, read from its flag just before that edge
std::vector<double> divisions_in_force(const RawPlot& raw, const std::vector<double>& div, int lag,
                                       double vdd) {
    std::vector<double> divisions;
    for (std::size_t j = 0; j + 1 < div.size(); ++j) {
        const long edge = static_cast<long>(j) - lag;
        const double t = edge < 0 ? 0.0 : div[static_cast<std::size_t>(edge)] - 0.5e-9;
        const bool moved = sample(raw, "word_new", t) > 0.5 * vdd;
        divisions.push_back(division(moved ? word_start + word_step : word_start));
    }
    return divisions;
}

// The modulator's P after each divider edge against the oscillator periods counted in each divider
// period: counts[j] should be 16 + P set lag edges before. Returns the lag with the fewest misses.
std::pair<int, int> division_lag(const RawPlot& raw, const std::vector<double>& div,
                                 const std::vector<int>& counts, double vdd) {
    std::vector<int> set;
    for (double t : div) {
        int p = 0;
        for (int i = 0; i < 4; ++i) p += (sample(raw, "p" + std::to_string(i), t + 2e-9) > 0.5 * vdd ? 1 : 0) << i;
        set.push_back(16 + p);
    }
    std::pair<int, int> best{0, 1 << 20};
    for (int lag = 0; lag <= 2; ++lag) {
        int misses = 0;
        for (std::size_t j = static_cast<std::size_t>(lag) + 1; j < counts.size(); ++j)
            misses += counts[j] != set[j - static_cast<std::size_t>(lag)] ? 1 : 0;
        if (misses < best.second) best = {lag, misses};
    }
    return best;
}

struct LockFigures {
    double freq_error_khz = 0.0;
    double phase_drift_ps = 0.0;
    double static_offset = 0.0;  // s, raw PFD error over the last two windows
    SettledPhase phase;
};

// Frequency from whole oscillator periods between the first and last divider edges of the last 1 us.
double mean_output_frequency(const std::vector<double>& div, const std::vector<int>& counts, double t_end) {
    const double t_begin = t_end - 1e-6;
    std::size_t first = div.size();
    std::size_t last = 0;
    for (std::size_t k = 0; k < div.size(); ++k)
        if (div[k] >= t_begin && div[k] <= t_end) {
            first = std::min(first, k);
            last = k;
        }
    if (first >= last) throw std::runtime_error("fewer than two divider edges in the last 1 us");
    double periods = 0.0;
    for (std::size_t k = first; k < last; ++k) periods += counts.at(k);
    return periods / (div[last] - div[first]);
}

LockFigures lock_figures(const std::vector<double>& ref, const std::vector<double>& div,
                         const std::vector<int>& counts, const std::vector<double>& divisions,
                         double t_end) {
    LockFigures figures;
    figures.phase = settled_phase_counts(ref, div, counts, divisions, f_ref, window, 0.05);
    figures.phase_drift_ps = std::abs(figures.phase.drift) * 1e12;
    const double f = mean_output_frequency(div, counts, t_end);
    figures.freq_error_khz = std::abs(f - divisions.back() * f_ref) / 1e3;
    const auto& pairs = figures.phase.raw.pairs;
    const std::size_t first_ref = ref.size() - std::min<std::size_t>(ref.size(), 2 * window);
    double sum = 0.0;
    int used = 0;
    for (const PhasePair& pair : pairs)
        if (pair.ref_index >= first_ref) {
            sum += pair.error;
            ++used;
        }
    if (used == 0) throw std::runtime_error("no paired cycle in the last two windows");
    figures.static_offset = sum / used;
    return figures;
}

// The corrected phase error starts from an arbitrary sum of quantization phases; the plot is moved
// so that its mean over the last two windows is the raw PFD offset there.
void write_lock_data(const std::string& path, const std::string& title, const LockFigures& lock,
                     const std::vector<double>& ref, const std::vector<double>& div,
                     const std::vector<int>& counts, const std::vector<double>& divisions) {
    const auto& pairs = lock.phase.raw.pairs;
    const std::size_t first_ref = ref.size() - std::min<std::size_t>(ref.size(), 2 * window);
    double corrected_mean = 0.0;
    int used = 0;
    for (std::size_t i = 0; i < pairs.size(); ++i)
        if (pairs[i].ref_index >= first_ref) {
            corrected_mean += lock.phase.corrected[i];
            ++used;
        }
    corrected_mean /= std::max(used, 1);
    const double shift = lock.static_offset - corrected_mean;

    std::ofstream out(path);
    out << "# " << title << "\n# time_us phase_error_ps freq_error_khz, ? before the first full window\n";
    for (std::size_t i = 0; i < pairs.size(); ++i) {
        const std::size_t k = pairs[i].div_index;
        std::string freq_khz = "?";
        if (k >= static_cast<std::size_t>(window)) {
            double periods = 0.0;
            double wanted = 0.0;
            for (std::size_t j = k - window; j < k; ++j) {
                periods += counts.at(j);
                wanted += divisions.at(j) / window;
            }
            const double f = periods / (div[k] - div[k - window]);
            freq_khz = fmt((f - wanted * f_ref) / 1e3, 6);
        }
        out << fmt(ref[pairs[i].ref_index] * 1e6, 8) << " " << fmt((lock.phase.corrected[i] + shift) * 1e12, 6)
            << " " << freq_khz << "\n";
    }
    if (!out) throw std::runtime_error("cannot write " + path);
}

// The coupling capacitor of the reference buffer starts charged as in steady state, so that a
// reference that starts off its zero crossing does not shift the first edges. vtrip is the buffer's
// self-bias level, which the operating point gives whatever the reference's level.
std::string refbuf_start(const Presets& presets, double vtrip, const std::string& core) {
    if (!(vtrip > 0.0)) return "";
    const double v0 = ref_amplitude * std::sin(-2.0 * M_PI * f_ref * presets.ref_t0);
    return ".ic v(" + core + ".xrefbuf.bias)=" + fmt(vtrip + v0, 6) + "\n";
}

// ---- settling runs: transistor core, behavioural oscillator and divider ----

struct SettleResult {
    std::vector<double> ref;
    std::vector<double> div;
    std::vector<int> counts;
    std::vector<double> divisions;
    RawPlot raw;
};

std::string beh_params(const OscFit& fit, double delay, double phase0) {
    std::ostringstream text;
    text << "* behavioural oscillator and divider, fitted on transistors at this corner\n";
    text << ".param osc_f0=" << fmt(fit.freq, 12) << " osc_band0=" << fit.band
         << " osc_vfine0=" << fmt(fit.vfine, 8) << " osc_vprop0=" << fmt(fit.vcm, 8) << "\n";
    text << ".param osc_kfine=" << fmt(fit.k_fine, 8) << " osc_kfine2=0 osc_kprop=" << fmt(fit.k_prop, 8)
         << " osc_band_step=" << fmt(fit.band_step, 8) << " osc_kpush=0\n";
    text << ".param div_delay=" << fmt(delay, 6) << " div_nominal=" << fmt(division(word_start), 8)
         << " div_phase0=" << fmt(phase0, 8) << "\n";
    return text.str();
}

SettleResult settle_run(const Corner& corner, const std::string& folder, const OscFit& fit,
                        const Presets& presets, double phase0, double vtrip, ReplayTally& replay,
                        RunPriority priority) {
    const SpiceRun run = run_loop_deck(corner, folder, "loop_settle.sp", presets,
                                       beh_params(fit, 400e-12, phase0) + refbuf_start(presets, vtrip, "xcore"),
                                       priority);
    SettleResult result;
    result.raw = read_raw(run.folder + "/settle.raw");
    replay.check(result.raw, corner, presets, folder, "settling run at " + corner.name + ", " + folder);
    result.ref = rising(result.raw, "clk_ref", corner.vdd);
    result.div = rising(result.raw, "clk_div", corner.vdd);
    if (result.div.size() < 3) throw std::runtime_error("the settling run's divider gave no edges");
    // each divider period holds 16 + the count that the oscillator latched at its start
    for (std::size_t k = 0; k + 1 < result.div.size(); ++k) {
        const double mid = 0.5 * (result.div[k] + result.div[k + 1]);
        int count = 16;
        for (int i = 0; i < 4; ++i)
            count += (sample(result.raw, "v(xosc.n" + std::to_string(i) + ")", mid) > 0.5 ? 1 : 0) << i;
        result.counts.push_back(count);
    }
    // the behavioural divider takes P one edge after the modulator sets it
    result.divisions = divisions_in_force(result.raw, result.div, 1, corner.vdd);
    return result;
}

// The divider's offset from the reference as a mean over the unit circle: a divider half a period
// off pairs alternately early and late by nearly T/2, and a plain mean of those reads near zero.
double phase_of(const std::vector<double>& ref, const std::vector<double>& div, int cycles) {
    const PhaseErrors errors = phase_errors(ref, div, 0.5);
    if (errors.pairs.size() < 2) throw std::runtime_error("no paired edges to align the divider");
    double x = 0.0;
    double y = 0.0;
    int used = 0;
    for (std::size_t i = 1; i < errors.pairs.size() && used < cycles; ++i, ++used) {
        const double angle = 2.0 * M_PI * errors.pairs[i].error / t_ref;
        x += std::cos(angle);
        y += std::sin(angle);
    }
    return std::atan2(y, x) * t_ref / (2.0 * M_PI);
}

// The reference buffer's trip level at the operating point, from the settling deck, which holds the
// same buffer and loads as the whole loop.
double refbuf_trip(const Corner& corner, const std::string& folder, const OscFit& fit, Presets presets) {
    presets.tstop = 0.5e-9;
    const SpiceRun run =
        run_loop_deck(corner, folder, "loop_settle.sp", presets, beh_params(fit, 400e-12, 0.0), RunPriority::short_run);
    return read_raw(run.folder + "/settle.raw").get("v(xcore.xrefbuf.bias)").front();
}

// The divider's first edge is placed on a reference edge: short runs measure the offset.
double aligned_phase0(const Corner& corner, const std::string& folder, const OscFit& fit, Presets presets,
                      double vtrip, ReplayTally& replay) {
    const double t_div = division(word_start) / fit.freq;
    double phase0 = 0.0;
    presets.tstop = 30e-9;
    for (int tries = 0; tries < 3; ++tries) {
        const SettleResult probe =
            settle_run(corner, folder + "/align" + std::to_string(tries), fit, presets, phase0, vtrip, replay,
                       RunPriority::short_run);
        const double offset = phase_of(probe.ref, probe.div, 3);
        note("settling alignment " + std::to_string(tries) + ": divider " + fmt(offset * 1e12, 4) +
             " ps after the reference");
        if (std::abs(offset) < 3e-12) break;
        phase0 = std::fmod(phase0 + 360.0 * offset / t_div + 720.0, 360.0);
    }
    return phase0;
}

Presets base_presets(const OscFit& fit) {
    Presets presets;
    presets.band = fit.band;
    presets.vcm = fit.vcm;
    presets.code = fit.code + (fit.target - fit.freq) / fit.k_code;
    choose_gain(presets, fit.k_code, fit.k_prop);
    presets.knom = static_cast<int>(std::lround(115e6 / fit.k_code * 256.0));
    return presets;
}

// ---- transistor runs ----

// On transistors the varactors draw a rectified current from vfine, which sags through the DAC's
// output resistance; the code is raised by that sag so that vfine settles where the fit measured it.
Presets transistor_presets(const OscFit& fit) {
    Presets presets = base_presets(fit);
    presets.core = "xpll.xcore";
    presets.code += fit.sag / fit.lsb;
    presets.vfine_node = "xpll.vfine";
    presets.vfine = fit.vfine + (fit.target - fit.freq) / fit.k_fine;
    return presets;
}

struct TransistorResult {
    RawPlot raw;
    std::vector<double> ref;
    std::vector<double> div;
    std::vector<double> vco;
    double cpu_seconds = 0.0;
};

// With to_first_edge the run ends at the divider's first edge after the start pulse, once the edge
// has passed the hysteresis of the edge search.
TransistorResult transistor_run(const Corner& corner, const std::string& folder, const Presets& presets,
                                double vtrip, ReplayTally& replay, bool to_first_edge = false) {
    const RunPriority priority = to_first_edge ? RunPriority::short_run : RunPriority::longest;
    const std::string stop = to_first_edge ? "stop when time > " + fmt(start_pulse, 6) + " when v(clk_div) > " +
                                                 fmt(0.8 * corner.vdd, 6)
                                           : "";
    const SpiceRun run =
        run_loop_deck(corner, folder, "loop_tr.sp", presets, refbuf_start(presets, vtrip, "xpll.xcore"), priority, stop);
    TransistorResult result;
    result.raw = read_raw(run.folder + "/tr.raw");
    result.cpu_seconds = run.cpu_seconds;
    replay.check(result.raw, corner, presets, folder, "transistor run at " + corner.name + ", " + folder);
    result.ref = rising(result.raw, "clk_ref", corner.vdd);
    // The divider chain can pulse once while the oscillator starts, before 16 of its periods have
    // passed; such a pulse is no divider edge.
    result.div = edges_between(rising(result.raw, "clk_div", corner.vdd), start_pulse, 1.0);
    std::vector<double> tank(result.raw.points());
    const auto& p = result.raw.get("v(tank_p)");
    const auto& n = result.raw.get("v(tank_n)");
    for (std::size_t i = 0; i < tank.size(); ++i) tank[i] = p[i] - n[i];
    result.vco = crossings(result.raw.scale(), tank, 0.0, Edge::rising, 0.05);
    return result;
}

// The reference's first edge is placed on the divider's first edge. The oscillator's start sets that
// edge whatever the reference does, so one transistor run stopped at it finds it. The reference
// buffer's delay moves by up to 11 ps with the reference's starting phase, and it is read twice from
// the settling deck, whose buffer and loads are those of the whole loop: for the divider's edge, and
// for that edge less the first reading. A third reading moves it by about 1 ps either way, the step
// of the settling deck's edge times, and is not taken.
Presets align_transistor(const Corner& corner, const std::string& folder, Presets presets, const OscFit& fit,
                         double vtrip, ReplayTally& replay) {
    presets.ref_t0 = 0.0;
    presets.tstop = 12e-9;
    // without the buffer's start, which the divider's edge does not need and which slows the run
    const TransistorResult probe = transistor_run(corner, folder + "/first_edge", presets, 0.0, replay, true);
    if (probe.div.empty())
        throw std::runtime_error("no divider edge within " + fmt(presets.tstop * 1e9, 3) + " ns of the start");
    const double first_div = probe.div.front();
    note("transistor alignment: first divider edge " + fmt(first_div * 1e9, 5) + " ns, " +
         fmt(probe.raw.scale().back() * 1e9, 4) + " ns run");

    double delay = 0.0;
    for (int tries = 0; tries < 2; ++tries) {
        presets.ref_t0 = first_div - delay;
        if (presets.ref_t0 < 0.0 || first_div - delay > t_ref)
            throw std::runtime_error("the divider's first edge comes " + fmt(first_div * 1e9, 4) +
                                     " ns after the start, outside the reference's first period");
        presets.tstop = first_div + 1e-9;
        const SpiceRun run = run_loop_deck(corner, folder + "/delay" + std::to_string(tries), "loop_settle.sp", presets,
                                           beh_params(fit, 400e-12, 0.0) + refbuf_start(presets, vtrip, "xcore"),
                                           RunPriority::short_run);
        const std::vector<double> ref = rising(read_raw(run.folder + "/settle.raw"), "clk_ref", corner.vdd);
        if (ref.empty()) throw std::runtime_error("no reference edge in " + run.folder);
        delay = ref.front() - presets.ref_t0 - t_ref * std::floor((ref.front() - presets.ref_t0) / t_ref);
        note("transistor alignment " + std::to_string(tries) + ": reference buffer delay " + fmt(delay * 1e12, 5) +
             " ps");
    }
    presets.ref_t0 = first_div - delay;
    return presets;
}

double mean_power_mw(const RawPlot& raw, double vdd, double t0, double t1) {
    return -mean_over(raw.scale(), raw.get("i(vdd)"), t0, t1) * vdd * 1e3;
}

// ---- the oscillator at the corner ----

// Band and code for the target, with the local gains, in two rounds of parallel runs: the bank's two
// ends, then two codes and V_cm plus and minus 50 mV in the chosen band.
OscFit corner_fit(const Corner& corner) {
    const double target = division(word_start) * f_ref;
    const std::string folder = corner.dir + "/osc";
    int count = 0;
    struct Wanted {
        int band;
        int code;
        double offset;
    };
    auto measure = [&](const std::vector<Wanted>& wanted) {
        std::vector<OscPoint> points(wanted.size());
        std::vector<std::function<void()>> tasks;
        for (std::size_t i = 0; i < wanted.size(); ++i) {
            const std::string where = folder + "/point" + std::to_string(++count);
            tasks.push_back([&, i, where] {
                points[i] = osc_point(corner, where, wanted[i].band, wanted[i].code, wanted[i].offset);
            });
        }
        run_parallel(tasks);
        return points;
    };

    OscFit fit;
    fit.target = target;
    const std::vector<OscPoint> ends = measure({{0, 128, 0.0}, {15, 128, 0.0}});
    fit.band_step = (ends[1].freq - ends[0].freq) / 15.0;
    if (fit.band_step <= 0.0) throw std::runtime_error("band code 15 is not above band code 0 at mid code");
    int band = std::max(0, std::min(15, static_cast<int>(std::lround((target - ends[0].freq) / fit.band_step))));

    // Each band tried gets its slope and, in the same round, V_cm plus and minus 50 mV at mid code.
    // A target half-way between two bands' mid codes would move the search back and forth, so it
    // stops at a band already measured and keeps the one whose code is nearest 128.
    std::map<int, std::vector<OscPoint>> tried;
    auto exact_code = [&](const std::vector<OscPoint>& points) {
        return 96.0 + (target - points[0].freq) * 64.0 / (points[1].freq - points[0].freq);
    };
    for (int tries = 0; tries < 3 && !tried.count(band); ++tries) {
        const std::vector<OscPoint> points =
            measure({{band, 96, 0.0}, {band, 160, 0.0}, {band, 128, -0.05}, {band, 128, 0.05}});
        if (points[1].freq <= points[0].freq) throw std::runtime_error("frequency does not rise with the DAC code");
        tried[band] = points;
        const double mid = 0.5 * (points[0].freq + points[1].freq);
        band = std::max(0, std::min(15, band + static_cast<int>(std::lround((target - mid) / fit.band_step))));
    }
    for (const auto& [measured, points] : tried)
        if (!tried.count(band) || std::abs(exact_code(points) - 128.0) < std::abs(exact_code(tried[band]) - 128.0))
            band = measured;
    const std::vector<OscPoint>& points = tried.at(band);
    const OscPoint& below = points[0];
    const OscPoint& above = points[1];
    const OscPoint& minus = points[2];
    const OscPoint& plus = points[3];
    fit.k_code = (above.freq - below.freq) / 64.0;
    fit.k_fine = (above.freq - below.freq) / (above.vfine - below.vfine);
    const double exact = exact_code(points);
    if (exact < 16.0 || exact > 239.0)
        throw std::runtime_error("band " + std::to_string(band) + " needs code " + fmt(exact, 4) +
                                 " for the target, outside 16..239");
    fit.band = band;
    fit.code = static_cast<int>(std::lround(exact));
    fit.k_prop = (plus.freq - minus.freq) / (plus.vprop - minus.vprop);
    if (fit.k_prop <= 0.0) throw std::runtime_error("frequency does not rise with vprop");

    // the point at the code, between the slope's two, as the behavioural oscillator is linear
    const double share = (fit.code - 96.0) / 64.0;
    auto at_code = [&](double low, double high) { return low + share * (high - low); };
    fit.freq = at_code(below.freq, above.freq);
    fit.vfine = at_code(below.vfine, above.vfine);
    fit.vcm = at_code(below.vcm, above.vcm);
    fit.vreg = at_code(below.vreg, above.vreg);
    fit.lsb = (above.vfine - below.vfine) / 64.0;
    fit.sag = at_code(below.rectified * below.dac_rout, above.rectified * above.dac_rout);
    fit.runs = count;
    note(describe(fit));
    return fit;
}

// ---- transistor cycles ----

struct CycleFigures {
    int division_errors = 0;
    Correction correction;
    double power_mw = 0.0;
    double full_estimate = 0.0;
};

void print_cycles(const CycleFigures& figures) {
    print_figure("power_mw", figures.power_mw);
    print_figure("tr_division_errors", figures.division_errors);
    print_figure("tr_correction_ok", figures.correction.right_sign ? 1 : 0);
    print_figure("tr_start_error_ps", figures.correction.start_error * 1e12);
    print_figure("tr_vp_move_mv", figures.correction.vp_move * 1e3);
    print_figure("tr_freq_move_mhz", figures.correction.freq_move / 1e6);
    print_figure("tr_phase_move_ps", figures.correction.phase_move * 1e12);
    print_figure("full_run_estimate_minutes", figures.full_estimate);
}

// Ten reference cycles on transistors alone, with the reference's first edge on the divider's first
// edge. The modulator's quantization phase then leaves the divider 150 to 180 ps early on average
// at the word of the presets, so the run starts off the loop's lock point and the loop must pull the
// divider later: vp and the oscillator's frequency fall.
CycleFigures cycle_figures(const Corner& corner, const TransistorResult& tr, const Presets& presets) {
    // count: every divider period against the word the modulator set
    const std::vector<int> counts = periods_per_division(tr.vco, tr.div);
    const std::pair<int, int> lag = division_lag(tr.raw, tr.div, counts, corner.vdd);

    std::vector<double> vp;
    for (double t : tr.ref) vp.push_back(sample(tr.raw, "v(xpll.xcore.vp)", t));
    CycleFigures figures;
    figures.correction = correction(tr.ref, tr.div, tr.vco, vp, division(word_start), f_ref, presets.ref_t0);
    const Correction& c = figures.correction;
    note("transistors: divider " + fmt(c.start_error * 1e12, 4) + " ps against the reference on average over " +
         std::to_string(c.cycles) + " cycles; vp moved " + fmt(c.vp_move * 1e3, 4) + " mV, the oscillator " +
         fmt(c.freq_move / 1e6, 4) + " MHz, the divider " + fmt(c.phase_move * 1e12, 4) +
         " ps against the reference source; divider periods " + std::to_string(lag.second) + " wrong at a lag of " +
         std::to_string(lag.first));
    figures.division_errors = lag.second;
    figures.power_mw = mean_power_mw(tr.raw, corner.vdd, tr.div[tr.div.size() - 6], tr.div.back());
    // the whole 2.4 us run on transistors, scaled from this run's CPU time
    figures.full_estimate = tr.cpu_seconds * 2.4e-6 / presets.tstop / 60.0;
    return figures;
}

std::string minutes(double seconds) { return fmt(seconds / 60.0, 3); }

class Clock {
public:
    double seconds() const {
        return std::chrono::duration<double>(std::chrono::steady_clock::now() - start_).count();
    }

private:
    std::chrono::steady_clock::time_point start_ = std::chrono::steady_clock::now();
};

// ---- benches ----

struct SettleSet {
    Presets phase;
    Presets word;
};

// Two runs from the same presets, each with one step at step_cycle: the 30 ps reference phase step,
// which then runs on in lock, and the 5 MHz word step without feed-forward.
SettleSet settle_presets(const Presets& base) {
    SettleSet set;
    set.phase = base;
    set.phase.tphase = base.ref_t0 + (step_cycle - 1.5) * t_ref;
    set.phase.step = phase_step;
    set.phase.tstop = base.ref_t0 + (step_cycle + lock_cycles_after_phase) * t_ref;

    set.word = base;
    set.word.word_cycle = step_cycle;
    set.word.tstop = base.ref_t0 + (step_cycle - 1) * t_ref + after_word_step;
    return set;
}

Trace trace_of(const SettleResult& run, StepKind kind, double step, bool feed_forward, double t_step,
               const std::string& source) {
    Trace heading;
    heading.kind = kind;
    heading.step = step;
    heading.feed_forward = feed_forward;
    heading.source = source;
    return step_trace(heading, run.ref, run.div, run.counts, run.divisions, f_ref, t_step, trace_cycles, window);
}

// ---- the model on the settling runs' presets ----

LinearOscillator linear_oscillator(const OscFit& fit) {
    LinearOscillator oscillator;
    oscillator.band = fit.band;
    oscillator.code = fit.code;
    oscillator.vfine = fit.vfine;
    oscillator.freq = fit.freq;
    oscillator.k_fine = fit.k_fine;
    oscillator.k_prop = fit.k_prop;
    oscillator.band_step = fit.band_step;
    oscillator.vcm = fit.vcm;
    oscillator.vreg = fit.vreg;
    oscillator.div_delay = beh_div_delay;
    return oscillator;
}

// The model's reference edges fall at k T from its start, and the run's at ref_t0 + k T, so each
// step is placed at the same edge index: the phase step half a period before edge step_cycle - 1,
// and the WORD_HI write half a period before the wrapper's edge. The steps come 360 cycles later,
// where the model had settled before the pumps' zero-offset charges were fitted. Stepping at the
// run's own edge was tried again with them and is no better at tt and fast (doc/attempts.md).
constexpr double model_lead = 360 * t_ref;

double model_step_time(const std::string& kind) {
    return (kind == "phase_step" ? step_cycle - 1.5 : word_write_edge - 0.5) * t_ref + model_lead;
}

std::string scenario_text(const Presets& presets, const std::string& kind, double step, int cycles) {
    std::ostringstream text;
    text << "# the settling run's presets and step\n";
    text << "kind = " << kind << "\nstep = " << fmt(step, 8) << "\n";
    if (kind == "word_step") text << "feedforward = no\n";
    text << "f = " << fmt(division(word_start) * f_ref, 12) << "\n";
    text << "band = " << presets.band << "\ncode = " << fmt(presets.code, 10) << "\nicp = " << presets.icp
         << "\nm = " << presets.mantissa << "\ng = " << presets.shift << "\nword = " << word_start
         << "\nknom = " << presets.knom << "\n";
    text << "t_step = " << fmt(model_step_time(kind), 12) << "\ncycles = " << cycles << "\n";
    return text.str();
}

struct ModelTraces {
    Trace phase;
    Trace word;
    DividerPeriods phase_periods;  // the whole phase step run
};

// The phase step's model run goes on as long after the step as the settling run, for its wander.
ModelTraces model_traces(const Corner& corner, const std::string& folder, const OscFit& fit, const Presets& presets,
                         double after_phase_step) {
    const std::string params = folder + "/params.txt";
    loop_model_params(corner, folder, linear_oscillator(fit), params);
    const std::string model = corner.root + "/build/bin/jcmodel";
    if (access(model.c_str(), X_OK) != 0) throw std::runtime_error(model + " is not built");
    auto trace = [&](const std::string& kind, double step, int cycles) {
        const std::string scenario = folder + "/" + kind + ".scenario";
        const std::string out = folder + "/" + kind + ".trace";
        write_text(scenario, scenario_text(presets, kind, step, cycles));
        const std::string command = "'" + model + "' '" + params + "' --trace '" + scenario + "' '" + out + "' 2> '" +
                                    folder + "/" + kind + ".log'";
        if (std::system(command.c_str()) != 0)
            throw std::runtime_error("the model's " + kind + " trace failed, see " + folder + "/" + kind + ".log");
        return read_trace(out);
    };
    ModelTraces traces;
    const int phase_cycles = std::max(trace_cycles, static_cast<int>(std::ceil(after_phase_step / t_ref)) + 2);
    traces.phase = trace("phase_step", phase_step, phase_cycles);
    traces.phase_periods = read_divider_periods(folder + "/phase_step.trace.periods");
    traces.word = trace("word_step", 5e6, trace_cycles);
    return traces;
}

void note_agreement(const std::string& name, const Agreement& agreement, double unit, const std::string& unit_name) {
    note(name + ": " + fmt(agreement.percent, 3) + " % of " + fmt(agreement.scale / unit, 4) + " " + unit_name +
         " at cycle " + std::to_string(agreement.worst_cycle) + ", model " + fmt(agreement.model / unit, 4) +
         ", transistors " + fmt(agreement.transistor / unit, 4));
}

int loop_bench(const Corner& corner) {
    const Clock clock;
    const std::string dir = corner.dir;
    ReplayTally replay;

    note("loop bench at " + corner.name + ": oscillator characterisation, two rounds of transistor runs of the oscillator");
    const OscFit fit = corner_fit(corner);
    // The settling runs start a quarter period before a reference edge, with clk_ref and clk_div
    // low. Both high at the operating point left a latch of the PFD set, and the pump's first
    // cycle pulled vint down 0.5 V and vp 150 mV, a start-up of 0.4 us.
    Presets presets = base_presets(fit);
    presets.ref_t0 = 0.25 * t_ref;
    note("integral gain m " + std::to_string(presets.mantissa) + ", g " + std::to_string(presets.shift) + ": " +
         fmt(integral_gain(presets, fit.k_code) / 1e3, 4) + " kHz a bit; KNOM " + std::to_string(presets.knom));

    // Three chains side by side, after the reference buffer's trip level: the settling runs after their
    // alignment probes, the transistor run after its own, and the model's block fits and traces.
    const SettleSet set = settle_presets(presets);
    note("loop bench at " + corner.name + ": alignment probes, then two settling runs (phase step and lock, " +
         fmt(set.phase.tstop * 1e6, 3) + " us; word step without feed-forward, " + fmt(set.word.tstop * 1e6, 3) +
         " us), a transistor run of " + fmt(transistor_cycles, 3) + " cycles, and the model on the same presets");
    SettleResult phase_run, word_run;
    TransistorResult cycles_run;
    ModelTraces model;
    Presets cycles = transistor_presets(fit);
    const double vtrip = refbuf_trip(corner, dir + "/settle/trip", fit, presets);
    auto settle_chain = [&] {
        const double phase0 = aligned_phase0(corner, dir + "/settle", fit, presets, vtrip, replay);
        note("loop bench at " + corner.name + ": settling runs started");
        run_parallel(
            {[&] {
                 phase_run = settle_run(corner, dir + "/settle/phase", fit, set.phase, phase0, vtrip, replay,
                                        RunPriority::longest);
             },
             [&] {
                 word_run = settle_run(corner, dir + "/settle/word", fit, set.word, phase0, vtrip, replay,
                                       RunPriority::word_step);
             }});
        note("loop bench at " + corner.name + ": settling runs done after " + minutes(clock.seconds()) + " minutes");
    };
    auto transistor_chain = [&] {
        cycles = align_transistor(corner, dir + "/tr", cycles, fit, vtrip, replay);
        cycles.tstop = cycles.ref_t0 + transistor_cycles * t_ref;
        note("loop bench at " + corner.name + ": transistor run started");
        cycles_run = transistor_run(corner, dir + "/tr/cycles", cycles, vtrip, replay);
        note("loop bench at " + corner.name + ": transistor run done after " + minutes(clock.seconds()) + " minutes");
    };
    auto model_chain = [&] {
        model = model_traces(corner, dir + "/model", fit, presets, set.phase.tstop - set.phase.tphase);
        note("loop bench at " + corner.name + ": model traces done after " + minutes(clock.seconds()) + " minutes");
    };
    run_parallel({settle_chain, transistor_chain, model_chain});
    note("loop bench at " + corner.name + ": runs done after " + minutes(clock.seconds()) + " minutes, measuring");

    // lock: the end of the phase step's run
    const LockFigures lock =
        lock_figures(phase_run.ref, phase_run.div, phase_run.counts, phase_run.divisions, set.phase.tstop);
    const std::string source = "settling run at " + corner.name + ", schematic";
    write_lock_data(dir + "/lock.dat",
                    "settling run at " + corner.name + ", schematic: transistor core, behavioural oscillator and "
                    "divider; 30 ps reference step at " + fmt(set.phase.tphase * 1e6, 3) + " us",
                    lock, phase_run.ref, phase_run.div, phase_run.counts, phase_run.divisions);

    // step traces, and the model's on the same presets
    const Trace phase_trace = trace_of(phase_run, StepKind::phase_step, phase_step, false, set.phase.tphase, source);
    const Trace word_trace =
        trace_of(word_run, StepKind::word_step, 5e6, false, word_run.ref.at(word_write_edge) - 1e-12, source);
    write_trace(dir + "/phase_step.trace", phase_trace);
    write_trace(dir + "/word_step_no_ff.trace", word_trace);
    const Agreement agree_phase_step = agree_phase(model.phase, phase_trace);
    const Agreement agree_word_step = agree_freq(model.word, word_trace);
    const Agreement agree_word_trace = agree_trace(model.word, word_trace);
    note_agreement("phase step, phase error", agree_phase_step, 1e-12, "ps");
    note_agreement("word step, frequency error", agree_word_step, 1e3, "kHz");
    note_agreement("word step, phase error over 64 cycles", agree_word_trace, 1e-12, "ps");

    // integral action: the move of vfine over 64 cycles 1.2 us after the word step
    const auto& time = word_run.raw.scale();
    const double t_step = word_run.ref.at(step_cycle - 1);
    const double t_last = set.word.tstop - window * t_ref;
    const double vfine_before = mean_over(time, word_run.raw.get("v(vfine)"), t_step - 30 * t_ref, t_step);
    const double vfine_after = mean_over(time, word_run.raw.get("v(vfine)"), t_last, set.word.tstop);
    const double vp_before = mean_over(time, word_run.raw.get("v(xcore.vp)"), t_step - 30 * t_ref, t_step);
    const double vp_after = mean_over(time, word_run.raw.get("v(xcore.vp)"), t_last, set.word.tstop);
    note("integral path: vfine moved " + fmt((vfine_after - vfine_before) * 1e3, 4) + " mV, vp " +
         fmt((vp_after - vp_before) * 1e3, 4) + " mV, over the last 64 cycles of 1.2 us after the step");

    const CycleFigures tr = cycle_figures(corner, cycles_run, cycles);
    const double t_wander = phase_run.div.back();
    const Wander wander = frequency_wander(phase_run.div, phase_run.counts, phase_run.divisions, f_ref,
                                           t_wander - 1e-6, t_wander, 100e-9);

    // the model's wander over the same stretch after its own step, ending on its last divider edge there
    const DividerPeriods& periods = model.phase_periods;
    const double model_end = model_step_time("phase_step") + (t_wander - set.phase.tphase);
    const auto after = std::upper_bound(periods.edges.begin(), periods.edges.end(), model_end);
    if (after == periods.edges.begin()) throw std::runtime_error("the model's phase step run has no divider edge");
    const double t_model_wander = *(after - 1);
    const Wander model_wander = frequency_wander(periods.edges, periods.counts, periods.divisions, f_ref,
                                                 t_model_wander - 1e-6, t_model_wander, 100e-9);
    note("in-lock wander over the last 1 us: settling run " + fmt(wander.peak_hz / 1e3, 4) + " kHz peak, " +
         fmt(wander.rms_hz / 1e3, 4) + " kHz rms; model " + fmt(model_wander.peak_hz / 1e3, 4) + " kHz peak, " +
         fmt(model_wander.rms_hz / 1e3, 4) + " kHz rms");

    note("settling runs: freq_error_khz, phase_drift_ps, static_offset_ps, lock_wander_khz and agree_phase_pct from "
         "the phase step's run, int_share_pct, agree_freq_pct and agree_trace_pct from the word step's; "
         "transistor runs: power_mw and tr_*");
    print_figure("freq_error_khz", lock.freq_error_khz);
    print_figure("phase_drift_ps", lock.phase_drift_ps);
    print_figure("static_offset_ps", lock.static_offset * 1e12);
    print_figure("lock_wander_khz", wander.peak_hz / 1e3);
    print_figure("model_wander_khz", model_wander.peak_hz / 1e3);
    print_figure("agree_wander_pct", wander_agreement_pct(model_wander.peak_hz, wander.peak_hz));
    print_figure("int_share_pct", 100.0 * (vfine_after - vfine_before) * fit.k_fine / 5e6);
    print_figure("prop_share_pct", 100.0 * (vp_after - vp_before) * fit.k_prop / 5e6);
    print_figure("agree_phase_pct", agree_phase_step.percent);
    print_figure("agree_freq_pct", agree_word_step.percent);
    print_figure("agree_trace_pct", agree_word_trace.percent);
    print_cycles(tr);
    print_figure("replay_runs", replay.runs());
    print_figure("replay_mismatches", replay.mismatches());
    print_figure("kfine_mhz_per_v", fit.k_fine / 1e6);
    print_figure("kprop_mhz_per_v", fit.k_prop / 1e6);
    print_figure("cpu_minutes", spice_cpu_seconds() / 60.0);
    print_figure("wall_minutes", clock.seconds() / 60.0);
    return 0;
}

// the transistor cycles alone, for design work
int cycles_bench(const Corner& corner) {
    ReplayTally replay;
    const OscFit fit = corner_fit(corner);
    Presets settle = base_presets(fit);
    settle.ref_t0 = 0.25 * t_ref;
    const double vtrip = refbuf_trip(corner, corner.dir + "/trip", fit, settle);
    Presets cycles = align_transistor(corner, corner.dir + "/tr", transistor_presets(fit), fit, vtrip, replay);
    cycles.tstop = cycles.ref_t0 + transistor_cycles * t_ref;
    const TransistorResult run = transistor_run(corner, corner.dir + "/tr/cycles", cycles, vtrip, replay);
    print_cycles(cycle_figures(corner, run, cycles));
    print_figure("replay_mismatches", replay.mismatches());
    print_figure("cpu_minutes", spice_cpu_seconds() / 60.0);
    return 0;
}

int full_bench(const Corner& corner) {
    const std::string dir = corner.dir;
    ReplayTally replay;
    const OscFit fit = corner_fit(corner);
    Presets settle = base_presets(fit);
    settle.ref_t0 = 0.25 * t_ref;
    const double vtrip = refbuf_trip(corner, dir + "/full/trip", fit, settle);
    Presets presets = align_transistor(corner, dir + "/full", transistor_presets(fit), fit, vtrip, replay);
    presets.tphase = 0.1e-6;
    presets.step = phase_step;
    presets.word_cycle = 180;
    presets.jump_cycle = 180;
    presets.jump_step = static_cast<int>(std::lround(5e6 / fit.k_code * 1024.0));
    presets.tstop = 2.4e-6;
    const double before = spice_cpu_seconds();
    const TransistorResult run = transistor_run(corner, dir + "/full/run", presets, vtrip, replay);
    const double run_cpu = spice_cpu_seconds() - before;
    const std::vector<int> counts = periods_per_division(run.vco, run.div);
    const std::pair<int, int> lag = division_lag(run.raw, run.div, counts, corner.vdd);
    const std::vector<double> divisions = divisions_in_force(run.raw, run.div, lag.first, corner.vdd);
    const double n_final = division(word_start + word_step);
    const LockFigures lock = lock_figures(run.ref, run.div, counts, divisions, presets.tstop);
    const double f_vco = mean_frequency(run.vco, presets.tstop - 1e-6, presets.tstop);
    write_lock_data(dir + "/lock.dat", "whole transistor loop at " + corner.name, lock, run.ref, run.div, counts,
                    divisions);
    std::printf("divider periods against the modulator: %d misses at a lag of %d edges\n", lag.second, lag.first);
    std::printf("whole transistor loop at %s, schematic\n", corner.name.c_str());
    print_figure("freq_error_khz", std::abs(f_vco - n_final * f_ref) / 1e3);
    print_figure("phase_drift_ps", lock.phase_drift_ps);
    print_figure("static_offset_ps", lock.static_offset * 1e12);
    print_figure("power_mw", mean_power_mw(run.raw, corner.vdd, presets.tstop - 1e-6, presets.tstop));
    print_figure("replay_mismatches", replay.mismatches());
    print_figure("run_cpu_minutes", run_cpu / 60.0);
    print_figure("cpu_minutes", spice_cpu_seconds() / 60.0);
    return 0;
}

}  // namespace

}  // namespace jc

int run_loop_bench(const std::string& mode) {
    const jc::Corner corner = jc::corner_from_env();
    jc::progress_path = corner.dir + "/progress.txt";
    if (mode == "loop") return jc::loop_bench(corner);
    if (mode == "cycles") return jc::cycles_bench(corner);
    return jc::full_bench(corner);
}
