#include "fitmath.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace jc {

namespace {

void check_axes(const std::vector<double>& time, const std::vector<double>& value, const char* what) {
    if (time.size() != value.size() || time.size() < 3)
        throw std::runtime_error(std::string(what) + ": needs at least 3 points of time and value");
}

}  // namespace

Waveform read_waveform(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    Waveform trace;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream fields(line);
        std::string first, second, extra;
        if (!(fields >> first)) continue;
        if (!(fields >> second) || (fields >> extra))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected two columns");
        double t = 0.0, v = 0.0;
        try {
            std::size_t used_t = 0, used_v = 0;
            t = std::stod(first, &used_t);
            v = std::stod(second, &used_v);
            if (used_t != first.size() || used_v != second.size()) throw std::invalid_argument(line);
        } catch (const std::exception&) {
            throw std::runtime_error(path + ":" + std::to_string(number) + ": not a number: '" + line + "'");
        }
        if (!std::isfinite(t) || !std::isfinite(v))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": value is not finite");
        if (!trace.time.empty() && t <= trace.time.back())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": time does not rise");
        trace.time.push_back(t);
        trace.value.push_back(v);
    }
    if (trace.time.size() < 3) throw std::runtime_error(path + ": fewer than 3 points");
    return trace;
}

double sample_at(const std::vector<double>& time, const std::vector<double>& value, double t) {
    check_axes(time, value, "sample_at");
    if (t <= time.front()) return value.front();
    if (t >= time.back()) return value.back();
    const auto upper = std::upper_bound(time.begin(), time.end(), t);
    const std::size_t i = static_cast<std::size_t>(upper - time.begin());
    const double share = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + share * (value[i] - value[i - 1]);
}

double integral(const std::vector<double>& time, const std::vector<double>& value, double t0, double t1) {
    check_axes(time, value, "integral");
    if (!(t1 > t0) || t0 < time.front() || t1 > time.back())
        throw std::runtime_error("integral: window " + std::to_string(t0) + " to " + std::to_string(t1) +
                                 " s is not inside the trace");
    double sum = 0.0;
    double t_last = t0;
    double v_last = sample_at(time, value, t0);
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= t0) continue;
        if (time[i] >= t1) break;
        sum += 0.5 * (v_last + value[i]) * (time[i] - t_last);
        t_last = time[i];
        v_last = value[i];
    }
    sum += 0.5 * (v_last + sample_at(time, value, t1)) * (t1 - t_last);
    return sum;
}

std::vector<double> integrator_charges(const std::vector<double>& time, const std::vector<double>& volts,
                                       double capacitance, double resistance, double t_first, double period,
                                       std::size_t cycles) {
    check_axes(time, volts, "integrator charges");
    if (!(capacitance > 0.0) || !(resistance > 0.0) || !(period > 0.0) || cycles == 0)
        throw std::runtime_error("integrator charges: capacitance, resistance, period and cycles must be positive");
    if (t_first < time.front() || t_first + cycles * period > time.back())
        throw std::runtime_error("integrator charges: " + std::to_string(cycles) + " cycles from " +
                                 std::to_string(t_first) + " s are not inside the trace");
    std::vector<double> charges;
    for (std::size_t k = 0; k < cycles; ++k) {
        const double t0 = t_first + k * period;
        const double t1 = t0 + period;
        const double change = sample_at(time, volts, t1) - sample_at(time, volts, t0);
        charges.push_back(capacitance * change + integral(time, volts, t0, t1) / resistance);
    }
    return charges;
}

