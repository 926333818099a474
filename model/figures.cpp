#include "figures.hpp"

#include "analog.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace jc::model {

std::vector<WindowMean> window_means(const std::vector<DividerPeriod>& periods, double f_ref, double span,
                                     double t_from) {
    std::vector<WindowMean> means;
    std::size_t first = 0;
    double counts = 0.0;
    double divisions = 0.0;
    for (std::size_t j = 0; j < periods.size(); ++j) {
        counts += periods[j].count;
        divisions += periods[j].division;
        while (periods[first].t_start < periods[j].t_end - span - 1e-15) {
            counts -= periods[first].count;
            divisions -= periods[first].division;
            ++first;
        }
        if (periods[j].t_end < t_from || first > j) continue;
        const double time = periods[j].t_end - periods[first].t_start;
        const double whole = static_cast<double>(j - first + 1);
        means.push_back({periods[j].t_end, counts / time, divisions / whole * f_ref});
    }
    return means;
}

double last_miss(const std::vector<WindowMean>& means, double t_from, double t_to, double limit) {
    double last = t_from;
    for (const WindowMean& mean : means)
        if (mean.t >= t_from && mean.t < t_to && std::abs(mean.freq - mean.target) > limit) last = mean.t;
    return last;
}

std::vector<double> search_phase_offsets(const Params& params, double f0, int count) {
    if (count < 1) throw std::runtime_error("search_phase_offsets: needs at least one phase");
    constexpr std::uint32_t half_frame = 25122;  // 57.5 MHz in word LSB, as the sequencer adds it
    const std::uint32_t whole = (word_for(f0, params.f_ref) + half_frame) >> 16;
    const double f_osc = band_frequency(params, 8, 128.0);
    if (whole == 0 || !(f_osc > 0.0)) throw std::runtime_error("search_phase_offsets: no divider period at the search");
    const double period = whole / f_osc;
    std::vector<double> offsets;
    for (int k = 0; k < count; ++k) offsets.push_back(period * k / count);
    return offsets;
}

const StartResult& slowest_start(const std::vector<StartResult>& starts) {
    if (starts.empty()) throw std::runtime_error("slowest_start: no cold starts");
    const StartResult* slowest = nullptr;
    for (const StartResult& start : starts) {
        if (!start.failure.empty()) throw std::runtime_error(start.failure);
        if (!(start.lock > 0.0) || !std::isfinite(start.lock))
            throw std::runtime_error("slowest_start: a start's lock figure is not a positive number");
        if (!slowest || start.lock > slowest->lock) slowest = &start;
    }
    return *slowest;
}

Response modulation_response(const std::vector<CycleRecord>& records, double frequency, double amplitude,
                             double start, double t_from, double t_to) {
    const double omega = 2.0 * M_PI * frequency;
    std::complex<double> out_sum = 0.0;
    std::complex<double> in_sum = 0.0;
    int used = 0;
    for (const CycleRecord& record : records) {
        if (record.t_ref < t_from || record.t_ref >= t_to) continue;
        if (std::isnan(record.phase_corrected))
            throw std::runtime_error("modulation_response: a reference edge has no divider edge");
        const double delay = amplitude * std::sin(omega * (record.t_ref - start));
        const std::complex<double> turn = std::polar(1.0, -omega * record.t_ref);
        out_sum += (delay + record.phase_corrected) * turn;
        in_sum += delay * turn;
        ++used;
    }
    if (used < 16) throw std::runtime_error("modulation_response: fewer than 16 cycles in the window");
    const std::complex<double> gain = out_sum / in_sum;
    return {frequency, 20.0 * std::log10(std::abs(gain)), std::arg(gain) * 180.0 / M_PI};
}

double bandwidth(const std::vector<Response>& sweep) {
    for (std::size_t i = 1; i < sweep.size(); ++i)
        if (sweep[i - 1].gain_db >= -3.0 && sweep[i].gain_db < -3.0) {
            const double share = (-3.0 - sweep[i - 1].gain_db) / (sweep[i].gain_db - sweep[i - 1].gain_db);
            return std::exp(std::log(sweep[i - 1].frequency) +
                            share * (std::log(sweep[i].frequency) - std::log(sweep[i - 1].frequency)));
        }
    return -1.0;
}

