// Step-response trace files and their making from the edges of a run.
#include "jcmeas.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace jc {

namespace {

const char* const column_names[] = {"t_ref_s", "phase_error_s", "freq_error_hz"};

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

bool blank(const std::string& line) { return line.find_first_not_of(" \t\r") == std::string::npos; }

bool number(const std::string& text, double& value) {
    if (text.empty()) return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size() && std::isfinite(value);
}

template <typename Owner>
auto& column(Owner& trace, std::size_t index) {
    if (index == 0) return trace.t_ref;
    if (index == 1) return trace.phase_error;
    return trace.freq_error;
}

// "trace KIND STEP [ff|no_ff] | SOURCE", without the leading "#"
void parse_title(const std::string& text, Trace& trace, const std::string& where) {
    const std::size_t bar = text.find('|');
    if (bar == std::string::npos) throw std::runtime_error(where + ": title has no '| source'");
    trace.source = text.substr(bar + 1);
    trace.source.erase(0, trace.source.find_first_not_of(" \t"));
    trace.source.erase(trace.source.find_last_not_of(" \t\r") + 1);
    if (trace.source.empty()) throw std::runtime_error(where + ": title names no source");

    const std::vector<std::string> words = split(text.substr(0, bar));
    if (words.empty() || words[0] != "trace") throw std::runtime_error(where + ": first line is not '# trace ...'");
    if (words.size() < 3) throw std::runtime_error(where + ": title lacks the kind or the step");
    if (words[1] == "phase_step") {
        trace.kind = StepKind::phase_step;
        if (words.size() != 3) throw std::runtime_error(where + ": a phase step takes no '" + words[3] + "'");
    } else if (words[1] == "word_step") {
        trace.kind = StepKind::word_step;
        if (words.size() != 4 || (words[3] != "ff" && words[3] != "no_ff"))
            throw std::runtime_error(where + ": a word step needs 'ff' or 'no_ff' after its size");
        trace.feed_forward = words[3] == "ff";
    } else {
        throw std::runtime_error(where + ": unknown step kind '" + words[1] + "'");
    }
    if (!number(words[2], trace.step) || trace.step == 0.0)
        throw std::runtime_error(where + ": step size '" + words[2] + "' is not a nonzero number");
}

void check_columns(const Trace& trace, const std::string& who) {
    const std::size_t cycles = trace.cycles();
    for (std::size_t c = 0; c < 3; ++c) {
        const std::vector<double>& values = column(trace, c);
        if (!values.empty() && values.size() != cycles)
            throw std::runtime_error(who + ": column " + column_names[c] + " has " +
                                     std::to_string(values.size()) + " entries, not " + std::to_string(cycles));
        for (double value : values)
            if (!std::isfinite(value)) throw std::runtime_error(who + ": non-finite value in " + column_names[c]);
    }
}

}  // namespace

std::size_t Trace::cycles() const {
    std::size_t most = 0;
    for (std::size_t c = 0; c < 3; ++c) most = std::max(most, column(*this, c).size());
    return most;
}

std::string trace_title(const Trace& trace) {
    char step[32];
    std::snprintf(step, sizeof step, "%.6g", trace.step);
    std::string title = "# trace ";
    title += trace.kind == StepKind::phase_step ? "phase_step " : "word_step ";
    title += step;
    if (trace.kind == StepKind::word_step) title += trace.feed_forward ? " ff" : " no_ff";
    return title + " | " + trace.source;
}

Trace read_trace(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("read_trace: cannot open " + path);
    std::string line;
    if (!std::getline(in, line) || blank(line)) throw std::runtime_error(path + ": empty file");

    Trace trace;
    if (line.compare(0, 1, "#") != 0) throw std::runtime_error(path + ": first line is not '# trace ...'");
    parse_title(line.substr(1), trace, path);

    // column line: cycle first, then any of the three named columns once each
    if (!std::getline(in, line)) throw std::runtime_error(path + ": no column line");
    std::vector<std::string> names = split(line);
    if (names.size() < 2 || names[0] != "#" || names[1] != "cycle")
        throw std::runtime_error(path + ": second line is not '# cycle ...'");
    std::vector<std::size_t> order;
    for (std::size_t i = 2; i < names.size(); ++i) {
        std::size_t c = 0;
        while (c < 3 && names[i] != column_names[c]) ++c;
        if (c == 3) throw std::runtime_error(path + ": unknown column '" + names[i] + "'");
        for (std::size_t seen : order)
            if (seen == c) throw std::runtime_error(path + ": column " + names[i] + " twice");
        order.push_back(c);
    }
    if (order.empty()) throw std::runtime_error(path + ": no data column besides cycle");

    std::size_t line_number = 2;
    std::size_t cycle = 0;
    while (std::getline(in, line)) {
        ++line_number;
        if (blank(line)) continue;
        const std::string where = path + ":" + std::to_string(line_number);
        const std::vector<std::string> fields = split(line);
        if (fields[0][0] == '#') throw std::runtime_error(where + ": comment among the cycles");
        if (fields.size() < order.size() + 1) throw std::runtime_error(where + ": missing column");
        if (fields.size() > order.size() + 1) throw std::runtime_error(where + ": more fields than columns");
        double index = 0.0;
        if (!number(fields[0], index) || index != std::floor(index))
            throw std::runtime_error(where + ": cycle '" + fields[0] + "' is not a whole number");
        if (index != static_cast<double>(cycle))
            throw std::runtime_error(where + ": cycle " + fields[0] + " where " + std::to_string(cycle) +
                                     " was due (cycle gap)");
        for (std::size_t i = 0; i < order.size(); ++i) {
            double value = 0.0;
            if (!number(fields[i + 1], value))
                throw std::runtime_error(where + ": non-numeric " + column_names[order[i]] + " '" +
                                         fields[i + 1] + "'");
            column(trace, order[i]).push_back(value);
        }
        ++cycle;
    }
    if (cycle == 0) throw std::runtime_error(path + ": no cycles");
    if (cycle < trace_min_cycles)
        throw std::runtime_error(path + ": " + std::to_string(cycle) + " cycles, at least " +
                                 std::to_string(trace_min_cycles) + " are needed");
    return trace;
}