double half_current_voltage(const std::vector<double>& volts, const std::vector<double>& current, double v_ref,
                            bool upward) {
    check_axes(volts, current, "pump range");
    for (std::size_t i = 0; i < volts.size(); ++i) {
        if (!std::isfinite(volts[i]) || !std::isfinite(current[i]))
            throw std::runtime_error("pump range: the sweep holds a value that is not finite");
        if (i > 0 && !(volts[i] > volts[i - 1])) throw std::runtime_error("pump range: the voltage does not rise");
    }
    if (!(v_ref >= volts.front() && v_ref <= volts.back()))
        throw std::runtime_error("pump range: " + std::to_string(v_ref) + " V lies outside the sweep");
    const double half = 0.5 * std::abs(sample_at(volts, current, v_ref));
    if (!(half > 0.0)) throw std::runtime_error("pump range: no current at " + std::to_string(v_ref) + " V");

    // walk away from v_ref to the first point at or below half, and interpolate back
    auto at = [&](double v) { return std::abs(sample_at(volts, current, v)); };
    double inside = v_ref;
    if (upward) {
        for (double v : volts) {
            if (v <= v_ref) continue;
            if (at(v) <= half) return inside + (v - inside) * (at(inside) - half) / (at(inside) - at(v));
            inside = v;
        }
    } else {
        for (auto v = volts.rbegin(); v != volts.rend(); ++v) {
            if (*v >= v_ref) continue;
            if (at(*v) <= half) return inside + (*v - inside) * (at(inside) - half) / (at(inside) - at(*v));
            inside = *v;
        }
    }
    throw std::runtime_error(std::string("pump range: the current stays above half ") + (upward ? "above " : "below ") +
                             std::to_string(v_ref) + " V");
}

CancelUnits cancel_units(double source_full, double source_zero, double sink_full, double sink_zero, int full) {
    for (double charge : {source_full, source_zero, sink_full, sink_zero})
        if (!std::isfinite(charge)) throw std::runtime_error("cancel units: a charge is not finite");
    if (full <= 0) throw std::runtime_error("cancel units: the full code must be positive");
    if (!(source_full > 0.0)) throw std::runtime_error("cancel units: the source's full code does not add charge");
    if (!(sink_full < 0.0)) throw std::runtime_error("cancel units: the sink's full code does not take charge");
    CancelUnits units;
    units.source = (source_full - source_zero) / full;
    units.sink = (sink_zero - sink_full) / full;
    return units;
}

TwoPoles two_poles_from_step(const std::vector<double>& time, const std::vector<double>& value, double t_step) {
    check_axes(time, value, "step fit");
    for (double v : value)
        if (!std::isfinite(v)) throw std::runtime_error("step fit: the trace holds a value that is not finite");
    if (!(t_step > time.front() && t_step < time.back()))
        throw std::runtime_error("step fit: the step is not inside the trace");

    TwoPoles poles;
    poles.start = sample_at(time, value, t_step);
    const double tail_start = time.back() - 0.05 * (time.back() - t_step);
    poles.end = integral(time, value, tail_start, time.back()) / (time.back() - tail_start);
    const double height = poles.end - poles.start;
    if (!(std::abs(height) > 0.0)) throw std::runtime_error("step fit: the trace does not move");

    // normalized error, and its area and time-weighted area after the step
    std::vector<double> error(time.size()), weighted(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) {
        error[i] = (poles.end - value[i]) / height;
        weighted[i] = (time[i] - t_step) * error[i];
    }
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] >= tail_start && std::abs(error[i]) > 2e-3)
            throw std::runtime_error("step fit: the trace has not settled in its last 5 %");
    const double area = integral(time, error, t_step, time.back());
    const double moment = integral(time, weighted, t_step, time.back());
    const double product = area * area - moment;
    const double discriminant = area * area - 4.0 * product;
    if (!(area > 0.0) || !(product > 0.0))
        throw std::runtime_error("step fit: the step is not that of two real poles (area " + std::to_string(area) +
                                 " s, product " + std::to_string(product) + " s^2)");
    if (discriminant < -1e-3 * area * area)
        throw std::runtime_error("step fit: the poles are complex, the step rings");
    const double root = std::sqrt(std::max(0.0, discriminant));
    poles.tau_slow = 0.5 * (area + root);
    poles.tau_fast = 0.5 * (area - root);
    if (!(poles.tau_fast > 0.0)) throw std::runtime_error("step fit: the fast pole is not positive");
    if (time.back() - t_step < 8.0 * poles.tau_slow)
        throw std::runtime_error("step fit: the trace is shorter than 8 slow time constants");
    poles.f_low = 1.0 / (2.0 * M_PI * poles.tau_slow);
    poles.f_high = 1.0 / (2.0 * M_PI * poles.tau_fast);
    return poles;
}

