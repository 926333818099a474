// Edge times, mean frequency and window averages.
#include "jcmeas.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace jc {

namespace {

void check_waveform(const std::vector<double>& time, const std::vector<double>& value,
                    const char* who) {
    if (time.size() != value.size())
        throw std::runtime_error(std::string(who) + ": time and value differ in length");
    if (time.size() < 2) throw std::runtime_error(std::string(who) + ": fewer than 2 samples");
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (!std::isfinite(time[i]) || !std::isfinite(value[i]))
            throw std::runtime_error(std::string(who) + ": non-finite sample " + std::to_string(i));
        if (i > 0 && time[i] < time[i - 1])
            throw std::runtime_error(std::string(who) + ": time runs backwards at sample " +
                                     std::to_string(i));
    }
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t) {
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.begin()) return value.front();
    if (upper == time.end()) return value.back();
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    double span = time[i] - time[i - 1];
    if (span <= 0.0) return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / span;
}

}  // namespace

// An edge counts once the signal has gone the hysteresis beyond the level, and its time is the
// last crossing of the level itself, so ringing near the level gives no extra edges.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge, double hysteresis) {
    check_waveform(time, value, "crossings");
    if (!(hysteresis >= 0.0)) throw std::runtime_error("crossings: negative hysteresis");

    enum class State { unknown, low, high };
    auto settle = [&](double v) {
        if (v >= level + hysteresis) return State::high;
        if (v < level - hysteresis) return State::low;
        return State::unknown;
    };
    auto at_level = [&](std::size_t i) {
        double fraction = (level - value[i - 1]) / (value[i] - value[i - 1]);
        return time[i - 1] + fraction * (time[i] - time[i - 1]);
    };

    std::vector<double> result;
    State state = settle(value.front());
    double last_up = 0.0;
    double last_down = 0.0;
    for (std::size_t i = 1; i < value.size(); ++i) {
        if (value[i - 1] < level && value[i] >= level) last_up = at_level(i);
        if (value[i - 1] >= level && value[i] < level) last_down = at_level(i);

        State now = settle(value[i]);
        if (now == State::high && state != State::high) {
            if (state == State::low && edge == Edge::rising) result.push_back(last_up);
            state = now;
        } else if (now == State::low && state != State::low) {
            if (state == State::high && edge == Edge::falling) result.push_back(last_down);
            state = now;
        }
    }
    return result;
}

std::vector<double> edges_between(const std::vector<double>& edges, double t0, double t1) {
    std::vector<double> result;
    for (double t : edges)
        if (t >= t0 && t <= t1) result.push_back(t);
    return result;
}

double mean_frequency(const std::vector<double>& edges, double t0, double t1) {
    std::vector<double> inside = edges_between(edges, t0, t1);
    if (inside.size() < 3)
        throw std::runtime_error("mean_frequency: " + std::to_string(inside.size()) +
                                 " edges in the window, at least 3 are needed");
    double duration = inside.back() - inside.front();
    if (!(duration > 0.0)) throw std::runtime_error("mean_frequency: edges do not advance");
    return static_cast<double>(inside.size() - 1) / duration;
}

double mean_over(const std::vector<double>& time, const std::vector<double>& value, double t0,
                 double t1) {
    check_waveform(time, value, "mean_over");
    if (!(t1 > t0)) throw std::runtime_error("mean_over: empty window");
    if (t0 < time.front() || t1 > time.back())
        throw std::runtime_error("mean_over: window lies outside the waveform");

    double area = 0.0;
    double t_last = t0;
    double v_last = value_at(time, value, t0);
    auto first = std::upper_bound(time.begin(), time.end(), t0);
    for (auto it = first; it != time.end() && *it < t1; ++it) {
        std::size_t i = static_cast<std::size_t>(it - time.begin());
        area += 0.5 * (v_last + value[i]) * (time[i] - t_last);
        t_last = time[i];
        v_last = value[i];
    }
    area += 0.5 * (v_last + value_at(time, value, t1)) * (t1 - t_last);
    return area / (t1 - t0);
}

}  // namespace jc
