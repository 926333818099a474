#include "check.hpp"
#include "jcmeas.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

namespace {

const std::string cases = JC_CASES_DIR;
const std::string scratch = JC_SCRATCH_DIR;

const double f_ref = 150e6;
const double t_ref = 1.0 / f_ref;
const double division = 86.0 / 3.0;
const double t_vco = 1.0 / (division * f_ref);

// the own row's limit, as doc/agreement.md gives it
const double trace_limit_pct = 10.0;
const double locked_limit_pct = 20.0;

jc::Trace phase_trace(double step = 30e-12, std::size_t cycles = 160) {
    jc::Trace trace;
    trace.kind = jc::StepKind::phase_step;
    trace.step = step;
    trace.source = "known answer";
    for (std::size_t k = 0; k < cycles; ++k) trace.phase_error.push_back(-step * std::exp(-static_cast<double>(k) / 30.0));
    return trace;
}

jc::Trace word_trace(bool feed_forward = false, std::size_t cycles = 160) {
    jc::Trace trace;
    trace.kind = jc::StepKind::word_step;
    trace.step = 5e6;
    trace.feed_forward = feed_forward;
    trace.source = "known answer";
    for (std::size_t k = 0; k < cycles; ++k) {
        trace.phase_error.push_back(100e-12 * std::sin(M_PI * k / 40.0) * std::exp(-static_cast<double>(k) / 60.0));
        trace.freq_error.push_back(-5e6 * std::exp(-static_cast<double>(k) / 20.0));
    }
    return trace;
}

std::string write_text(const std::string& name, const std::string& text) {
    const std::string path = scratch + "/" + name;
    std::ofstream(path) << text;
    return path;
}

jc::Trace recorded(const std::string& name) { return jc::read_trace(cases + "/agree_" + name + ".txt"); }

void report(const char* row, const char* pair, const jc::Agreement& result) {
    std::printf("%-14s %-16s %7.2f %% at cycle %zu\n", row, pair, result.percent, result.worst_cycle);
}

}  // namespace

// ---- known answers ----

JC_TEST(agree_phase_known_answer) {
    jc::Trace transistor = phase_trace();
    jc::Trace model = transistor;
    model.phase_error[37] += 4.5e-12;
    jc::Agreement result = jc::agree_phase(model, transistor);
    CHECK_NEAR(result.percent, 15.0, 1e-9);
    CHECK(result.worst_cycle == 37);
    CHECK_NEAR(result.scale, 30e-12, 1e-24);
    CHECK_NEAR(result.model - result.transistor, 4.5e-12, 1e-24);

    // a model with twice the response, and one with the sign swapped
    jc::Trace doubled = transistor;
    jc::Trace swapped = transistor;
    for (double& value : doubled.phase_error) value *= 2.0;
    for (double& value : swapped.phase_error) value = -value;
    CHECK_NEAR(jc::agree_phase(doubled, transistor).percent, 100.0, 1e-9);
    CHECK_NEAR(jc::agree_phase(swapped, transistor).percent, 200.0, 1e-9);
    CHECK(jc::agree_phase(doubled, transistor).worst_cycle == 0);
}

JC_TEST(agree_phase_window_edges) {
    jc::Trace transistor = phase_trace();
    jc::Trace model = transistor;
    model.phase_error[150] += 20e-12;
    CHECK_NEAR(jc::agree_phase(model, transistor).percent, 0.0, 1e-12);
    model.phase_error[149] += 3e-12;
    CHECK_NEAR(jc::agree_phase(model, transistor).percent, 10.0, 1e-9);
    CHECK(jc::agree_phase(model, transistor).worst_cycle == 149);
    CHECK_NEAR(jc::agree_phase(model, transistor, 151).percent, 200.0 / 3.0, 1e-9);
}

