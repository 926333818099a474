#include "replay.hpp"

#include <glob.h>
#include <sys/stat.h>
#include <sys/wait.h>

#include <algorithm>
#include <cerrno>
#include <climits>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "fitmath.hpp"

namespace jc {

namespace {

constexpr double bridge_delay = 10e-12;

int level(double value, double vdd) { return value >= 0.5 * vdd ? 1 : 0; }

double raw_at(const RawPlot& raw, const std::string& name, double t) {
    return sample_at(raw.scale(), raw.get(name), t);
}

int pins_at(const RawPlot& raw, const std::string& prefix, int width, double t, double vdd) {
    int value = 0;
    for (int i = 0; i < width; ++i) value |= level(raw_at(raw, prefix + std::to_string(i), t), vdd) << i;
    return value;
}

// rising-edge times of one input in the trace
std::vector<double> rising_inputs(const PinTrace& trace, int PinTrace::Input::*member) {
    std::vector<double> edges;
    for (std::size_t i = 1; i < trace.inputs.size(); ++i)
        if (trace.inputs[i - 1].*member == 0 && trace.inputs[i].*member == 1) edges.push_back(trace.inputs[i].t);
    return edges;
}

std::string quote(const std::string& text) { return "'" + text + "'"; }

double number(const std::string& text, const std::string& where) {
    try {
        std::size_t used = 0;
        const double value = std::stod(text, &used);
        if (used != text.size() || !std::isfinite(value)) throw std::invalid_argument(text);
        return value;
    } catch (const std::exception&) {
        throw std::runtime_error(where + ": '" + text + "' is not a number");
    }
}

int whole(const std::string& text, const std::string& where) {
    const double value = number(text, where);
    if (value != std::floor(value) || std::abs(value) > 1e9)
        throw std::runtime_error(where + ": '" + text + "' is not a whole number");
    return static_cast<int>(value);
}

struct Change {
    double t;
    int dac;
    int p;
};

std::vector<Change> read_changes(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("replay wrote no " + path);
    std::vector<Change> changes;
    std::string line;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        std::istringstream fields(line);
        std::string t, dac, p, extra;
        const std::string where = path + ":" + std::to_string(number_of_line);
        if (!(fields >> t >> dac >> p) || (fields >> extra)) throw std::runtime_error(where + ": unreadable");
        changes.push_back({number(t, where) * 1e-12, whole(dac, where), whole(p, where)});
    }
    if (changes.empty()) throw std::runtime_error("the replay in " + path + " gave no output");
    return changes;
}

// the replay's pins just before t
const Change& replay_before(const std::vector<Change>& changes, double t) {
    auto after = std::lower_bound(changes.begin(), changes.end(), t,
                                  [](const Change& change, double time) { return change.t < time; });
    if (after == changes.begin()) return changes.front();
    return *(after - 1);
}

std::string us(double t) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4f us", t * 1e6);
    return text;
}

}  // namespace

const char* cosim_top() { return "jc_logic_cosim"; }

PinTrace pin_trace(const RawPlot& raw, double vdd, const std::vector<std::string>& args,
                   const std::string& title, const std::string& dac_prefix, const std::string& p_prefix) {
    PinTrace trace;
    trace.title = title;
    trace.args = args;
    const auto& time = raw.scale();
    const auto& ref = raw.get("clk_ref");
    const auto& div = raw.get("clk_div");
    const auto& bit = raw.get("bit");
    trace.inputs.push_back({0.0, level(ref[0], vdd), level(div[0], vdd), level(bit[0], vdd)});
    for (std::size_t i = 1; i < time.size(); ++i) {
        const PinTrace::Input now{time[i] + bridge_delay, level(ref[i], vdd), level(div[i], vdd), level(bit[i], vdd)};
        const PinTrace::Input& last = trace.inputs.back();
        if (now.ref != last.ref || now.div != last.div || now.bit != last.bit) trace.inputs.push_back(now);
    }

    const std::vector<double> ref_edges = rising_inputs(trace, &PinTrace::Input::ref);
    for (std::size_t k = 0; k + 1 < ref_edges.size(); ++k) {
        const double t = 0.5 * (ref_edges[k] + ref_edges[k + 1]);
        trace.dac.push_back({static_cast<int>(k) + 1, t, pins_at(raw, dac_prefix, 8, t, vdd)});
    }
    const std::vector<double> div_edges = rising_inputs(trace, &PinTrace::Input::div);
    for (std::size_t j = 0; j < div_edges.size(); ++j)
        trace.p.push_back({static_cast<int>(j) + 1, div_edges[j], pins_at(raw, p_prefix, 4, div_edges[j], vdd)});
    return trace;
}