double peaking(const std::vector<Response>& sweep) {
    double most = -1e9;
    for (const Response& point : sweep) most = std::max(most, point.gain_db);
    return most;
}

// trace scenarios

TraceScenario parse_trace_scenario(std::istream& in, const std::string& source, const Params& params) {
    std::map<std::string, std::pair<int, std::string>> values;
    std::string text;
    int number = 0;
    auto fail = [&](int line, const std::string& what) -> void {
        throw std::runtime_error(source + (line > 0 ? ":" + std::to_string(line) : "") + ": " + what);
    };
    const std::vector<std::string> known{"kind", "step", "feedforward", "f", "t_step", "cycles",
                                         "band", "code", "icp", "m", "g", "word", "knom"};
    while (std::getline(in, text)) {
        ++number;
        const std::size_t hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::istringstream words(text);
        std::string key, equals, value, extra;
        if (!(words >> key)) continue;
        if (!(words >> equals >> value) || equals != "=" || (words >> extra))
            fail(number, "expected 'key = value', got '" + text + "'");
        if (std::find(known.begin(), known.end(), key) == known.end()) fail(number, "unknown key '" + key + "'");
        if (values.count(key)) fail(number, "key '" + key + "' repeats");
        values[key] = {number, value};
    }
    auto number_of = [&](const std::string& key) {
        const auto& [line, value] = values.at(key);
        char* end = nullptr;
        const double parsed = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(parsed))
            fail(line, "value '" + value + "' of '" + key + "' is not a number");
        return parsed;
    };
    auto whole = [&](const std::string& key, long low, long high) {
        const double value = number_of(key);
        if (value != std::floor(value) || value < low || value > high)
            fail(values.at(key).first, "'" + key + "' must be a whole number from " + std::to_string(low) +
                                           " to " + std::to_string(high));
        return static_cast<long>(value);
    };
    for (const char* key : {"kind", "step", "f"})
        if (!values.count(key)) fail(0, std::string("missing key '") + key + "'");

    TraceScenario scenario;
    scenario.kind = values.at("kind").second;
    if (scenario.kind != "phase_step" && scenario.kind != "word_step")
        fail(values.at("kind").first, "kind must be phase_step or word_step");
    scenario.step = number_of("step");
    if (scenario.kind == "word_step") {
        if (!values.count("feedforward")) fail(0, "a word_step needs 'feedforward = yes' or 'no'");
        const std::string& answer = values.at("feedforward").second;
        if (answer != "yes" && answer != "no") fail(values.at("feedforward").first, "feedforward must be yes or no");
        scenario.feedforward = answer == "yes";
    } else if (values.count("feedforward")) {
        fail(values.at("feedforward").first, "feedforward belongs to a word_step");
    }
    if (values.count("t_step")) scenario.t_step = number_of("t_step");
    if (!(scenario.t_step >= 70.0 / params.f_ref))
        fail(values.count("t_step") ? values.at("t_step").first : 0, "t_step must leave 64 cycles before the step");
    if (values.count("cycles")) scenario.cycles = static_cast<int>(whole("cycles", 150, 100000));

    const double f = number_of("f");
    if (!(f > 0.0)) fail(values.at("f").first, "'f' must be positive");
    scenario.presets = nominal_presets(params, f);
    if (values.count("band")) scenario.presets.band = static_cast<int>(whole("band", 0, 15));
    if (values.count("code")) {
        scenario.presets.code = number_of("code");
        if (scenario.presets.code < 0.0 || scenario.presets.code >= 256.0)
            fail(values.at("code").first, "'code' must lie in [0, 256)");
    }
    if (values.count("icp")) scenario.presets.icp = static_cast<int>(whole("icp", 0, 7));
    if (values.count("m")) scenario.presets.m = static_cast<int>(whole("m", 1, 7));
    if (values.count("g")) scenario.presets.g = static_cast<int>(whole("g", 0, 7));
    if (values.count("word")) scenario.presets.word = static_cast<std::uint32_t>(whole("word", 1835008, 1922389));
    if (values.count("knom")) scenario.presets.knom = static_cast<unsigned>(whole("knom", 1, 65535));
    return scenario;
}

TraceScenario read_trace_scenario(const std::string& path, const Params& params) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open the scenario");
    return parse_trace_scenario(in, path, params);
}

