// Waveform measurements for the jurachirp benches. Times in seconds, frequencies in hertz.
#pragma once

#include <cstddef>
#include <string>
#include <utility>
#include <vector>

namespace jc {

// ngspice raw files

struct RawPlot {
    std::string title;
    std::string plotname;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    std::size_t points() const;
    const std::vector<double>& scale() const;
    bool has(const std::string& name) const;
    const std::vector<double>& get(const std::string& name) const;
};

std::vector<RawPlot> read_raw_plots(const std::string& path);
RawPlot read_raw(const std::string& path);

// number tables written by the decks

// Rows of exactly `columns` numbers; '#' starts a comment. Throws on a bad field or an empty table.
std::vector<std::vector<double>> read_number_table(const std::string& path, std::size_t columns);
int whole_number(double value, const std::string& what);

// edges and averages

enum class Edge { rising, falling };

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge, double hysteresis = 0.0);
std::vector<double> edges_between(const std::vector<double>& edges, double t0, double t1);
double mean_frequency(const std::vector<double>& edges, double t0, double t1);
double mean_over(const std::vector<double>& time, const std::vector<double>& value, double t0,
                 double t1);

// phase error at the PFD

struct PhasePair {
    std::size_t ref_index;
    std::size_t div_index;
    double t_ref;
    double error;  // t_div - t_ref, positive when the divider is late
};

struct PhaseErrors {
    double ref_period = 0.0;
    std::size_t unpaired = 0;
    std::vector<PhasePair> pairs;
};

PhaseErrors phase_errors(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                         double max_unpaired_share = 0.05);

std::vector<int> periods_per_division(const std::vector<double>& vco_edges,
                                      const std::vector<double>& div_edges);

struct SettledPhase {
    PhaseErrors raw;
    std::vector<double> quantization;  // q per pair
    std::vector<double> corrected;     // error - q per pair
    std::vector<double> window_means;  // corrected, oldest first, aligned to the last ref edge
    double drift = 0.0;                // last window mean minus the one before
};

SettledPhase settled_phase(const std::vector<double>& ref_edges,
                           const std::vector<double>& div_edges,
                           const std::vector<double>& vco_edges, double division, double f_ref,
                           std::size_t window = 64, double max_unpaired_share = 0.05);

// As settled_phase, with the divider's own counts: counts[j] oscillator periods from div_edges[j] to
// div_edges[j + 1], for a phase-domain oscillator that has no edges of its own.
SettledPhase settled_phase_counts(const std::vector<double>& ref_edges,
                                  const std::vector<double>& div_edges,
                                  const std::vector<int>& counts, double division, double f_ref,
                                  std::size_t window = 64, double max_unpaired_share = 0.05);

// As above, with divisions[j] the mean division in force over period j, for a run whose word changes.
SettledPhase settled_phase_counts(const std::vector<double>& ref_edges,
                                  const std::vector<double>& div_edges,
                                  const std::vector<int>& counts,
                                  const std::vector<double>& divisions, double f_ref,
                                  std::size_t window = 64, double max_unpaired_share = 0.05);

// the loop's correction in a short run started off its lock point

struct Correction {
    std::size_t cycles = 0;     // paired reference cycles
    double start_error = 0.0;   // mean t_div - t_ref over the paired cycles
    double vp_move = 0.0;       // V, last paired reference edge against the first
    double freq_move = 0.0;     // Hz, oscillator over the last three reference periods against the first three
    double phase_move = 0.0;    // s, divider against the reference source, quantization removed
    bool right_sign = false;
};

// A correction has the right sign when the divider starts at least min_offset early (or late) on
// average and vp and the oscillator's frequency fall (or rise) while the divider moves later (or
// earlier) against the reference source. vp[k] is vp at ref_edges[k]; the source's rising zero
// crossings fall at source_t0 + k / f_ref. The oscillator's edges give the modulator's counts.
Correction correction(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                      const std::vector<double>& vco_edges, const std::vector<double>& vp,
                      double division, double f_ref, double source_t0, double min_offset = 30e-12);

// frequency wander in lock

struct Wander {
    double peak_hz;
    double rms_hz;
};

// Sliding mean output frequency over window, in whole divider periods, against the mean division
// times f_ref, for every window inside [t_begin, t_end]: its largest deviation and its rms about the
// target. counts[j] oscillator periods and divisions[j] the division in force from div_edges[j] to
// div_edges[j + 1]. Throws when the edges do not cover the interval.
Wander frequency_wander(const std::vector<double>& div_edges, const std::vector<int>& counts,
                        const std::vector<double>& divisions, double f_ref, double t_begin,
                        double t_end, double window = 100e-9);

// Divider periods as the model writes them beside a trace, one a line: t_start_s t_end_s count
// division, after comment lines starting with '#'. Throws on a missing file, a garbled or short
// line, or periods that do not follow each other.
struct DividerPeriods {
    std::vector<double> edges;      // period starts, and the last period's end
    std::vector<int> counts;
    std::vector<double> divisions;
};
DividerPeriods read_divider_periods(const std::string& path);

// The model's in-lock wander against a run's, in % of the allowance: 25 % of the run's figure or
// 20 kHz, whichever is larger. 100 % is the edge of the allowance.
double wander_agreement_pct(double model_hz, double run_hz);