void write_pin_trace(const std::string& path, const PinTrace& trace) {
    std::ofstream out(path);
    out << "# pin trace | " << trace.title << "\n";
    out << "args";
    for (const std::string& arg : trace.args) out << " " << arg;
    out << "\n";
    char line[96];
    for (const auto& input : trace.inputs) {
        std::snprintf(line, sizeof line, "in %.3f %d %d %d\n", input.t * 1e12, input.ref, input.div, input.bit);
        out << line;
    }
    for (const auto& pin : trace.dac) {
        std::snprintf(line, sizeof line, "dac %d %.3f %d\n", pin.cycle, pin.t * 1e12, pin.value);
        out << line;
    }
    for (const auto& pin : trace.p) {
        std::snprintf(line, sizeof line, "p %d %.3f %d\n", pin.cycle, pin.t * 1e12, pin.value);
        out << line;
    }
    if (!out) throw std::runtime_error("cannot write " + path);
}

PinTrace read_pin_trace(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    PinTrace trace;
    std::string line;
    int number_of_line = 0;
    bool have_args = false;
    while (std::getline(in, line)) {
        ++number_of_line;
        const std::string where = path + ":" + std::to_string(number_of_line);
        if (line.rfind("# pin trace | ", 0) == 0) {
            trace.title = line.substr(14);
            continue;
        }
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string kind;
        fields >> kind;
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (kind == "args") {
            for (const std::string& word : words)
                if (word.size() < 4 || word[0] != '+' || word.find('=') == std::string::npos)
                    throw std::runtime_error(where + ": '" + word + "' is not a plusarg");
            trace.args = words;
            have_args = true;
        } else if (kind == "in" && words.size() == 4) {
            PinTrace::Input input{number(words[0], where) * 1e-12, whole(words[1], where), whole(words[2], where),
                                  whole(words[3], where)};
            for (int value : {input.ref, input.div, input.bit})
                if (value != 0 && value != 1) throw std::runtime_error(where + ": an input level is not 0 or 1");
            if (!trace.inputs.empty() && !(input.t > trace.inputs.back().t))
                throw std::runtime_error(where + ": input times do not increase");
            trace.inputs.push_back(input);
        } else if ((kind == "dac" || kind == "p") && words.size() == 3) {
            const PinTrace::Pin pin{whole(words[0], where), number(words[1], where) * 1e-12, whole(words[2], where)};
            const int top = kind == "dac" ? 255 : 15;
            if (pin.value < 0 || pin.value > top) throw std::runtime_error(where + ": pin value out of range");
            (kind == "dac" ? trace.dac : trace.p).push_back(pin);
        } else {
            throw std::runtime_error(where + ": unreadable line");
        }
    }
    if (!have_args) throw std::runtime_error(path + ": no args line");
    if (trace.inputs.empty() || trace.inputs.front().t != 0.0)
        throw std::runtime_error(path + ": the inputs must start at time 0");
    if (trace.dac.empty() || trace.p.empty()) throw std::runtime_error(path + ": no pin readings");
    return trace;
}

std::vector<std::string> replay_sources(const std::string& project) {
    char resolved[PATH_MAX];
    if (!realpath(project.c_str(), resolved)) throw std::runtime_error("cannot find the project at " + project);
    const std::string root = resolved;
    std::vector<std::string> sources{root + "/driver/replay.sv", root + "/benches/cosim/" + cosim_top() + ".sv"};
    glob_t found{};
    if (glob((root + "/rtl/*.sv").c_str(), 0, nullptr, &found) != 0) throw std::runtime_error("no RTL in " + root);
    for (std::size_t i = 0; i < found.gl_pathc; ++i) sources.push_back(found.gl_pathv[i]);
    globfree(&found);
    return sources;
}

