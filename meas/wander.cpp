// Frequency wander in lock: the sliding 100 ns mean output frequency against its target.
#include "jcmeas.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

namespace jc {

// Each window runs from one divider edge to a later one, the start being the edge nearest to a
// window before the end, so that it always holds whole divider periods. Its frequency is the
// oscillator periods counted inside over its length, and its target the mean division over the same
// periods times f_ref. Windows must lie inside [t_begin, t_end].
Wander frequency_wander(const std::vector<double>& div_edges, const std::vector<int>& counts,
                        const std::vector<double>& divisions, double f_ref, double t_begin,
                        double t_end, double window) {
    if (div_edges.size() < 2) throw std::runtime_error("frequency_wander: fewer than 2 divider edges");
    if (counts.size() + 1 != div_edges.size())
        throw std::runtime_error("frequency_wander: " + std::to_string(counts.size()) + " counts for " +
                                 std::to_string(div_edges.size()) + " divider edges, one fewer is needed");
    if (divisions.size() != counts.size())
        throw std::runtime_error("frequency_wander: " + std::to_string(divisions.size()) + " divisions for " +
                                 std::to_string(counts.size()) + " counts");
    if (!(f_ref > 0.0)) throw std::runtime_error("frequency_wander: the reference frequency must be positive");
    if (!(window > 0.0)) throw std::runtime_error("frequency_wander: the window must be positive");
    if (!(t_end - t_begin >= window))
        throw std::runtime_error("frequency_wander: the interval is shorter than one window");
    for (std::size_t i = 0; i < div_edges.size(); ++i) {
        if (!std::isfinite(div_edges[i])) throw std::runtime_error("frequency_wander: non-finite divider edge");
        if (i > 0 && !(div_edges[i] > div_edges[i - 1]))
            throw std::runtime_error("frequency_wander: divider edges are not increasing");
    }
    for (std::size_t j = 0; j < counts.size(); ++j) {
        if (counts[j] < 1) throw std::runtime_error("frequency_wander: a count below 1");
        if (!(divisions[j] > 0.0)) throw std::runtime_error("frequency_wander: a division that is not positive");
    }

    const auto first = std::lower_bound(div_edges.begin(), div_edges.end(), t_begin);
    const auto after = std::upper_bound(div_edges.begin(), div_edges.end(), t_end);
    if (after - first < 2) throw std::runtime_error("frequency_wander: fewer than 2 divider edges in the interval");
    const std::size_t begin = static_cast<std::size_t>(first - div_edges.begin());
    const std::size_t end = static_cast<std::size_t>(after - div_edges.begin());

    // A run that stops early, or starts late, leaves a gap that the windows would not see.
    const double longest = window / 4.0;
    if (div_edges[begin] - t_begin > longest || t_end - div_edges[end - 1] > longest)
        throw std::runtime_error("frequency_wander: the divider edges do not cover the interval");

    // prefix sums over the periods
    std::vector<double> periods(div_edges.size(), 0.0);
    std::vector<double> wanted(div_edges.size(), 0.0);
    for (std::size_t j = 0; j < counts.size(); ++j) {
        periods[j + 1] = periods[j] + counts[j];
        wanted[j + 1] = wanted[j] + divisions[j];
    }

    Wander result{0.0, 0.0};
    double square_sum = 0.0;
    std::size_t windows = 0;
    std::size_t start = begin;
    for (std::size_t k = begin + 1; k < end; ++k) {
        const double opening = div_edges[k] - window;
        if (opening < div_edges[begin] - 0.5 * (div_edges[begin + 1] - div_edges[begin])) continue;
        while (start + 1 < k && std::abs(div_edges[start + 1] - opening) <= std::abs(div_edges[start] - opening))
            ++start;
        const double length = div_edges[k] - div_edges[start];
        const double frequency = (periods[k] - periods[start]) / length;
        const double target = (wanted[k] - wanted[start]) / static_cast<double>(k - start) * f_ref;
        const double deviation = frequency - target;
        result.peak_hz = std::max(result.peak_hz, std::abs(deviation));
        square_sum += deviation * deviation;
        ++windows;
    }
    if (windows == 0) throw std::runtime_error("frequency_wander: no whole window in the interval");
    result.rms_hz = std::sqrt(square_sum / static_cast<double>(windows));
    return result;
}

DividerPeriods read_divider_periods(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open the divider periods");
    DividerPeriods periods;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        if (text.empty() || text[0] == '#') continue;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        std::istringstream words(text);
        double t_start = 0.0, t_end = 0.0, division = 0.0;
        int count = 0;
        std::string extra;
        if (!(words >> t_start >> t_end >> count >> division) || (words >> extra))
            throw std::runtime_error(where + "expected 't_start t_end count division', got '" + text + "'");
        if (!std::isfinite(t_start) || !std::isfinite(t_end) || !(t_end > t_start))
            throw std::runtime_error(where + "the period does not end after it starts");
        if (!periods.edges.empty() && std::abs(t_start - periods.edges.back()) > 1e-15)
            throw std::runtime_error(where + "the period does not start where the one before ended");
        if (periods.edges.empty()) periods.edges.push_back(t_start);
        periods.edges.push_back(t_end);
        periods.counts.push_back(count);
        periods.divisions.push_back(division);
    }
    if (periods.counts.empty()) throw std::runtime_error(path + ": no divider period");
    return periods;
}

double wander_agreement_pct(double model_hz, double run_hz) {
    if (!std::isfinite(model_hz) || !std::isfinite(run_hz) || model_hz < 0.0 || run_hz < 0.0)
        throw std::runtime_error("wander_agreement_pct: the wanders must be finite and not negative");
    const double allowance = std::max(0.25 * run_hz, 20e3);
    return 100.0 * std::abs(model_hz - run_hz) / allowance;
}

}  // namespace jc