// oscillator tuning

struct TuningPoint {
    int band;
    int code;
    double freq;
};

struct TuningRange {
    int code_low = 16;
    int code_high = 239;
    int code_step = 128;  // band steps are taken here
    double code_volts = 1.0 / 256.0;
    double span_start_low = 4.20e9;
    double span_start_high = 4.27e9;
    double span_start_step = 1e6;
};

struct BandFigures {
    int band;
    double f_min;
    double f_max;
    double fine_range;  // f(code_high) - f(code_low)
    double k_fine;      // least-squares slope over the code range, Hz/V
    double f_step_code; // f(code_step)
};

struct TuningFigures {
    std::vector<BandFigures> bands;
    double f_low = 0.0;
    double f_high = 0.0;
    double span = 0.0;
    double span_worst_start = 0.0;
    double fine_range_min = 0.0;
    double k_fine_min = 0.0;
    double k_fine_max = 0.0;
    double band_step_min = 0.0;
    double band_step_max = 0.0;
};

std::vector<TuningPoint> read_tuning_table(const std::string& path);
std::vector<std::pair<double, double>> read_xy_table(const std::string& path);
TuningFigures tuning_figures(const std::vector<TuningPoint>& table,
                             const TuningRange& range = TuningRange());
double slope(const std::vector<std::pair<double, double>>& points);

// step-response traces, one entry a reference cycle from the first edge at or after the step

enum class StepKind { phase_step, word_step };

struct Trace {
    StepKind kind = StepKind::phase_step;
    double step = 0.0;          // s of reference delay, or Hz at the output
    bool feed_forward = false;  // word steps only
    std::string source;
    std::vector<double> t_ref;  // each column is empty when the file has none
    std::vector<double> phase_error;
    std::vector<double> freq_error;

    std::size_t cycles() const;
};

const std::size_t trace_min_cycles = 150;

Trace read_trace(const std::string& path);
void write_trace(const std::string& path, const Trace& trace);
std::string trace_title(const Trace& trace);

// Fills the columns of heading from the edges of a run: counts and divisions as for
// settled_phase_counts, t_step the time of the step.
Trace step_trace(Trace heading, const std::vector<double>& ref_edges,
                 const std::vector<double>& div_edges, const std::vector<int>& counts,
                 const std::vector<double>& divisions, double f_ref, double t_step,
                 std::size_t cycles = trace_min_cycles, std::size_t window = 64);

// model against transistors

const std::size_t settling_window_cycles = 150;  // 1 us at 150 MHz
const std::size_t trace_window_cycles = 64;

struct Agreement {
    double percent = 0.0;       // largest difference in % of scale
    std::size_t worst_cycle = 0;
    double model = 0.0;         // both traces at the worst cycle
    double transistor = 0.0;
    double scale = 0.0;         // the step, or the transistor trace's peak
};

Agreement agree_phase(const Trace& model, const Trace& transistor,
                      std::size_t cycles = settling_window_cycles);
Agreement agree_freq(const Trace& model, const Trace& transistor,
                     std::size_t cycles = settling_window_cycles);
Agreement agree_trace(const Trace& model, const Trace& transistor,
                      std::size_t cycles = trace_window_cycles);

// quantization-cancelling charge DAC

struct CancelCycle {
    int run = 0;
    int icp = 0;
    int sign = 0;         // cxs: 0 sources into vp, 1 sinks from it
    double vp = 0.0;      // V
    int code = 0;
    double charge = 0.0;  // C into vp over one reference cycle
};

struct PumpCurrent {
    int icp = 0;
    double up = 0.0;  // A
    double down = 0.0;
};

struct CancelSetting {
    double f_ref = 150e6;
    double division = 86.0 / 3.0;  // N at 4.30 GHz
    double vcm = 0.6;
    double vp_tolerance = 1e-3;
    int full_code = 16;
    int nominal_icp = 4;
    std::vector<int> gain_icps{4, 7};
};

struct CancelGain {
    int icp;
    int sign;
    double percent;
};

struct CancelFigures {
    double lsb = 0.0;         // C a unit a cycle at the nominal trim and vcm, both signs averaged
    double lsb_source = 0.0;
    double lsb_sink = 0.0;
    double gain_error = 0.0;  // worst |%| of the full code at vcm against I_cp T_ref / N
    std::vector<CancelGain> gains;
    double dnl = 0.0;         // worst |step / LSB - 1| over every run that holds each code once
    double zero = 0.0;        // worst |C| at code 0
    double vp_change = 0.0;   // worst |%| of the full code away from vcm against the same at vcm
};

// Tables that the cancel bench writes: run icp sign vp code charge, and icp up down. Throws on a
// missing file, a garbled or short line, or values out of range.
std::vector<CancelCycle> read_cancel_cycles(const std::string& path);
std::vector<PumpCurrent> read_pump_currents(const std::string& path);

// I_cp is the mean of the pump's up and down currents at the same trim. The full code must move
// charge the way its sign asks; every gain trim needs both signs at vcm, and the figures need a
// complete ramp, a code 0 and a full code away from vcm, or it throws.
CancelFigures cancel_figures(const std::vector<CancelCycle>& cycles, const std::vector<PumpCurrent>& pumps,
                             const CancelSetting& setting = CancelSetting());

}  // namespace jc