JC_TEST(agree_worst_in_both_orders) {
    jc::Trace transistor = phase_trace();
    jc::Trace early = transistor;
    early.phase_error[10] += 9e-12;
    early.phase_error[120] -= 6e-12;
    jc::Trace late = transistor;
    late.phase_error[10] += 6e-12;
    late.phase_error[120] -= 9e-12;
    CHECK_NEAR(jc::agree_phase(early, transistor).percent, 30.0, 1e-9);
    CHECK(jc::agree_phase(early, transistor).worst_cycle == 10);
    CHECK_NEAR(jc::agree_phase(late, transistor).percent, 30.0, 1e-9);
    CHECK(jc::agree_phase(late, transistor).worst_cycle == 120);

    // the locked rows do not depend on which trace is which
    CHECK_NEAR(jc::agree_phase(transistor, early).percent, 30.0, 1e-9);
    CHECK_NEAR(jc::agree_phase(transistor, late).percent, 30.0, 1e-9);
}

JC_TEST(agree_freq_known_answer) {
    jc::Trace transistor = word_trace();
    jc::Trace model = transistor;
    model.freq_error[3] -= 0.6e6;
    model.freq_error[90] += 0.4e6;
    jc::Agreement result = jc::agree_freq(model, transistor);
    CHECK_NEAR(result.percent, 12.0, 1e-9);
    CHECK(result.worst_cycle == 3);
    CHECK_NEAR(jc::agree_freq(transistor, model).percent, 12.0, 1e-9);

    jc::Trace swapped = transistor;
    for (double& value : swapped.freq_error) value = -value;
    CHECK_NEAR(jc::agree_freq(swapped, transistor).percent, 200.0, 1e-9);

    // the phase column plays no part
    for (double& value : model.phase_error) value *= 3.0;
    CHECK_NEAR(jc::agree_freq(model, transistor).percent, 12.0, 1e-9);
}

JC_TEST(agree_trace_known_answer) {
    jc::Trace transistor = word_trace();
    double peak = 0.0;
    for (std::size_t k = 0; k < 64; ++k) peak = std::max(peak, std::abs(transistor.phase_error[k]));

    jc::Trace model = transistor;
    model.phase_error[50] += 0.2 * peak;
    model.phase_error[70] += 0.9 * peak;  // past the 64 cycles
    jc::Agreement result = jc::agree_trace(model, transistor);
    CHECK_NEAR(result.percent, 20.0, 1e-9);
    CHECK(result.worst_cycle == 50);
    CHECK_NEAR(result.scale, peak, 1e-24);

    // scaled by the transistor trace's peak, so the order of the traces matters
    jc::Trace doubled = transistor;
    for (double& value : doubled.phase_error) value *= 2.0;
    CHECK_NEAR(jc::agree_trace(doubled, transistor).percent, 100.0, 1e-9);
    CHECK_NEAR(jc::agree_trace(transistor, doubled).percent, 50.0, 1e-9);

    jc::Trace swapped = transistor;
    for (double& value : swapped.phase_error) value = -value;
    CHECK_NEAR(jc::agree_trace(swapped, transistor).percent, 200.0, 1e-9);
}

JC_TEST(agree_mismatched_steps_fail) {
    jc::Trace phase = phase_trace();
    jc::Trace word = word_trace();
    CHECK_THROWS(jc::agree_phase(phase, word), "follow different steps");
    CHECK_THROWS(jc::agree_freq(word, phase), "follow different steps");
    CHECK_THROWS(jc::agree_phase(phase_trace(20e-12), phase), "follow different steps");
    CHECK_THROWS(jc::agree_freq(word_trace(true), word), "follow different steps");
    CHECK_THROWS(jc::agree_phase(word, word), "do not follow a phase step");
    CHECK_THROWS(jc::agree_freq(phase, phase), "do not follow a word step");
    CHECK_THROWS(jc::agree_trace(word_trace(true), word_trace(true)), "without feed-forward");
    CHECK_THROWS(jc::agree_trace(phase, phase), "without feed-forward");
}