double settle_time(const std::vector<double>& time, const std::vector<double>& value, double t_start,
                   double tolerance) {
    check_axes(time, value, "settling");
    const double final_value = value.back();
    if (!(std::abs(final_value) > 0.0)) throw std::runtime_error("settling: the final value is zero");
    const double tail_start = time.back() - 0.05 * (time.back() - t_start);
    double last_out = t_start;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (!std::isfinite(value[i])) throw std::runtime_error("settling: a value is not finite");
        const double miss = std::abs(value[i] / final_value - 1.0);
        if (time[i] >= tail_start && miss > 0.25 * tolerance)
            throw std::runtime_error("settling: the trace still moves in its last 5 %");
        if (time[i] >= t_start && miss > tolerance) last_out = i + 1 < time.size() ? time[i + 1] : time[i];
    }
    return last_out - t_start;
}

PumpCurrents currents_from_charge(const std::vector<std::pair<double, double>>& offset_charge) {
    std::vector<std::pair<double, double>> late, early;
    bool has_zero = false;
    for (const auto& point : offset_charge) {
        if (!std::isfinite(point.first) || !std::isfinite(point.second))
            throw std::runtime_error("pump currents: an offset or charge is not finite");
        if (point.first >= 0.0) late.push_back(point);
        if (point.first <= 0.0) early.push_back(point);
        has_zero = has_zero || point.first == 0.0;
    }
    auto fit = [](const std::vector<std::pair<double, double>>& points, const char* side) {
        double low = 1e9, high = -1e9;
        for (const auto& point : points) {
            low = std::min(low, point.first);
            high = std::max(high, point.first);
        }
        if (points.size() < 2 || !(high > low))
            throw std::runtime_error(std::string("pump currents: the ") + side + " side needs two offsets");
        double mean_x = 0.0, mean_y = 0.0;
        for (const auto& point : points) {
            mean_x += point.first;
            mean_y += point.second;
        }
        mean_x /= points.size();
        mean_y /= points.size();
        double sxx = 0.0, sxy = 0.0;
        for (const auto& point : points) {
            sxx += (point.first - mean_x) * (point.first - mean_x);
            sxy += (point.first - mean_x) * (point.second - mean_y);
        }
        return sxy / sxx;
    };
    if (!has_zero) throw std::runtime_error("pump currents: no cycle at zero offset");
    PumpCurrents currents;
    currents.up = fit(late, "late");
    currents.dn = fit(early, "early");
    return currents;
}

namespace {

// Least squares by the normal equations with Gaussian elimination; the systems here are 3 by 3.
std::vector<double> solve_least_squares(const std::vector<std::vector<double>>& rows, const std::vector<double>& rhs) {
    const std::size_t n = rows.front().size();
    std::vector<std::vector<double>> a(n, std::vector<double>(n + 1, 0.0));
    for (std::size_t r = 0; r < rows.size(); ++r)
        for (std::size_t i = 0; i < n; ++i) {
            for (std::size_t j = 0; j < n; ++j) a[i][j] += rows[r][i] * rows[r][j];
            a[i][n] += rows[r][i] * rhs[r];
        }
    for (std::size_t col = 0; col < n; ++col) {
        std::size_t pivot = col;
        for (std::size_t r = col + 1; r < n; ++r)
            if (std::abs(a[r][col]) > std::abs(a[pivot][col])) pivot = r;
        std::swap(a[col], a[pivot]);
        if (std::abs(a[col][col]) < 1e-300) return {};
        for (std::size_t r = 0; r < n; ++r) {
            if (r == col) continue;
            const double factor = a[r][col] / a[col][col];
            for (std::size_t c = col; c <= n; ++c) a[r][c] -= factor * a[col][c];
        }
    }
    std::vector<double> x(n);
    for (std::size_t i = 0; i < n; ++i) x[i] = a[i][n] / a[i][i];
    return x;
}

}  // namespace

