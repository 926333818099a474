// Step-response traces from raw files of benches/loop_beh.sp. It made the recorded agreement cases
// tests/cases/agree_phase_*.txt and agree_word_*.txt, as doc/agreement.md describes.
#include "jcmeas.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

// presets of benches/loop_beh.sp
const double vdd = 1.2;
const double f_ref = 150e6;
const double word_start = 1878699.0 / 65536.0;
const double word_next = 1880884.0 / 65536.0;

const char* const usage =
    "usage: agree_case RAW OUT phase_step STEP T_STEP SOURCE\n"
    "       agree_case RAW OUT word_step STEP ff|no_ff T_STEP SOURCE\n"
    "T_STEP is a time in s, or cycle=N for the Nth rising clk_ref edge as the logic counts them\n";

double sample(const jc::RawPlot& raw, const std::string& name, double t) {
    const auto& time = raw.scale();
    const auto& value = raw.get(name);
    auto after = std::lower_bound(time.begin(), time.end(), t);
    if (after == time.begin()) return value.front();
    if (after == time.end()) return value.back();
    const std::size_t i = static_cast<std::size_t>(after - time.begin());
    return value[i - 1] + (t - time[i - 1]) / (time[i] - time[i - 1]) * (value[i] - value[i - 1]);
}

// oscillator periods in each divider period, from the integral of the oscillator's frequency
std::vector<int> counts_from_frequency(const jc::RawPlot& raw, const std::vector<double>& div) {
    const auto& time = raw.scale();
    const auto& ghz = raw.get("v(xpll.xosc.fosc)");
    std::vector<int> counts;
    for (std::size_t j = 0; j + 1 < div.size(); ++j) {
        const double t0 = div[j];
        const double t1 = div[j + 1];
        double cycles = 0.0;
        double t = t0;
        double f = sample(raw, "v(xpll.xosc.fosc)", t0);
        auto next = std::upper_bound(time.begin(), time.end(), t0);
        for (; next != time.end() && *next < t1; ++next) {
            const double f_next = ghz[static_cast<std::size_t>(next - time.begin())];
            cycles += 0.5 * (f + f_next) * 1e9 * (*next - t);
            t = *next;
            f = f_next;
        }
        cycles += 0.5 * (f + sample(raw, "v(xpll.xosc.fosc)", t1)) * 1e9 * (t1 - t);
        const double whole = std::round(cycles);
        if (std::abs(cycles - whole) > 0.2)
            throw std::runtime_error("divider period " + std::to_string(j) + " holds " + std::to_string(cycles) +
                                     " oscillator periods, not near a whole number");
        counts.push_back(static_cast<int>(whole));
    }
    return counts;
}

// P reaches the pins at the falling clk_div edge after the one that set it; the lag with the
// fewest counts unlike 16 + P tells which divider period each P governs.
int division_lag(const jc::RawPlot& raw, const std::vector<double>& div, const std::vector<int>& counts) {
    std::vector<int> set;
    for (std::size_t e = 0; e + 1 < div.size(); ++e) {
        const double t = div[e] + 0.75 * (div[e + 1] - div[e]);
        int p = 0;
        for (int i = 0; i < 4; ++i) p += (sample(raw, "p" + std::to_string(i), t) > 0.5 * vdd ? 1 : 0) << i;
        set.push_back(16 + p);
    }
    int best = -1;
    std::size_t fewest = counts.size();
    for (int lag = 0; lag <= 2; ++lag) {
        std::size_t misses = 0;
        for (std::size_t j = static_cast<std::size_t>(lag) + 1; j < counts.size() && j - lag < set.size(); ++j)
            misses += counts[j] != set[j - static_cast<std::size_t>(lag)] ? 1 : 0;
        if (misses < fewest) {
            fewest = misses;
            best = lag;
        }
    }
    if (best < 0 || fewest > counts.size() / 100)
        throw std::runtime_error("no lag matches the divider's counts to P, " + std::to_string(fewest) + " misses");
    std::fprintf(stderr, "agree_case: P governs the divider period %d edges on, %zu misses\n", best, fewest);
    return best;
}

// the word that the modulator held when it set the P of each period
std::vector<double> divisions_in_force(const jc::RawPlot& raw, const std::vector<double>& div, int lag) {
    std::vector<double> divisions;
    for (std::size_t j = 0; j + 1 < div.size(); ++j) {
        const long edge = static_cast<long>(j) - lag;
        const double t = edge < 0 ? 0.0 : div[static_cast<std::size_t>(edge)] - 0.5e-9;
        divisions.push_back(sample(raw, "word_new", t) > 0.5 * vdd ? word_next : word_start);
    }
    return divisions;
}

double number(const std::string& text, const char* what) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(std::string(what) + " '" + text + "' is not a number");
    return value;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc < 7) throw std::runtime_error(usage);
        const std::vector<std::string> args(argv + 1, argv + argc);
        jc::Trace heading;
        std::size_t next = 4;
        if (args[2] == "phase_step") {
            heading.kind = jc::StepKind::phase_step;
        } else if (args[2] == "word_step" && args.size() == 7 && (args[4] == "ff" || args[4] == "no_ff")) {
            heading.kind = jc::StepKind::word_step;
            heading.feed_forward = args[4] == "ff";
            next = 5;
        } else {
            throw std::runtime_error(usage);
        }
        if (args.size() != next + 2) throw std::runtime_error(usage);
        heading.step = number(args[3], "step");
        heading.source = args[next + 1];

        const jc::RawPlot raw = jc::read_raw(args[0]);
        const std::vector<double> ref = jc::crossings(raw.scale(), raw.get("clk_ref"), 0.5 * vdd, jc::Edge::rising, 0.1 * vdd);
        const std::vector<double> div = jc::crossings(raw.scale(), raw.get("clk_div"), 0.5 * vdd, jc::Edge::rising, 0.1 * vdd);
        const std::vector<int> counts = counts_from_frequency(raw, div);
        const std::vector<double> divisions = divisions_in_force(raw, div, division_lag(raw, div, counts));

        double t_step = 0.0;
        const std::string& when = args[next];
        if (when.compare(0, 6, "cycle=") == 0) {
            const double cycle = number(when.substr(6), "cycle");
            if (cycle < 1 || cycle > static_cast<double>(ref.size()) || cycle != std::floor(cycle))
                throw std::runtime_error("no reference edge " + when);
            t_step = ref[static_cast<std::size_t>(cycle) - 1];
        } else {
            t_step = number(when, "T_STEP");
        }

        jc::Trace trace = jc::step_trace(heading, ref, div, counts, divisions, f_ref, t_step);

        // the cases keep only the columns that their rows read
        trace.t_ref.clear();
        if (trace.kind == jc::StepKind::phase_step) trace.freq_error.clear();
        jc::write_trace(args[1], trace);
        std::fprintf(stderr, "agree_case: %s from the reference edge at %.4f us\n", args[1].c_str(),
                     ref[static_cast<std::size_t>(std::lower_bound(ref.begin(), ref.end(), t_step) - ref.begin())] * 1e6);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "agree_case: %s\n", error.what());
        return 1;
    }
    return 0;
}
