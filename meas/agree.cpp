// Model against transistors: the largest per-cycle difference of two step-response traces.
#include "jcmeas.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace jc {

namespace {

std::string describe(const Trace& trace) { return trace_title(trace).substr(2); }

void check_same_step(const Trace& model, const Trace& transistor, const std::string& who) {
    const bool same_kind = model.kind == transistor.kind && model.feed_forward == transistor.feed_forward;
    const bool same_step = std::abs(model.step - transistor.step) <= 1e-9 * std::abs(transistor.step);
    if (!same_kind || !same_step)
        throw std::runtime_error(who + ": the model's trace (" + describe(model) + ") and the transistors' (" +
                                 describe(transistor) + ") follow different steps");
}

const std::vector<double>& phase_column(const Trace& trace, const std::string& who, const char* side) {
    if (trace.phase_error.empty()) throw std::runtime_error(who + ": the " + side + " trace has no phase_error_s");
    return trace.phase_error;
}

const std::vector<double>& freq_column(const Trace& trace, const std::string& who, const char* side) {
    if (trace.freq_error.empty()) throw std::runtime_error(who + ": the " + side + " trace has no freq_error_hz");
    return trace.freq_error;
}

Agreement largest_difference(const std::vector<double>& model, const std::vector<double>& transistor,
                             std::size_t cycles, double scale, const std::string& who) {
    if (cycles == 0) throw std::runtime_error(who + ": zero cycles");
    if (model.size() < cycles || transistor.size() < cycles)
        throw std::runtime_error(who + ": " + std::to_string(std::min(model.size(), transistor.size())) +
                                 " cycles in a trace, " + std::to_string(cycles) + " are needed");
    if (!(scale > 0.0) || !std::isfinite(scale)) throw std::runtime_error(who + ": the scale is not positive");

    Agreement result;
    result.scale = scale;
    double worst = -1.0;
    for (std::size_t k = 0; k < cycles; ++k) {
        const double difference = std::abs(model[k] - transistor[k]);
        if (!std::isfinite(difference)) throw std::runtime_error(who + ": non-finite value at cycle " + std::to_string(k));
        if (difference > worst) {
            worst = difference;
            result.worst_cycle = k;
            result.model = model[k];
            result.transistor = transistor[k];
        }
    }
    result.percent = 100.0 * worst / scale;
    return result;
}

}  // namespace

Agreement agree_phase(const Trace& model, const Trace& transistor, std::size_t cycles) {
    const std::string who = "agree_phase";
    check_same_step(model, transistor, who);
    if (transistor.kind != StepKind::phase_step) throw std::runtime_error(who + ": the traces do not follow a phase step");
    return largest_difference(phase_column(model, who, "model"), phase_column(transistor, who, "transistor"), cycles,
                              std::abs(transistor.step), who);
}

Agreement agree_freq(const Trace& model, const Trace& transistor, std::size_t cycles) {
    const std::string who = "agree_freq";
    check_same_step(model, transistor, who);
    if (transistor.kind != StepKind::word_step) throw std::runtime_error(who + ": the traces do not follow a word step");
    return largest_difference(freq_column(model, who, "model"), freq_column(transistor, who, "transistor"), cycles,
                              std::abs(transistor.step), who);
}

// The scale is the transistor trace's own peak, so that a model which moves the right way by the wrong
// amount shows its error in full, however small the trace is against the step.
Agreement agree_trace(const Trace& model, const Trace& transistor, std::size_t cycles) {
    const std::string who = "agree_trace";
    check_same_step(model, transistor, who);
    if (transistor.kind != StepKind::word_step || transistor.feed_forward)
        throw std::runtime_error(who + ": the traces must follow a word step without feed-forward");
    const std::vector<double>& reference = phase_column(transistor, who, "transistor");
    if (reference.size() < cycles)
        throw std::runtime_error(who + ": " + std::to_string(reference.size()) + " cycles in the transistor trace, " +
                                 std::to_string(cycles) + " are needed");
    double peak = 0.0;
    for (std::size_t k = 0; k < cycles; ++k) peak = std::max(peak, std::abs(reference[k]));
    if (!(peak > 0.0)) throw std::runtime_error(who + ": the transistor trace is flat at zero");
    return largest_difference(phase_column(model, who, "model"), reference, cycles, peak, who);
}

}  // namespace jc