JC_TEST(agree_missing_cycles_or_columns_fail) {
    CHECK_THROWS(jc::agree_phase(phase_trace(30e-12, 149), phase_trace()), "149 cycles in a trace, 150");
    CHECK_THROWS(jc::agree_phase(phase_trace(), phase_trace(30e-12, 149)), "149 cycles in a trace, 150");
    CHECK_THROWS(jc::agree_trace(word_trace(false, 63), word_trace()), "63 cycles in a trace, 64");
    CHECK_THROWS(jc::agree_trace(word_trace(), word_trace(false, 63)), "63 cycles in the transistor trace");

    jc::Trace no_freq = word_trace();
    no_freq.freq_error.clear();
    CHECK_THROWS(jc::agree_freq(no_freq, word_trace()), "model trace has no freq_error_hz");
    CHECK_THROWS(jc::agree_freq(word_trace(), no_freq), "transistor trace has no freq_error_hz");
    jc::Trace no_phase = word_trace();
    no_phase.phase_error.clear();
    CHECK_THROWS(jc::agree_trace(word_trace(), no_phase), "transistor trace has no phase_error_s");

    jc::Trace flat = word_trace();
    for (double& value : flat.phase_error) value = 0.0;
    CHECK_THROWS(jc::agree_trace(word_trace(), flat), "flat at zero");
    jc::Trace broken = phase_trace();
    broken.phase_error[5] = NAN;
    CHECK_THROWS(jc::agree_phase(broken, phase_trace()), "non-finite value at cycle 5");
}

// ---- trace files ----

JC_TEST(trace_round_trip) {
    jc::Trace written = word_trace();
    written.source = "settling run at tt, schematic";
    for (std::size_t k = 0; k < written.cycles(); ++k) written.t_ref.push_back(0.8e-6 + k * t_ref);
    const std::string path = scratch + "/trace_round_trip.txt";
    jc::write_trace(path, written);

    std::ifstream in(path);
    std::string title;
    std::string columns;
    std::getline(in, title);
    std::getline(in, columns);
    CHECK(title == "# trace word_step 5e+06 no_ff | settling run at tt, schematic");
    CHECK(columns == "# cycle t_ref_s phase_error_s freq_error_hz");

    jc::Trace read = jc::read_trace(path);
    CHECK(read.kind == jc::StepKind::word_step && !read.feed_forward);
    CHECK_NEAR(read.step, 5e6, 1e-6);
    CHECK(read.source == written.source);
    CHECK(read.cycles() == 160);
    CHECK_NEAR(read.t_ref[159], written.t_ref[159], 1e-17);
    CHECK_NEAR(read.phase_error[20], written.phase_error[20], 1e-16);
    CHECK_NEAR(read.freq_error[1], written.freq_error[1], 5.0);

    // a phase step with one column
    jc::Trace phase = phase_trace(-30e-12);
    jc::write_trace(path, phase);
    jc::Trace back = jc::read_trace(path);
    CHECK(back.kind == jc::StepKind::phase_step);
    CHECK_NEAR(back.step, -30e-12, 1e-20);
    CHECK(back.t_ref.empty() && back.freq_error.empty() && back.phase_error.size() == 160);
    CHECK_NEAR(back.phase_error[0], 30e-12, 1e-16);
}

JC_TEST(trace_write_refuses_bad_traces) {
    jc::Trace ragged = word_trace();
    ragged.freq_error.pop_back();
    CHECK_THROWS(jc::write_trace(scratch + "/ragged.txt", ragged), "159 entries, not 160");
    jc::Trace broken = phase_trace();
    broken.phase_error[3] = INFINITY;
    CHECK_THROWS(jc::write_trace(scratch + "/broken.txt", broken), "non-finite");
    jc::Trace nameless = phase_trace();
    nameless.source.clear();
    CHECK_THROWS(jc::write_trace(scratch + "/nameless.txt", nameless), "source");
}

