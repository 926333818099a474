// The sign of the loop's correction in a short transistor run.
#include "jcmeas.hpp"

#include <cmath>
#include <stdexcept>

namespace jc {

namespace {

// whole oscillator periods between the first and last of its edges inside [t0, t1]
double frequency_between(const std::vector<double>& vco_edges, double t0, double t1) {
    const std::vector<double> inside = edges_between(vco_edges, t0, t1);
    if (inside.size() < 3)
        throw std::runtime_error("correction: fewer than 3 oscillator edges between two reference edges");
    return static_cast<double>(inside.size() - 1) / (inside.back() - inside.front());
}

int sign(double value) { return (value > 0.0) - (value < 0.0); }

}  // namespace

Correction correction(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                      const std::vector<double>& vco_edges, const std::vector<double>& vp,
                      double division, double f_ref, double source_t0, double min_offset) {
    if (!(f_ref > 0.0)) throw std::runtime_error("correction: the reference frequency must be positive");
    if (!(division >= 16.0 && division <= 31.0))
        throw std::runtime_error("correction: the division is outside the chain's 16..31");
    if (!std::isfinite(source_t0)) throw std::runtime_error("correction: the source's first edge is not finite");
    if (vp.size() != ref_edges.size())
        throw std::runtime_error("correction: " + std::to_string(vp.size()) + " vp samples for " +
                                 std::to_string(ref_edges.size()) + " reference edges");
    for (double value : vp)
        if (!std::isfinite(value)) throw std::runtime_error("correction: a vp sample is not finite");

    // The first divider edges of a run are placed on the reference, so none may go unpaired.
    const PhaseErrors errors = phase_errors(ref_edges, div_edges, 0.0);
    const std::vector<PhasePair>& pairs = errors.pairs;
    if (pairs.size() < 6)
        throw std::runtime_error("correction: " + std::to_string(pairs.size()) + " paired cycles, at least 6 are needed");
    for (std::size_t i = 1; i < pairs.size(); ++i)
        if (pairs[i].div_index != pairs[i - 1].div_index + 1)
            throw std::runtime_error("correction: a divider edge between two paired cycles has no reference edge");

    Correction result;
    result.cycles = pairs.size();
    for (const PhasePair& pair : pairs) result.start_error += pair.error;
    result.start_error /= static_cast<double>(pairs.size());

    const PhasePair& first = pairs.front();
    const PhasePair& last = pairs.back();
    result.vp_move = vp[last.ref_index] - vp[first.ref_index];

    const double f_first = frequency_between(vco_edges, ref_edges[first.ref_index], ref_edges[first.ref_index + 3]);
    const double f_last = frequency_between(vco_edges, ref_edges[last.ref_index - 3], ref_edges[last.ref_index]);
    result.freq_move = f_last - f_first;

    // The buffer between the source and clk_ref settles over the first cycles and moves clk_ref by
    // tens of ps, so the divider is timed against the source itself.
    const std::vector<double> paired_div(div_edges.begin() + static_cast<std::ptrdiff_t>(first.div_index),
                                         div_edges.begin() + static_cast<std::ptrdiff_t>(last.div_index) + 1);
    const std::vector<int> counts = periods_per_division(vco_edges, paired_div);
    double quantization = 0.0;
    for (int count : counts) quantization += (static_cast<double>(count) - division) / (division * f_ref);
    const double period = 1.0 / f_ref;
    auto against_source = [&](double t_div) {
        return t_div - (source_t0 + std::round((t_div - source_t0) / period) * period);
    };
    result.phase_move = against_source(paired_div.back()) - quantization - against_source(paired_div.front());

    const int drive = sign(result.start_error);
    result.right_sign = std::abs(result.start_error) >= min_offset && sign(result.vp_move) == drive &&
                        sign(result.freq_move) == drive && sign(result.phase_move) == -drive;
    return result;
}

}  // namespace jc
