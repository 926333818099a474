// Phase error at the PFD and the modulator's quantization phase.
#include "jcmeas.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace jc {

namespace {

void check_edges(const std::vector<double>& edges, const char* who, const char* what) {
    for (std::size_t i = 0; i < edges.size(); ++i) {
        if (!std::isfinite(edges[i]))
            throw std::runtime_error(std::string(who) + ": non-finite " + what + " edge");
        if (i > 0 && !(edges[i] > edges[i - 1]))
            throw std::runtime_error(std::string(who) + ": " + what + " edges are not increasing");
    }
}

double median_period(const std::vector<double>& edges) {
    std::vector<double> periods;
    for (std::size_t i = 1; i < edges.size(); ++i) periods.push_back(edges[i] - edges[i - 1]);
    std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
    return periods[periods.size() / 2];
}

}  // namespace

PhaseErrors phase_errors(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                         double max_unpaired_share) {
    check_edges(ref_edges, "phase_errors", "reference");
    check_edges(div_edges, "phase_errors", "divider");
    if (ref_edges.size() < 2) throw std::runtime_error("phase_errors: fewer than 2 reference edges");
    if (div_edges.empty()) throw std::runtime_error("phase_errors: no divider edges");

    PhaseErrors result;
    result.ref_period = median_period(ref_edges);
    double reach = 0.5 * result.ref_period;

    std::size_t last_div = div_edges.size();
    for (std::size_t k = 0; k < ref_edges.size(); ++k) {
        double t_ref = ref_edges[k];
        auto after = std::lower_bound(div_edges.begin(), div_edges.end(), t_ref);
        std::size_t best = div_edges.size();
        double best_distance = reach;
        if (after != div_edges.end()) {
            best = static_cast<std::size_t>(after - div_edges.begin());
            best_distance = std::abs(*after - t_ref);
        }
        if (after != div_edges.begin()) {
            std::size_t before = static_cast<std::size_t>(after - div_edges.begin()) - 1;
            double distance = t_ref - div_edges[before];
            if (best == div_edges.size() || distance < best_distance) {
                best = before;
                best_distance = distance;
            }
        }
        // One divider edge answers one reference edge at most.
        if (best == div_edges.size() || best_distance > reach || best == last_div) {
            ++result.unpaired;
            continue;
        }
        result.pairs.push_back({k, best, t_ref, div_edges[best] - t_ref});
        last_div = best;
    }

    double share = static_cast<double>(result.unpaired) / static_cast<double>(ref_edges.size());
    if (share > max_unpaired_share)
        throw std::runtime_error("phase_errors: " + std::to_string(result.unpaired) + " of " +
                                 std::to_string(ref_edges.size()) +
                                 " reference edges have no divider edge within half a period");
    return result;
}

// Each divider period is rounded to whole oscillator periods, measured locally, so that a fixed
// divider delay does not shift the count.
std::vector<int> periods_per_division(const std::vector<double>& vco_edges,
                                      const std::vector<double>& div_edges) {
    check_edges(vco_edges, "periods_per_division", "oscillator");
    check_edges(div_edges, "periods_per_division", "divider");
    if (div_edges.size() < 2) throw std::runtime_error("periods_per_division: fewer than 2 divider edges");

    std::vector<int> counts;
    for (std::size_t j = 0; j + 1 < div_edges.size(); ++j) {
        auto first = std::lower_bound(vco_edges.begin(), vco_edges.end(), div_edges[j]);
        auto last = std::upper_bound(vco_edges.begin(), vco_edges.end(), div_edges[j + 1]);
        std::ptrdiff_t inside = last - first;
        if (inside < 2)
            throw std::runtime_error("periods_per_division: divider period " + std::to_string(j) +
                                     " holds fewer than 2 oscillator edges");
        double period = (*(last - 1) - *first) / static_cast<double>(inside - 1);
        double ratio = (div_edges[j + 1] - div_edges[j]) / period;
        double whole = std::round(ratio);
        if (std::abs(ratio - whole) > 0.35)
            throw std::runtime_error("periods_per_division: divider period " + std::to_string(j) +
                                     " is " + std::to_string(ratio) +
                                     " oscillator periods, not near a whole number");
        counts.push_back(static_cast<int>(whole));
    }
    return counts;
}