JC_TEST(trace_garbled_files_fail) {
    CHECK_THROWS(jc::read_trace(cases + "/agree_missing_column.txt"), "agree_missing_column.txt:6: missing column");
    CHECK_THROWS(jc::read_trace(cases + "/agree_garbled_value.txt"), ":5: non-numeric freq_error_hz '-4.7q5e+06'");
    CHECK_THROWS(jc::read_trace(cases + "/agree_cycle_gap.txt"), ":7: cycle 5 where 4 was due (cycle gap)");
    CHECK_THROWS(jc::read_trace(cases + "/agree_empty.txt"), "empty file");
    CHECK_THROWS(jc::read_trace(cases + "/agree_bad_title.txt"), "needs 'ff' or 'no_ff'");
    CHECK_THROWS(jc::read_trace(cases + "/agree_short.txt"), "12 cycles, at least 150");
    CHECK_THROWS(jc::read_trace(cases + "/agree_no_such_file.txt"), "cannot open");
}

JC_TEST(trace_header_faults_fail) {
    const std::string row = "0 -3e-11\n";
    CHECK_THROWS(jc::read_trace(write_text("t1.txt", "# trace phase_step 30e-12\n# cycle phase_error_s\n" + row)),
                 "no '| source'");
    CHECK_THROWS(jc::read_trace(write_text("t2.txt", "# trace phase_step 30e-12 |  \n# cycle phase_error_s\n" + row)),
                 "names no source");
    CHECK_THROWS(jc::read_trace(write_text("t3.txt", "# trace band_step 30e-12 | x\n# cycle phase_error_s\n" + row)),
                 "unknown step kind 'band_step'");
    CHECK_THROWS(jc::read_trace(write_text("t4.txt", "# trace phase_step 0 | x\n# cycle phase_error_s\n" + row)),
                 "not a nonzero number");
    CHECK_THROWS(jc::read_trace(write_text("t5.txt", "# trace phase_step 30e-12 ff | x\n# cycle phase_error_s\n" + row)),
                 "a phase step takes no 'ff'");
    CHECK_THROWS(jc::read_trace(write_text("t6.txt", "# trace phase_step 30e-12 | x\n# cycle phase_err\n" + row)),
                 "unknown column 'phase_err'");
    CHECK_THROWS(jc::read_trace(write_text("t7.txt", "# trace phase_step 30e-12 | x\n# cycle\n0\n")),
                 "no data column besides cycle");
    CHECK_THROWS(jc::read_trace(write_text("t8.txt", "# trace phase_step 30e-12 | x\n0 -3e-11\n")),
                 "second line is not '# cycle ...'");
    CHECK_THROWS(jc::read_trace(write_text("t9.txt", "# trace phase_step 30e-12 | x\n# cycle phase_error_s\n")),
                 "no cycles");
    CHECK_THROWS(jc::read_trace(write_text("t10.txt", "# trace phase_step 30e-12 | x\n# cycle phase_error_s\n1 0\n")),
                 "cycle 1 where 0 was due");
    CHECK_THROWS(jc::read_trace(write_text("t11.txt", "# trace phase_step 30e-12 | x\n# cycle phase_error_s\n0 nan\n")),
                 "non-numeric phase_error_s 'nan'");
    CHECK_THROWS(jc::read_trace(write_text("t12.txt", "# trace phase_step 30e-12 | x\n# cycle phase_error_s\n0 1 2\n")),
                 "more fields than columns");
}

// ---- traces from edges ----