RealPoles real_poles_from_impedance(const std::vector<double>& frequency, const std::vector<double>& real,
                                    const std::vector<double>& imaginary, std::size_t count, double max_error) {
    const std::string who = "impedance fit";
    if (frequency.size() != real.size() || frequency.size() != imaginary.size())
        throw std::runtime_error(who + ": frequencies and values differ in length");
    if (count == 0 || frequency.size() < 2 * count + 2)
        throw std::runtime_error(who + ": " + std::to_string(frequency.size()) + " points are too few for " +
                                 std::to_string(count) + " poles");
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        if (!std::isfinite(frequency[i]) || !std::isfinite(real[i]) || !std::isfinite(imaginary[i]))
            throw std::runtime_error(who + ": a value is not finite");
        if (!(frequency[i] > 0.0) || (i > 0 && !(frequency[i] > frequency[i - 1])))
            throw std::runtime_error(who + ": the frequencies must be positive and rise");
        if (!(std::hypot(real[i], imaginary[i]) > 0.0)) throw std::runtime_error(who + ": the impedance is zero");
    }

    // candidate poles, 24 a decade over the measured band
    std::vector<double> grid;
    const double decades = std::log10(frequency.back() / frequency.front());
    const std::size_t steps = static_cast<std::size_t>(std::ceil(24.0 * decades));
    for (std::size_t i = 0; i <= steps; ++i) grid.push_back(frequency.front() * std::pow(10.0, decades * i / steps));

    auto error_of = [&](const std::vector<double>& poles, std::vector<double>& residues) {
        // rows: real and imaginary parts of each point, weighted by 1/|Z|
        std::vector<std::vector<double>> rows;
        std::vector<double> rhs;
        for (std::size_t i = 0; i < frequency.size(); ++i) {
            const double weight = 1.0 / std::hypot(real[i], imaginary[i]);
            std::vector<double> re_row, im_row;
            for (double pole : poles) {
                const double x = frequency[i] / pole;
                re_row.push_back(weight / (1.0 + x * x));
                im_row.push_back(-weight * x / (1.0 + x * x));
            }
            rows.push_back(re_row);
            rhs.push_back(weight * real[i]);
            rows.push_back(im_row);
            rhs.push_back(weight * imaginary[i]);
        }
        residues = solve_least_squares(rows, rhs);
        if (residues.empty()) return 1e300;
        double sum = 0.0;
        for (std::size_t r = 0; r < rows.size(); ++r) {
            double model = 0.0;
            for (std::size_t k = 0; k < poles.size(); ++k) model += rows[r][k] * residues[k];
            sum += (model - rhs[r]) * (model - rhs[r]);
        }
        return std::sqrt(sum / frequency.size());
    };

    RealPoles best;
    best.rms_error = 1e300;
    std::vector<std::size_t> pick(count);
    for (std::size_t k = 0; k < count; ++k) pick[k] = k;
    while (true) {
        std::vector<double> poles, residues;
        for (std::size_t index : pick) poles.push_back(grid[index]);
        const double error = error_of(poles, residues);
        if (error < best.rms_error) best = {poles, residues, error};
        // next combination of count grid points in ascending order
        std::size_t k = count;
        while (k > 0 && pick[k - 1] == grid.size() - count + k - 1) --k;
        if (k == 0) break;
        ++pick[k - 1];
        for (std::size_t j = k; j < count; ++j) pick[j] = pick[j - 1] + 1;
    }
    if (!(best.rms_error <= max_error))
        throw std::runtime_error(who + ": " + std::to_string(count) + " real poles leave " +
                                 std::to_string(100.0 * best.rms_error) + " % rms of |Z|, more than " +
                                 std::to_string(100.0 * max_error) + " %");
    return best;
}