namespace {

// counts_for(first, last) gives the oscillator periods of each divider period from div_edges[first]
// to div_edges[last]; division_of(j) the mean division in force over period j.
template <typename Counts, typename Division>
SettledPhase settle(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                    Counts counts_for, Division division_of, double f_ref, std::size_t window,
                    double max_unpaired_share) {
    if (!(f_ref > 0.0)) throw std::runtime_error("settled_phase: the reference frequency must be positive");
    if (window == 0) throw std::runtime_error("settled_phase: zero window");

    SettledPhase result;
    result.raw = phase_errors(ref_edges, div_edges, max_unpaired_share);
    const std::vector<PhasePair>& pairs = result.raw.pairs;
    if (pairs.empty()) throw std::runtime_error("settled_phase: no paired cycles");

    // q over the divider edges from the first paired one on
    std::size_t first_div = pairs.front().div_index;
    std::size_t last_div = pairs.back().div_index;
    std::vector<double> q(last_div - first_div + 1, 0.0);
    if (last_div > first_div) {
        std::vector<int> counts = counts_for(first_div, last_div);
        for (std::size_t j = 0; j < counts.size(); ++j) {
            const double n = division_of(first_div + j);
            q[j + 1] = q[j] + (static_cast<double>(counts[j]) - n) / (n * f_ref);
        }
    }

    for (const PhasePair& pair : pairs) {
        double quantization = q[pair.div_index - first_div];
        result.quantization.push_back(quantization);
        result.corrected.push_back(pair.error - quantization);
    }

    // windows of reference cycles, counted back from the last reference edge
    std::size_t cycles = ref_edges.size();
    std::size_t windows = cycles / window;
    if (windows < 2)
        throw std::runtime_error("settled_phase: " + std::to_string(cycles) +
                                 " reference cycles, at least 2 windows of " +
                                 std::to_string(window) + " are needed");
    std::size_t start = cycles - windows * window;
    std::vector<double> sum(windows, 0.0);
    std::vector<std::size_t> count(windows, 0);
    for (std::size_t i = 0; i < pairs.size(); ++i) {
        if (pairs[i].ref_index < start) continue;
        std::size_t w = (pairs[i].ref_index - start) / window;
        sum[w] += result.corrected[i];
        ++count[w];
    }
    for (std::size_t w = 0; w < windows; ++w) {
        if (count[w] == 0)
            throw std::runtime_error("settled_phase: window " + std::to_string(w) +
                                     " has no paired cycle");
        result.window_means.push_back(sum[w] / static_cast<double>(count[w]));
    }
    result.drift = result.window_means[windows - 1] - result.window_means[windows - 2];
    return result;
}

}  // namespace

SettledPhase settled_phase(const std::vector<double>& ref_edges,
                           const std::vector<double>& div_edges,
                           const std::vector<double>& vco_edges, double division, double f_ref,
                           std::size_t window, double max_unpaired_share) {
    auto counts_for = [&](std::size_t first, std::size_t last) {
        std::vector<double> used(div_edges.begin() + static_cast<std::ptrdiff_t>(first),
                                 div_edges.begin() + static_cast<std::ptrdiff_t>(last) + 1);
        return periods_per_division(vco_edges, used);
    };
    if (!(division > 0.0)) throw std::runtime_error("settled_phase: the division must be positive");
    auto division_of = [division](std::size_t) { return division; };
    return settle(ref_edges, div_edges, counts_for, division_of, f_ref, window, max_unpaired_share);
}

SettledPhase settled_phase_counts(const std::vector<double>& ref_edges,
                                  const std::vector<double>& div_edges,
                                  const std::vector<int>& counts, double division, double f_ref,
                                  std::size_t window, double max_unpaired_share) {
    return settled_phase_counts(ref_edges, div_edges, counts,
                                std::vector<double>(counts.size(), division), f_ref, window,
                                max_unpaired_share);
}

SettledPhase settled_phase_counts(const std::vector<double>& ref_edges,
                                  const std::vector<double>& div_edges,
                                  const std::vector<int>& counts,
                                  const std::vector<double>& divisions, double f_ref,
                                  std::size_t window, double max_unpaired_share) {
    if (counts.size() + 1 != div_edges.size())
        throw std::runtime_error("settled_phase_counts: " + std::to_string(counts.size()) +
                                 " counts for " + std::to_string(div_edges.size()) +
                                 " divider edges, one fewer is needed");
    if (divisions.size() != counts.size())
        throw std::runtime_error("settled_phase_counts: " + std::to_string(divisions.size()) +
                                 " divisions for " + std::to_string(counts.size()) + " counts");
    for (int count : counts)
        if (count < 16 || count > 31)
            throw std::runtime_error("settled_phase_counts: division " + std::to_string(count) +
                                     " is outside the chain's 16..31");
    for (double division : divisions)
        if (!(division >= 16.0 && division <= 31.0))
            throw std::runtime_error("settled_phase_counts: a mean division is outside 16..31");
    auto counts_for = [&](std::size_t first, std::size_t last) {
        return std::vector<int>(counts.begin() + static_cast<std::ptrdiff_t>(first),
                                counts.begin() + static_cast<std::ptrdiff_t>(last));
    };
    auto division_of = [&](std::size_t j) { return divisions.at(j); };
    return settle(ref_edges, div_edges, counts_for, division_of, f_ref, window, max_unpaired_share);
}

}  // namespace jc