namespace {

// A fractional divider at 86/3 behind an exact oscillator, with offset added to divider edge j.
struct Edges {
    std::vector<double> ref;
    std::vector<double> div;
    std::vector<int> counts;
};

Edges edges(int cycles, double (*offset)(int)) {
    Edges run;
    int accumulator = 0;
    long index = 0;
    for (int j = 0; j < cycles + 2; ++j) {
        run.div.push_back(0.5e-9 + index * t_vco + 20e-12 + offset(j));
        accumulator += 2;
        const int n = 28 + (accumulator >= 3 ? 1 : 0);
        if (accumulator >= 3) accumulator -= 3;
        run.counts.push_back(n);
        index += n;
    }
    run.counts.pop_back();
    for (int k = 0; k < cycles; ++k) run.ref.push_back(0.5e-9 + k * t_ref);
    return run;
}

double no_offset(int) { return 0.0; }

// the divider 30 ps early from edge 100 on, recovering with 20 cycles
double recovering(int j) { return j < 100 ? 0.0 : -30e-12 * std::exp(-(j - 100) / 20.0); }

jc::Trace heading(jc::StepKind kind, double step) {
    jc::Trace trace;
    trace.kind = kind;
    trace.step = step;
    trace.source = "synthetic edges";
    return trace;
}

}  // namespace

JC_TEST(step_trace_phase_known_answer) {
    const Edges run = edges(300, recovering);
    const std::vector<double> divisions(run.counts.size(), division);
    const double t_step = run.ref[100] - 1e-9;
    jc::Trace trace = jc::step_trace(heading(jc::StepKind::phase_step, 30e-12), run.ref, run.div, run.counts,
                                     divisions, f_ref, t_step);
    CHECK(trace.cycles() == 150);
    CHECK_NEAR(trace.t_ref[0], run.ref[100], 1e-18);
    for (int c : {0, 1, 20, 149}) CHECK_NEAR(trace.phase_error[c], recovering(100 + c), 1e-15);

    // frequency over the period that ends at the cycle's divider edge, positive when fast
    const double period = run.counts[100] * t_vco + recovering(101) - recovering(100);
    CHECK_NEAR(trace.freq_error[1], run.counts[100] / period - division * f_ref, 1.0);
    CHECK(trace.freq_error[1] < -0.5e6);
    CHECK_NEAR(trace.freq_error[0], 28.0 / (28 * t_vco - 30e-12) - division * f_ref, 1.0);

    // the first reference edge at or after the step
    CHECK_NEAR(jc::step_trace(heading(jc::StepKind::phase_step, 30e-12), run.ref, run.div, run.counts, divisions,
                              f_ref, run.ref[100]).t_ref[0], run.ref[100], 1e-18);
    CHECK_NEAR(jc::step_trace(heading(jc::StepKind::phase_step, 30e-12), run.ref, run.div, run.counts, divisions,
                              f_ref, run.ref[100] + 1e-12).t_ref[0], run.ref[101], 1e-18);
}

JC_TEST(step_trace_removes_mean_before_step) {
    const Edges run = edges(300, no_offset);
    const std::vector<double> divisions(run.counts.size(), division);
    jc::Trace trace = jc::step_trace(heading(jc::StepKind::phase_step, 30e-12), run.ref, run.div, run.counts,
                                     divisions, f_ref, run.ref[80]);
    // the divider is 20 ps late throughout, which the mean before the step takes out
    for (double value : trace.phase_error) CHECK_NEAR(value, 0.0, 1e-15);
    for (double value : trace.freq_error) CHECK_NEAR(value, 0.0, 1.0);
}

JC_TEST(step_trace_division_in_force) {
    // the word rises by 1/30 from divider period 120 on while the oscillator stays, so the oscillator
    // is 5 MHz slow against the new target and the divider edge falls ever later against the target
    const Edges run = edges(300, no_offset);
    std::vector<double> divisions(run.counts.size(), division);
    for (std::size_t j = 120; j < divisions.size(); ++j) divisions[j] = division + 1.0 / 30.0;
    jc::Trace trace = jc::step_trace(heading(jc::StepKind::word_step, 5e6), run.ref, run.div, run.counts, divisions,
                                     f_ref, run.ref[118]);
    CHECK_NEAR(trace.freq_error[0], 0.0, 1.0);
    CHECK_NEAR(trace.freq_error[2], 0.0, 1.0);
    CHECK_NEAR(trace.freq_error[3], -5e6, 1.0);
    CHECK_NEAR(trace.freq_error[100], -5e6, 1.0);
    // each later period adds (1/30) of an oscillator period at the new division to the error
    const double per_cycle = (1.0 / 30.0) / ((division + 1.0 / 30.0) * f_ref);
    CHECK_NEAR(trace.phase_error[2], 0.0, 1e-15);
    CHECK_NEAR(trace.phase_error[12], 10 * per_cycle, 0.3e-12);
}

