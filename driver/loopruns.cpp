// The loop bench: settling run with the behavioural oscillator and divider fitted at the corner, ten
// reference cycles on transistors alone, and the whole transistor loop as a recorded target.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "jcmeas.hpp"
#include "oscfit.hpp"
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

double division(int word) { return word / 65536.0; }

struct Presets {
    int band = 8;
    double code = 128.0;   // DAC LSB, with fraction
    int icp = 4;
    int mantissa = 5;
    int shift = 3;
    int word_cycle = -1;   // clk_ref cycle of the word step, -1 for none
    int jump_cycle = -1;   // clk_ref cycle of the feed-forward step
    int jump_step = 0;     // 2^-10 LSB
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

// The logic's model, the logic pins at their presets in the operating point, and the run's params.
std::string presets_text(const Presets& presets, const Corner& corner) {
    const int code_fixed = static_cast<int>(std::lround(presets.code * 1024.0));
    const int code_int = code_fixed >> 10;
    const int p_start = word_start / 65536 - 16;
    const int word_next = word_start + word_step;
    std::ostringstream text;
    text << "* presets of this run\n";
    text << ".param ref_t0=" << fmt(presets.ref_t0, 12) << " tphase=" << fmt(presets.tphase, 9)
         << " phase_step=" << fmt(presets.step, 6) << " p_start=" << p_start << "\n";
    text << ".model jc_logic d_cosim simulation=\"ivlng\" delay=150p sim_args=[\"jc_loop_cosim\""
         << " \"+word=" << word_start << "\" \"+word_next=" << word_next << "\" \"+code=" << code_fixed
         << "\" \"+band=" << presets.band << "\" \"+icp=" << presets.icp << "\" \"+m=" << presets.mantissa
         << "\" \"+g=" << presets.shift << "\" \"+word_cycle=" << presets.word_cycle
         << "\" \"+jump_cycle=" << presets.jump_cycle << "\" \"+jump_step=" << presets.jump_step << "\"]\n";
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

void compile_logic(const Corner& corner, const std::string& folder) {
    const std::string command = "cd '" + folder + "' && iverilog -g2012 -o jc_loop_cosim '" + corner.root +
                                "/benches/cosim/jc_loop_cosim.sv' '" + corner.root + "'/rtl/*.sv";
    if (std::system(command.c_str()) != 0) throw std::runtime_error("iverilog failed in " + folder);
}

std::map<std::string, std::string> deck_keys(const Corner& corner, double tstop) {
    return {{"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"ROOT", corner.root},
            {"TSTOP", fmt(tstop, 9)}};
}

// prepares a run folder: logic compiled, presets written, deck filled
SpiceRun run_loop_deck(const Corner& corner, const std::string& folder, const std::string& deck,
                       const Presets& presets, const std::string& extra) {
    SpiceRun made;
    std::string mkdir = "mkdir -p '" + folder + "'";
    if (std::system(mkdir.c_str()) != 0) throw std::runtime_error("cannot make " + folder);
    compile_logic(corner, folder);
    write_text(folder + "/presets.spice", presets_text(presets, corner) + extra);
    const std::string text =
        fill_template(read_text(corner.root + "/benches/" + deck), deck_keys(corner, presets.tstop));
    return run_spice(corner, folder, text);
}

std::vector<double> rising(const RawPlot& raw, const std::string& name, double vdd) {
    return crossings(raw.scale(), raw.get(name), 0.5 * vdd, Edge::rising, 0.1 * vdd);
}

// value of a signal at time t, linear between points
double sample(const RawPlot& raw, const std::string& name, double t) {
    const auto& time = raw.scale();
    const auto& value = raw.get(name);
    auto after = std::lower_bound(time.begin(), time.end(), t);
    if (after == time.begin()) return value.front();
    if (after == time.end()) return value.back();
    const std::size_t i = static_cast<std::size_t>(after - time.begin());
    const double share = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + share * (value[i] - value[i - 1]);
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
    SettledPhase phase;
    std::vector<double> div;
    std::vector<double> ref;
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

void write_lock_data(const std::string& path, const std::string& title, const SettledPhase& phase,
                     const std::vector<double>& ref, const std::vector<double>& div,
                     const std::vector<int>& counts, const std::vector<double>& divisions) {
    std::ofstream out(path);
    out << "# " << title << "\n# time_us phase_error_ps freq_error_khz, ? before the first full window\n";
    const auto& pairs = phase.raw.pairs;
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
        out << fmt(ref[pairs[i].ref_index] * 1e6, 8) << " " << fmt(phase.corrected[i] * 1e12, 6) << " "
            << freq_khz << "\n";
    }
}

// ---- settling run: transistor core, behavioural oscillator and divider ----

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
                        const Presets& presets, double phase0) {
    const SpiceRun run = run_loop_deck(corner, folder, "loop_settle.sp", presets, beh_params(fit, 400e-12, phase0));
    SettleResult result;
    result.raw = read_raw(run.folder + "/settle.raw");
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

double phase_of(const std::vector<double>& ref, const std::vector<double>& div, int cycles) {
    const PhaseErrors errors = phase_errors(ref, div, 0.5);
    if (errors.pairs.size() < 2) throw std::runtime_error("no paired edges to align the divider");
    double sum = 0.0;
    int used = 0;
    for (std::size_t i = 1; i < errors.pairs.size() && used < cycles; ++i, ++used) sum += errors.pairs[i].error;
    return sum / used;
}

// The divider's first edge is placed on a reference edge: one short run measures the offset.
double aligned_phase0(const Corner& corner, const std::string& folder, const OscFit& fit, Presets presets) {
    const double t_div = division(word_start) / fit.freq;
    double phase0 = 0.0;
    presets.tstop = 40e-9;
    for (int tries = 0; tries < 3; ++tries) {
        const SettleResult probe = settle_run(corner, folder + "/align" + std::to_string(tries), fit, presets, phase0);
        const double offset = phase_of(probe.ref, probe.div, 3);
        std::fprintf(stderr, "settling alignment %d: divider %.1f ps after the reference\n", tries, offset * 1e12);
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
};

TransistorResult transistor_run(const Corner& corner, const std::string& folder, const Presets& presets,
                                double vtrip) {
    // The coupling capacitor of the reference buffer starts charged as in steady state, so that a
    // reference that starts off its zero crossing does not shift the first edges.
    const double v0 = ref_amplitude * std::sin(-2.0 * M_PI * f_ref * presets.ref_t0);
    std::ostringstream extra;
    if (vtrip > 0.0) extra << ".ic v(xpll.xcore.xrefbuf.bias)=" << fmt(vtrip + v0, 6) << "\n";
    const SpiceRun run = run_loop_deck(corner, folder, "loop_tr.sp", presets, extra.str());
    TransistorResult result;
    result.raw = read_raw(run.folder + "/tr.raw");
    result.ref = rising(result.raw, "clk_ref", corner.vdd);
    result.div = rising(result.raw, "clk_div", corner.vdd);
    std::vector<double> tank(result.raw.points());
    const auto& p = result.raw.get("v(tank_p)");
    const auto& n = result.raw.get("v(tank_n)");
    for (std::size_t i = 0; i < tank.size(); ++i) tank[i] = p[i] - n[i];
    result.vco = crossings(result.raw.scale(), tank, 0.0, Edge::rising, 0.05);
    return result;
}

// The reference is moved until its first edge lands on the divider's first edge plus offset.
Presets align_transistor(const Corner& corner, const std::string& folder, Presets presets, double offset,
                         double& vtrip) {
    presets.tstop = 12e-9;
    presets.ref_t0 = 0.0;
    vtrip = 0.0;
    for (int tries = 0; tries < 4; ++tries) {
        const std::string run_folder = folder + "/align" + std::to_string(tries);
        TransistorResult probe = transistor_run(corner, run_folder, presets, vtrip);
        if (tries == 0) vtrip = probe.raw.get("v(xpll.xcore.xrefbuf.bias)").front();
        if (probe.div.empty() || probe.ref.empty())
            throw std::runtime_error("no divider or reference edge within 12 ns of the start");
        const double delay = probe.ref.front() - presets.ref_t0 -
                             t_ref * std::floor((probe.ref.front() - presets.ref_t0) / t_ref);
        const double first_div = probe.div.front();
        if (first_div - offset - delay > t_ref)
            throw std::runtime_error("the divider's first edge comes " + fmt(first_div * 1e9, 4) +
                                     " ns after the start, later than one reference period");
        const double wanted = first_div + offset - delay;
        const double moved = std::abs(wanted - presets.ref_t0);
        std::fprintf(stderr, "transistor alignment %d: first divider edge %.4f ns, reference moved %.1f ps\n", tries,
                     first_div * 1e9, moved * 1e12);
        presets.ref_t0 = wanted;
        if (tries > 0 && moved < 5e-12) break;
    }
    return presets;
}

// ---- figures ----

void print_figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

void note(const std::string& text) { std::fprintf(stderr, "%s\n", text.c_str()); }

LockFigures lock_figures(const std::vector<double>& ref, const std::vector<double>& div,
                         const std::vector<int>& counts, const std::vector<double>& divisions,
                         double t_end) {
    LockFigures figures;
    figures.phase = settled_phase_counts(ref, div, counts, divisions, f_ref, window, 0.05);
    figures.phase_drift_ps = std::abs(figures.phase.drift) * 1e12;
    const double f = mean_output_frequency(div, counts, t_end);
    figures.freq_error_khz = std::abs(f - divisions.back() * f_ref) / 1e3;
    return figures;
}

double mean_power_mw(const RawPlot& raw, double vdd, double t0, double t1) {
    return -mean_over(raw.scale(), raw.get("i(vdd)"), t0, t1) * vdd * 1e3;
}

// ---- benches ----

struct CycleFigures {
    int division_errors = 0;
    bool right_sign = false;
    double power_mw = 0.0;
    double full_estimate = 0.0;
};

// the oscillator at this corner, for the presets and the behavioural oscillator
OscFit corner_fit(const Corner& corner) {
    const OscFit fit = fit_oscillator(corner, corner.dir + "/osc", division(word_start) * f_ref);
    note(describe(fit));
    return fit;
}

void print_cycles(const CycleFigures& figures) {
    print_figure("power_mw", figures.power_mw);
    print_figure("tr_division_errors", figures.division_errors);
    print_figure("tr_correction_ok", figures.right_sign ? 1 : 0);
    print_figure("full_run_estimate_minutes", figures.full_estimate);
}

CycleFigures transistor_cycles(const Corner& corner, const std::string& dir, const OscFit& fit) {
    // Eleven reference cycles on transistors alone, twice from the same presets: aligned, and with the
    // reference 30 ps late. The oscillator's bias networks settle over microseconds after its start, so
    // the runs share that drift, and their difference is the loop's own answer to the 30 ps.
    Presets cycles = transistor_presets(fit);
    double vtrip = 0.0;
    cycles = align_transistor(corner, dir + "/tr", cycles, 0.0, vtrip);
    cycles.tstop = cycles.ref_t0 + 11.5 * t_ref;
    const double cpu_before = spice_cpu_seconds();
    const TransistorResult tr = transistor_run(corner, dir + "/tr/aligned", cycles, vtrip);
    // the whole 2.4 us run on transistors, scaled from this one's CPU time
    const double full_estimate = (spice_cpu_seconds() - cpu_before) * 2.4e-6 / cycles.tstop / 60.0;
    Presets late = cycles;
    late.ref_t0 += phase_step;
    const TransistorResult stepped = transistor_run(corner, dir + "/tr/late", late, vtrip);

    // count: every divider period against the word the modulator set
    const std::vector<int> counts = periods_per_division(tr.vco, tr.div);
    const std::pair<int, int> lag = division_lag(tr.raw, tr.div, counts, corner.vdd);
    const int best_errors = lag.second;

    // correction: with the divider early against the reference, vp must end lower and the phase
    // difference shrink
    const PhaseErrors aligned_errors = phase_errors(tr.ref, tr.div, 0.2);
    const PhaseErrors late_errors = phase_errors(stepped.ref, stepped.div, 0.2);
    std::vector<double> difference;
    double t_end = 0.0;
    for (const PhasePair& aligned : aligned_errors.pairs)
        for (const PhasePair& shifted : late_errors.pairs)
            if (shifted.ref_index == aligned.ref_index) {
                difference.push_back(shifted.error - aligned.error);
                t_end = aligned.t_ref;
            }
    const std::size_t cycles_paired = difference.size();
    if (cycles_paired < 8) throw std::runtime_error("fewer than 8 cycles paired in both transistor runs");
    const double start_error = 0.5 * (difference[0] + difference[1]);
    const double end_error = 0.5 * (difference[cycles_paired - 1] + difference[cycles_paired - 2]);
    const double vp_moved = sample(stepped.raw, "v(xpll.xcore.vp)", t_end) - sample(tr.raw, "v(xpll.xcore.vp)", t_end);
    const bool right_sign = start_error < 0.0 && vp_moved < 0.0 && std::abs(end_error) < std::abs(start_error);
    const double power = mean_power_mw(tr.raw, corner.vdd, tr.div[tr.div.size() - 6], tr.div.back());

    note("transistors, late reference against aligned: phase " + fmt(start_error * 1e12, 4) + " ps at the start, " +
         fmt(end_error * 1e12, 4) + " ps after " + std::to_string(cycles_paired) + " cycles; vp " +
         fmt(vp_moved * 1e3, 4) + " mV; divider periods " + std::to_string(best_errors) + " wrong at a lag of " +
         std::to_string(lag.first));
    CycleFigures figures;
    figures.division_errors = best_errors;
    figures.right_sign = right_sign;
    figures.power_mw = power;
    figures.full_estimate = full_estimate;
    return figures;
}


int loop_bench(const Corner& corner) {
    const std::string dir = corner.dir;
    const OscFit fit = corner_fit(corner);
    Presets presets = base_presets(fit);
    note("integral gain m " + std::to_string(presets.mantissa) + ", g " + std::to_string(presets.shift) + ": " +
         fmt(integral_gain(presets, fit.k_code) / 1e3, 4) + " kHz a bit");

    // settling run: phase step at 0.1 us, 5 MHz jump with feed-forward at 1.2 us
    presets.tphase = 0.1e-6;
    presets.step = phase_step;
    presets.word_cycle = 180;
    presets.jump_cycle = 180;
    presets.jump_step = static_cast<int>(std::lround(5e6 / fit.k_code * 1024.0));
    const double phase0 = aligned_phase0(corner, dir + "/settle", fit, presets);
    presets.tstop = 2.4e-6;
    const SettleResult settle = settle_run(corner, dir + "/settle/run", fit, presets, phase0);
    const LockFigures lock = lock_figures(settle.ref, settle.div, settle.counts, settle.divisions, presets.tstop);
    write_lock_data(dir + "/lock.dat",
                    "settling run at " + corner.name + ", schematic: transistor core, behavioural oscillator and divider",
                    lock.phase, settle.ref, settle.div, settle.counts, settle.divisions);

    const CycleFigures tr = transistor_cycles(corner, dir, fit);

    note("settling run: figures freq_error_khz and phase_drift_ps; transistor run: power_mw and tr_*");
    print_figure("freq_error_khz", lock.freq_error_khz);
    print_figure("phase_drift_ps", lock.phase_drift_ps);
    print_cycles(tr);
    print_figure("kfine_mhz_per_v", fit.k_fine / 1e6);
    print_figure("kprop_mhz_per_v", fit.k_prop / 1e6);
    print_figure("cpu_minutes", spice_cpu_seconds() / 60.0);
    return 0;
}

// the transistor cycles alone, for design work
int cycles_bench(const Corner& corner) {
    const OscFit fit = corner_fit(corner);
    const CycleFigures tr = transistor_cycles(corner, corner.dir, fit);
    print_cycles(tr);
    print_figure("cpu_minutes", spice_cpu_seconds() / 60.0);
    return 0;
}

// 5 MHz word step without feed-forward: the integral path alone must take the step over from the
// proportional path. Its share is the move of vfine, averaged over 64 cycles, times K_fine.
int integ_bench(const Corner& corner) {
    const std::string dir = corner.dir;
    const OscFit fit = corner_fit(corner);
    Presets presets = base_presets(fit);
    // the step comes after the start-up transient, which lasts about 0.4 us
    presets.word_cycle = 90;
    const double phase0 = aligned_phase0(corner, dir + "/integ", fit, presets);
    presets.tstop = 90 * t_ref + 1.2e-6;
    const SettleResult run = settle_run(corner, dir + "/integ/run", fit, presets, phase0);

    const auto& time = run.raw.scale();
    const double t_step = presets.word_cycle * t_ref;
    const double t_last = presets.tstop - window * t_ref;
    const double vfine_before = mean_over(time, run.raw.get("v(vfine)"), t_step - 30 * t_ref, t_step);
    const double vfine_after = mean_over(time, run.raw.get("v(vfine)"), t_last, presets.tstop);
    const double vp_before = mean_over(time, run.raw.get("v(xcore.vp)"), t_step - 30 * t_ref, t_step);
    const double vp_after = mean_over(time, run.raw.get("v(xcore.vp)"), t_last, presets.tstop);
    const double integral_share = (vfine_after - vfine_before) * fit.k_fine / 5e6;
    const double proportional_share = (vp_after - vp_before) * fit.k_prop / 5e6;

    note("integral path: vfine moved " + fmt((vfine_after - vfine_before) * 1e3, 4) + " mV, vp " +
         fmt((vp_after - vp_before) * 1e3, 4) + " mV, over the last 64 cycles of 1.2 us after the step");
    print_figure("int_share_pct", 100.0 * integral_share);
    print_figure("prop_share_pct", 100.0 * proportional_share);
    print_figure("cpu_minutes", spice_cpu_seconds() / 60.0);
    return 0;
}

int full_bench(const Corner& corner) {
    const std::string dir = corner.dir;
    const OscFit fit = corner_fit(corner);
    Presets presets = transistor_presets(fit);
    double vtrip = 0.0;
    presets = align_transistor(corner, dir + "/full", presets, 0.0, vtrip);
    presets.tphase = 0.1e-6;
    presets.step = phase_step;
    presets.word_cycle = 180;
    presets.jump_cycle = 180;
    presets.jump_step = static_cast<int>(std::lround(5e6 / fit.k_code * 1024.0));
    presets.tstop = 2.4e-6;
    const double before = spice_cpu_seconds();
    const TransistorResult run = transistor_run(corner, dir + "/full/run", presets, vtrip);
    const double run_cpu = spice_cpu_seconds() - before;
    const std::vector<int> counts = periods_per_division(run.vco, run.div);
    const std::pair<int, int> lag = division_lag(run.raw, run.div, counts, corner.vdd);
    const std::vector<double> divisions = divisions_in_force(run.raw, run.div, lag.first, corner.vdd);
    const double n_final = division(word_start + word_step);
    const LockFigures lock = lock_figures(run.ref, run.div, counts, divisions, presets.tstop);
    const double f_vco = mean_frequency(run.vco, presets.tstop - 1e-6, presets.tstop);
    write_lock_data(dir + "/lock.dat", "whole transistor loop at " + corner.name, lock.phase, run.ref, run.div,
                    counts, divisions);
    std::printf("divider periods against the modulator: %d misses at a lag of %d edges\n", lag.second, lag.first);
    std::printf("whole transistor loop at %s, schematic\n", corner.name.c_str());
    print_figure("freq_error_khz", std::abs(f_vco - n_final * f_ref) / 1e3);
    print_figure("phase_drift_ps", lock.phase_drift_ps);
    print_figure("power_mw", mean_power_mw(run.raw, corner.vdd, presets.tstop - 1e-6, presets.tstop));
    print_figure("run_cpu_minutes", run_cpu / 60.0);
    print_figure("cpu_minutes", spice_cpu_seconds() / 60.0);
    return 0;
}

}  // namespace

}  // namespace jc

int run_loop_bench(const std::string& mode) {
    const jc::Corner corner = jc::corner_from_env();
    if (mode == "loop") return jc::loop_bench(corner);
    if (mode == "integ") return jc::integ_bench(corner);
    if (mode == "cycles") return jc::cycles_bench(corner);
    return jc::full_bench(corner);
}