void write_trace(const std::string& path, const Trace& trace) {
    check_columns(trace, "write_trace");
    if (trace.cycles() == 0) throw std::runtime_error("write_trace: no cycles for " + path);
    if (!std::isfinite(trace.step) || trace.step == 0.0) throw std::runtime_error("write_trace: zero step");
    if (trace.source.empty() || trace.source.find('\n') != std::string::npos)
        throw std::runtime_error("write_trace: the source must be one nonempty line");

    std::ofstream out(path);
    if (!out) throw std::runtime_error("write_trace: cannot write " + path);
    out << trace_title(trace) << "\n# cycle";
    for (std::size_t c = 0; c < 3; ++c)
        if (!column(trace, c).empty()) out << " " << column_names[c];
    out << "\n";

    char text[32];
    for (std::size_t k = 0; k < trace.cycles(); ++k) {
        out << k;
        for (std::size_t c = 0; c < 3; ++c) {
            const std::vector<double>& values = column(trace, c);
            if (values.empty()) continue;
            std::snprintf(text, sizeof text, c == 0 ? " %.9e" : " %.5e", values[k]);
            out << text;
        }
        out << "\n";
    }
    if (!out) throw std::runtime_error("write_trace: write to " + path + " failed");
}

Trace step_trace(Trace heading, const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                 const std::vector<int>& counts, const std::vector<double>& divisions, double f_ref,
                 double t_step, std::size_t cycles, std::size_t window) {
    const SettledPhase phase = settled_phase_counts(ref_edges, div_edges, counts, divisions, f_ref, window);
    const std::vector<PhasePair>& pairs = phase.raw.pairs;

    // A lost reference edge would shift every later cycle by one without a trace of it.
    for (std::size_t k = 1; k < ref_edges.size(); ++k) {
        const double ratio = (ref_edges[k] - ref_edges[k - 1]) * f_ref;
        if (ratio < 0.9 || ratio > 1.1)
            throw std::runtime_error("step_trace: reference edges " + std::to_string(k - 1) + " and " +
                                     std::to_string(k) + " are " + std::to_string(ratio) +
                                     " periods apart, not one");
    }

    std::size_t first = 0;
    while (first < ref_edges.size() && ref_edges[first] < t_step) ++first;
    if (first < window)
        throw std::runtime_error("step_trace: " + std::to_string(first) + " reference cycles before the step, " +
                                 std::to_string(window) + " are needed");
    if (first + cycles > ref_edges.size())
        throw std::runtime_error("step_trace: " + std::to_string(ref_edges.size() - first) +
                                 " reference cycles after the step, " + std::to_string(cycles) + " are needed");

    // pair index of each reference cycle; every cycle used must have its divider edge
    std::vector<long> pair_of(ref_edges.size(), -1);
    for (std::size_t i = 0; i < pairs.size(); ++i) pair_of[pairs[i].ref_index] = static_cast<long>(i);
    auto paired = [&](std::size_t k) {
        if (pair_of[k] < 0)
            throw std::runtime_error("step_trace: reference cycle " + std::to_string(k) + " has no divider edge");
        return static_cast<std::size_t>(pair_of[k]);
    };

    double before = 0.0;
    for (std::size_t k = first - window; k < first; ++k) before += phase.corrected[paired(k)];
    before /= static_cast<double>(window);

    Trace trace = std::move(heading);
    trace.t_ref.clear();
    trace.phase_error.clear();
    trace.freq_error.clear();
    for (std::size_t k = first; k < first + cycles; ++k) {
        const std::size_t i = paired(k);
        const std::size_t edge = pairs[i].div_index;
        if (edge == 0) throw std::runtime_error("step_trace: the divider edge of a cycle after the step is its first");
        const double period = div_edges[edge] - div_edges[edge - 1];
        trace.t_ref.push_back(ref_edges[k]);
        trace.phase_error.push_back(phase.corrected[i] - before);
        trace.freq_error.push_back(counts[edge - 1] / period - divisions[edge - 1] * f_ref);
    }
    return trace;
}

}  // namespace jc