namespace {

// DAC LSB per Hz at the preset code, for the feed-forward step
double code_per_hz(const Params& params, const Presets& presets) {
    const Curve levels(params.osc_codes, params.osc_vfine);
    const Curve band(params.osc_vfine, params.osc_band.at(static_cast<std::size_t>(presets.band)));
    const double vfine = levels.value(presets.code);
    return 1.0 / (band.slope(vfine) * levels.slope(presets.code));
}

}  // namespace

std::vector<TracePoint> run_trace(const Params& params, const TraceScenario& scenario,
                                  std::vector<DividerPeriod>* periods) {
    Loop loop(params, scenario.presets);
    const double period = loop.reference_period();
    if (scenario.kind == "phase_step") {
        loop.phase_step(scenario.t_step, scenario.step);
    } else {
        const std::uint32_t word =
            scenario.presets.word + static_cast<std::uint32_t>(std::lround(scenario.step / params.f_ref * 65536.0));
        if (scenario.feedforward) {
            const long jump = std::lround(scenario.step * code_per_hz(params, scenario.presets) * 256.0);
            if (jump < -32768 || jump > 32767) throw std::runtime_error("feed-forward step out of the JUMP range");
            loop.write(scenario.t_step - 3.0 * period, reg::jump, static_cast<unsigned>(jump) & 0xffff);
        }
        loop.write(scenario.t_step - 2.0 * period, reg::word_lo, word & 0xffff);
        loop.write(scenario.t_step, reg::word_hi, (word >> 16 & 0x1f) | (scenario.feedforward ? 0x8000u : 0u));
    }
    loop.run_until(scenario.t_step + (scenario.cycles + 2) * period);
    if (periods) *periods = loop.periods();

    const auto& records = loop.records();
    std::size_t first = 0;
    while (first < records.size() && records[first].t_ref < scenario.t_step - 1e-15) ++first;
    if (first < 64) throw std::runtime_error("run_trace: fewer than 64 cycles before the step");
    double before = 0.0;
    for (std::size_t k = first - 64; k < first; ++k) {
        if (std::isnan(records[k].phase_corrected))
            throw std::runtime_error("run_trace: a cycle before the step has no divider edge");
        before += records[k].phase_corrected / 64.0;
    }
    std::vector<TracePoint> points;
    for (int cycle = 0; cycle < scenario.cycles; ++cycle) {
        const std::size_t k = first + static_cast<std::size_t>(cycle);
        if (k >= records.size()) throw std::runtime_error("run_trace: the run ended early");
        const CycleRecord& record = records[k];
        if (std::isnan(record.phase_corrected) || std::isnan(record.freq))
            throw std::runtime_error("run_trace: cycle " + std::to_string(cycle) + " has no divider edge");
        points.push_back({cycle, record.t_ref, record.phase_corrected - before, record.freq - record.freq_target});
    }
    return points;
}

void write_trace(std::ostream& out, const TraceScenario& scenario, const std::string& corner,
                 const std::vector<TracePoint>& points) {
    char line[160];
    // step sizes as the other trace writers give them: 30e-12 s, 5e6 Hz
    const bool word = scenario.kind == "word_step";
    std::snprintf(line, sizeof line, "# trace %s %.6g%s%s | model at %s\n", scenario.kind.c_str(),
                  word ? scenario.step / 1e6 : scenario.step * 1e12, word ? "e6" : "e-12",
                  word ? (scenario.feedforward ? " ff" : " no_ff") : "", corner.c_str());
    out << line << "# cycle t_ref_s phase_error_s freq_error_hz\n";
    for (const TracePoint& point : points) {
        std::snprintf(line, sizeof line, "%d %.6e %.4e %.4e\n", point.cycle, point.t_ref, point.phase_error,
                      point.freq_error);
        out << line;
    }
}

void write_periods(std::ostream& out, const std::string& corner, const std::vector<DividerPeriod>& periods) {
    char line[120];
    out << "# divider periods | model at " << corner << "\n# t_start_s t_end_s count division\n";
    for (const DividerPeriod& divider : periods) {
        std::snprintf(line, sizeof line, "%.9e %.9e %d %.9f\n", divider.t_start, divider.t_end, divider.count,
                      divider.division);
        out << line;
    }
}

}  // namespace jc::model