JC_TEST(step_trace_short_runs_fail) {
    const Edges run = edges(300, no_offset);
    const std::vector<double> divisions(run.counts.size(), division);
    jc::Trace phase = heading(jc::StepKind::phase_step, 30e-12);
    CHECK_THROWS(jc::step_trace(phase, run.ref, run.div, run.counts, divisions, f_ref, run.ref[63]),
                 "63 reference cycles before the step, 64");
    CHECK_THROWS(jc::step_trace(phase, run.ref, run.div, run.counts, divisions, f_ref, run.ref[151]),
                 "149 reference cycles after the step, 150");
    std::vector<double> gap = run.ref;
    gap.erase(gap.begin() + 200);
    CHECK_THROWS(jc::step_trace(phase, gap, run.div, run.counts, divisions, f_ref, run.ref[100]),
                 "reference edges 199 and 200 are 2");
}

// ---- recorded behavioural-loop traces ----

namespace {

struct Rows {
    jc::Agreement phase;
    jc::Agreement freq;
    jc::Agreement trace;
};

Rows rows_against_reference(const std::string& stem, const char* pair) {
    const Rows rows{jc::agree_phase(recorded("phase_" + stem), recorded("phase_reference")),
                    jc::agree_freq(recorded("word_" + stem), recorded("word_reference")),
                    jc::agree_trace(recorded("word_" + stem), recorded("word_reference"))};
    report("agree_phase", pair, rows.phase);
    report("agree_freq", pair, rows.freq);
    report("agree_trace", pair, rows.trace);
    return rows;
}

}  // namespace

JC_TEST(agree_recorded_normal_pair_passes) {
    const Rows rows = rows_against_reference("model", "normal");
    CHECK(rows.phase.percent < locked_limit_pct);
    CHECK(rows.freq.percent < locked_limit_pct);
    CHECK(rows.trace.percent < trace_limit_pct);
    CHECK_NEAR(rows.phase.percent, 6.15, 0.01);
    CHECK_NEAR(rows.freq.percent, 4.99, 0.01);
    CHECK_NEAR(rows.trace.percent, 0.63, 0.01);
}

// The locked rows pass a dead TDC path, which the own row must catch.
JC_TEST(agree_recorded_dead_tdc_fails) {
    const Rows rows = rows_against_reference("dead_tdc", "dead TDC path");
    CHECK(rows.trace.percent > trace_limit_pct);
    CHECK(rows.phase.percent < locked_limit_pct && rows.freq.percent < locked_limit_pct);
    CHECK_NEAR(rows.trace.percent, 19.53, 0.01);
    CHECK(rows.trace.worst_cycle == 63);
    CHECK_NEAR(rows.trace.scale, 129.5e-12, 0.1e-12);
    CHECK_NEAR(rows.phase.percent, 11.10, 0.01);
    CHECK_NEAR(rows.freq.percent, 13.29, 0.01);
}

JC_TEST(agree_recorded_half_kprop_fails) {
    const Rows rows = rows_against_reference("half_kprop", "K_prop halved");
    CHECK(rows.trace.percent > trace_limit_pct);
    CHECK_NEAR(rows.trace.percent, 70.72, 0.01);
    CHECK_NEAR(rows.phase.percent, 35.31, 0.01);
    CHECK_NEAR(rows.freq.percent, 35.39, 0.01);
}

JC_TEST(agree_recorded_mismatch_fails) {
    CHECK_THROWS(jc::agree_phase(recorded("word_model"), recorded("phase_reference")), "follow different steps");
    CHECK_THROWS(jc::agree_trace(recorded("phase_model"), recorded("word_reference")), "follow different steps");
}
