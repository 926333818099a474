// Figures of the loop model: lock, relock, chirp error, bandwidth, wander and step traces
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "loop.hpp"

namespace jc::model {

// Mean oscillator frequency over the divider periods that end in (t - span, t], taken at every
// divider edge t from t_from on, with the mean division in force times f_ref as its target.
struct WindowMean {
    double t;
    double freq;
    double target;
};
std::vector<WindowMean> window_means(const std::vector<DividerPeriod>& periods, double f_ref, double span,
                                     double t_from = 0.0);

// The end of the last window mean in [t_from, t_to) that misses its target by more than limit, or
// t_from when none does.
double last_miss(const std::vector<WindowMean>& means, double t_from, double t_to, double limit);

// Closed-loop response to a sinusoidal reference delay: the divider edges, with the modulator's
// quantization removed, against the reference edges, by correlation over [t_from, t_to).
struct Response {
    double frequency;
    double gain_db;
    double phase_deg;
};
Response modulation_response(const std::vector<CycleRecord>& records, double frequency, double amplitude,
                             double start, double t_from, double t_to);

// -3 dB frequency by log interpolation between the sweep's points, negative when the response
// never falls below -3 dB
double bandwidth(const std::vector<Response>& sweep);
double peaking(const std::vector<Response>& sweep);

// Cold starts over the frame's start and the divider's phase. The phase of clk_div against clk_ref
// when the band search counts is set by nothing in the design: the oscillator's start-up time
// places its edges. These are count offsets of that start-up time, from 0 in equal steps over one
// divider period at the search's first count (band 8 at code 128, divided by the integer word of
// the frame's centre).
std::vector<double> search_phase_offsets(const Params& params, double f0, int count);

// One cold start of a sweep: its lock figure in s, or why it gave none
struct StartResult {
    double f0 = 0.0;
    double phase = 0.0;  // offset of the start-up time, s
    double lock = 0.0;
    std::string failure;
};
// The start that locked last; throws std::runtime_error on an empty sweep, a start that failed or
// a lock figure that is not a positive number.
const StartResult& slowest_start(const std::vector<StartResult>& starts);

// Step-response trace of the agreement runs
struct TraceScenario {
    std::string kind;           // phase_step or word_step
    double step = 0.0;          // s of reference delay, or Hz at the output
    bool feedforward = false;   // word_step only
    double t_step = 1e-6;
    int cycles = 200;
    Presets presets;
};
TraceScenario read_trace_scenario(const std::string& path, const Params& params);
TraceScenario parse_trace_scenario(std::istream& in, const std::string& source, const Params& params);

// Runs the scenario from its presets and returns the trace lines' data; throws when a cycle after
// the step has no divider edge paired to it.
struct TracePoint {
    int cycle;
    double t_ref;
    double phase_error;
    double freq_error;
};
// The run's divider periods, from its start to its end, go to periods when it is given.
std::vector<TracePoint> run_trace(const Params& params, const TraceScenario& scenario,
                                  std::vector<DividerPeriod>* periods = nullptr);
// one line a period: t_start_s t_end_s count division
void write_periods(std::ostream& out, const std::string& corner, const std::vector<DividerPeriod>& periods);
void write_trace(std::ostream& out, const TraceScenario& scenario, const std::string& corner,
                 const std::vector<TracePoint>& points);

}  // namespace jc::model