ReplayResult replay_check(const PinTrace& trace, const std::vector<std::string>& sources, const std::string& folder) {
    if (mkdir(folder.c_str(), 0755) != 0 && errno != EEXIST) throw std::runtime_error("cannot make " + folder);
    {
        std::ofstream events(folder + "/events.txt");
        char line[96];
        for (const auto& input : trace.inputs) {
            std::snprintf(line, sizeof line, "%.3f %d %d %d\n", input.t * 1e12, input.ref, input.div, input.bit);
            events << line;
        }
        if (!events) throw std::runtime_error("cannot write " + folder + "/events.txt");
    }
    std::string compile = "cd " + quote(folder) + " && iverilog -g2012 -s jc_logic_replay -o jc_logic_replay";
    for (const std::string& source : sources) compile += " " + quote(source);
    compile += " > replay.log 2>&1";
    if (std::system(compile.c_str()) != 0) throw std::runtime_error("iverilog failed on the replay in " + folder);
    std::string run = "cd " + quote(folder) + " && vvp -n jc_logic_replay +events=events.txt +changes=changes.txt";
    for (const std::string& arg : trace.args) run += " " + quote(arg);
    run += " >> replay.log 2>&1";
    const int status = std::system(run.c_str());
    std::ifstream log_file(folder + "/replay.log");
    std::stringstream log;
    log << log_file.rdbuf();
    if (status != 0 || log.str().find("jc_logic_replay: done") == std::string::npos)
        throw std::runtime_error("the replay did not finish in " + folder + " (see replay.log)");
    const std::vector<Change> changes = read_changes(folder + "/changes.txt");

    ReplayResult result;
    double first_time = 1e9;
    auto differ = [&](double t, const std::string& text) {
        if (t < first_time) {
            first_time = t;
            result.first_difference = text;
        }
    };

    // one reading a cycle, in order, and each equal to the replay
    auto compare = [&](const std::vector<PinTrace::Pin>& pins, std::size_t wanted, const std::string& what,
                       const std::string& cycle_name, bool dac) {
        for (std::size_t k = 0; k < std::max(pins.size(), wanted); ++k) {
            const std::string cycle = cycle_name + " " + std::to_string(k + 1);
            if (k >= pins.size()) {
                differ(pins.empty() ? 0.0 : pins.back().t, "no " + what + " pin reading for " + cycle);
                return;
            }
            const PinTrace::Pin& pin = pins[k];
            if (pin.cycle != static_cast<int>(k) + 1) {
                differ(pin.t, "no " + what + " pin reading for " + cycle);
                return;
            }
            if (k >= wanted) {
                differ(pin.t, "a " + what + " pin reading for " + cycle + ", which the inputs do not hold");
                return;
            }
            const Change& replayed = replay_before(changes, pin.t);
            const int value = dac ? replayed.dac : replayed.p;
            if (value != pin.value) {
                differ(pin.t, cycle + " at " + us(pin.t) + ": " + what + " pins " + std::to_string(pin.value) +
                                  ", RTL replay " + std::to_string(value));
                return;
            }
        }
    };
    const std::size_t ref_edges = rising_inputs(trace, &PinTrace::Input::ref).size();
    const std::size_t div_edges = rising_inputs(trace, &PinTrace::Input::div).size();
    compare(trace.dac, ref_edges > 0 ? ref_edges - 1 : 0, "DAC", "clk_ref cycle", true);
    compare(trace.p, div_edges, "P", "clk_div edge", false);
    result.dac_cycles = trace.dac.size();
    result.p_cycles = trace.p.size();
    result.match = result.first_difference.empty();
    return result;
}

}  // namespace jc

// a recorded pin trace checked from the project's root, for the tests
int replay_file(const std::string& trace_path, const std::string& folder) {
    const jc::PinTrace trace = jc::read_pin_trace(trace_path);
    const jc::ReplayResult result = jc::replay_check(trace, jc::replay_sources("."), folder);
    if (!result.match) {
        std::printf("replay differs: %s\n", result.first_difference.c_str());
        return 1;
    }
    std::printf("replay matches: %zu DAC and %zu P readings\n", result.dac_cycles, result.p_cycles);
    return 0;
}