double overlap(const std::vector<double>& time, const std::vector<double>& a, const std::vector<double>& b,
               double level, double t0, double t1) {
    check_axes(time, a, "overlap");
    check_axes(time, b, "overlap");
    std::vector<double> both(time.size());
    for (std::size_t i = 0; i < time.size(); ++i)
        both[i] = std::min(a[i], b[i]) - level;
    // time above zero, with the crossings interpolated
    double sum = 0.0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double start = std::max(t0, time[i - 1]);
        const double end = std::min(t1, time[i]);
        if (end <= start) continue;
        const double v0 = sample_at(time, both, start);
        const double v1 = sample_at(time, both, end);
        if (v0 >= 0.0 && v1 >= 0.0)
            sum += end - start;
        else if (v0 >= 0.0 || v1 >= 0.0)
            sum += (end - start) * std::max(v0, v1) / std::abs(v1 - v0);
    }
    return sum;
}

Threshold staircase_threshold(const std::vector<double>& up_levels, const std::vector<int>& up_bits,
                              const std::vector<double>& down_levels, const std::vector<int>& down_bits) {
    auto pass = [](const std::vector<double>& levels, const std::vector<int>& bits, int from, const char* name) {
        if (levels.size() != bits.size() || levels.size() < 2)
            throw std::runtime_error(std::string("comparator threshold: the ") + name + " pass is too short");
        std::size_t change = 0;
        int changes = 0;
        for (std::size_t i = 0; i < bits.size(); ++i) {
            if (bits[i] != 0 && bits[i] != 1) throw std::runtime_error("comparator threshold: a bit is not 0 or 1");
            if (i > 0 && bits[i] != bits[i - 1]) {
                ++changes;
                change = i;
            }
        }
        if (bits.front() != from || changes != 1)
            throw std::runtime_error(std::string("comparator threshold: the ") + name +
                                     " pass does not change its bit exactly once from " + std::to_string(from));
        return 0.5 * (levels[change - 1] + levels[change]);
    };
    Threshold threshold;
    threshold.rising = pass(up_levels, up_bits, 0, "rising");
    threshold.falling = pass(down_levels, down_bits, 1, "falling");
    return threshold;
}

std::map<std::string, double> log_figures(const std::string& text, const std::string& prefix) {
    static const std::regex line_pattern("^\\s*([A-Za-z_][A-Za-z0-9_]*)\\s*=\\s*(\\S*)\\s*$");
    std::map<std::string, double> figures;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::smatch found;
        if (!std::regex_match(line, found, line_pattern)) continue;
        const std::string name = found[1];
        if (name.compare(0, prefix.size(), prefix) != 0) continue;
        const std::string number = found[2];
        std::size_t used = 0;
        double value = 0.0;
        try {
            value = std::stod(number, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (number.empty() || used != number.size() || !std::isfinite(value))
            throw std::runtime_error("figure " + name + " is not a number: '" + number + "'");
        figures[name] = value;
    }
    return figures;
}

double figure(const std::map<std::string, double>& figures, const std::string& name, const std::string& where) {
    const auto found = figures.find(name);
    if (found == figures.end()) throw std::runtime_error(where + ": no figure " + name);
    return found->second;
}

void fill_from_shape(std::vector<std::vector<double>>& table, const std::vector<bool>& full, std::size_t mid) {
    if (full.size() != table.size()) throw std::runtime_error("shape fill: one flag a band is needed");
    const std::size_t columns = table.empty() ? 0 : table.front().size();
    if (mid >= columns) throw std::runtime_error("shape fill: the middle column is outside the table");
    for (const auto& row : table)
        if (row.size() != columns) throw std::runtime_error("shape fill: the bands differ in length");
    for (std::size_t band = 0; band < table.size(); ++band) {
        if (full[band]) continue;
        std::size_t nearest = table.size();
        for (std::size_t other = 0; other < table.size(); ++other) {
            const auto gap = [&](std::size_t b) { return b > band ? b - band : band - b; };
            if (full[other] && (nearest == table.size() || gap(other) < gap(nearest))) nearest = other;
        }
        if (nearest == table.size()) throw std::runtime_error("shape fill: no band has the full curve");
        const double ratio = table[band][mid] / table[nearest][mid];
        for (std::size_t c = 0; c < columns; ++c)
            if (c != mid) table[band][c] = table[band][mid] + (table[nearest][c] - table[nearest][mid]) * ratio * ratio * ratio;
    }
}

}  // namespace jc
