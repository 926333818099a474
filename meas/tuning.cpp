// Oscillator tuning figures from a band and code sweep.
#include "jcmeas.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>

namespace jc {

namespace {

// Linear interpolation between the sampled codes of one band.
double at_code(const std::map<int, double>& curve, int band, double code) {
    auto upper = curve.lower_bound(static_cast<int>(std::ceil(code)));
    if (upper == curve.end() || (upper->first > code && upper == curve.begin()))
        throw std::runtime_error("band " + std::to_string(band) + " has no points around code " +
                                 std::to_string(code));
    if (upper->first == code) return upper->second;
    auto lower = std::prev(upper);
    double fraction = (code - lower->first) / (upper->first - lower->first);
    return lower->second + fraction * (upper->second - lower->second);
}

}  // namespace

std::vector<TuningPoint> read_tuning_table(const std::string& path) {
    std::vector<TuningPoint> table;
    for (const std::vector<double>& row : read_number_table(path, 3)) {
        if (!(row[2] > 0.0))
            throw std::runtime_error("table " + path + ": frequency " + std::to_string(row[2]) +
                                     " is not positive");
        table.push_back({whole_number(row[0], "band"), whole_number(row[1], "code"), row[2]});
    }
    return table;
}

std::vector<std::pair<double, double>> read_xy_table(const std::string& path) {
    std::vector<std::pair<double, double>> points;
    for (const std::vector<double>& row : read_number_table(path, 2)) points.emplace_back(row[0], row[1]);
    return points;
}

double slope(const std::vector<std::pair<double, double>>& points) {
    if (points.size() < 2) throw std::runtime_error("slope: fewer than 2 points");
    double n = static_cast<double>(points.size());
    double mean_x = 0.0, mean_y = 0.0;
    for (const auto& point : points) {
        mean_x += point.first / n;
        mean_y += point.second / n;
    }
    double sxx = 0.0, sxy = 0.0;
    for (const auto& point : points) {
        sxx += (point.first - mean_x) * (point.first - mean_x);
        sxy += (point.first - mean_x) * (point.second - mean_y);
    }
    if (!(sxx > 0.0)) throw std::runtime_error("slope: all points share one x");
    return sxy / sxx;
}

TuningFigures tuning_figures(const std::vector<TuningPoint>& table, const TuningRange& range) {
    if (!(range.code_low < range.code_high) || range.code_step < range.code_low ||
        range.code_step > range.code_high)
        throw std::runtime_error("tuning_figures: bad code range");

    std::map<int, std::map<int, double>> curves;
    for (const TuningPoint& point : table) {
        if (!std::isfinite(point.freq) || !(point.freq > 0.0))
            throw std::runtime_error("tuning_figures: band " + std::to_string(point.band) +
                                     " code " + std::to_string(point.code) + " has a bad frequency");
        if (!curves[point.band].emplace(point.code, point.freq).second)
            throw std::runtime_error("tuning_figures: band " + std::to_string(point.band) +
                                     " code " + std::to_string(point.code) + " appears twice");
    }
    if (curves.empty()) throw std::runtime_error("tuning_figures: empty table");

    TuningFigures result;
    result.f_low = std::numeric_limits<double>::infinity();
    result.f_high = -std::numeric_limits<double>::infinity();
    for (const auto& [band, curve] : curves) {
        BandFigures figures{};
        figures.band = band;
        double f_first = at_code(curve, band, range.code_low);
        double f_last = at_code(curve, band, range.code_high);
        figures.f_min = std::min(f_first, f_last);
        figures.f_max = std::max(f_first, f_last);

        std::vector<std::pair<double, double>> points{{range.code_low * range.code_volts, f_first},
                                                      {range.code_high * range.code_volts, f_last}};
        for (const auto& [code, freq] : curve) {
            if (code <= range.code_low || code >= range.code_high) continue;
            figures.f_min = std::min(figures.f_min, freq);
            figures.f_max = std::max(figures.f_max, freq);
            points.emplace_back(code * range.code_volts, freq);
        }
        figures.fine_range = f_last - f_first;
        figures.k_fine = slope(points);
        figures.f_step_code = at_code(curve, band, range.code_step);
        result.bands.push_back(figures);

        result.f_low = std::min(result.f_low, figures.f_min);
        result.f_high = std::max(result.f_high, figures.f_max);
    }

    const std::vector<BandFigures>& bands = result.bands;
    result.fine_range_min = bands.front().fine_range;
    result.k_fine_min = result.k_fine_max = bands.front().k_fine;
    for (const BandFigures& figures : bands) {
        result.fine_range_min = std::min(result.fine_range_min, figures.fine_range);
        result.k_fine_min = std::min(result.k_fine_min, figures.k_fine);
        result.k_fine_max = std::max(result.k_fine_max, figures.k_fine);
    }

    // band steps between neighbouring band numbers
    if (bands.size() >= 2) {
        result.band_step_min = std::numeric_limits<double>::infinity();
        result.band_step_max = -std::numeric_limits<double>::infinity();
        for (std::size_t i = 1; i < bands.size(); ++i) {
            if (bands[i].band != bands[i - 1].band + 1)
                throw std::runtime_error("tuning_figures: no points for band " +
                                         std::to_string(bands[i - 1].band + 1));
            double step = bands[i].f_step_code - bands[i - 1].f_step_code;
            result.band_step_min = std::min(result.band_step_min, step);
            result.band_step_max = std::max(result.band_step_max, step);
        }
    }

    // Starts are counted in integer steps to keep the last start exact.
    long starts = std::lround((range.span_start_high - range.span_start_low) / range.span_start_step);
    result.span = std::numeric_limits<double>::infinity();
    for (long i = 0; i <= starts; ++i) {
        double start = range.span_start_low + static_cast<double>(i) * range.span_start_step;
        double widest = 0.0;
        for (const BandFigures& figures : bands)
            if (figures.f_min <= start && start <= figures.f_max)
                widest = std::max(widest, figures.f_max - start);
        if (widest < result.span) {
            result.span = widest;
            result.span_worst_start = start;
        }
    }
    return result;
}

}  // namespace jc
