// ngspice raw file reader, binary and ascii, real data.
#include "jcmeas.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iterator>
#include <sstream>
#include <stdexcept>

namespace jc {

namespace {

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text) {
    const char* blank = " \t\r\n";
    std::size_t first = text.find_first_not_of(blank);
    if (first == std::string::npos) return "";
    std::size_t last = text.find_last_not_of(blank);
    return text.substr(first, last - first + 1);
}

bool parse_count(const std::string& text, std::size_t& out) {
    std::string value = trim(text);
    if (value.empty() || !std::all_of(value.begin(), value.end(), [](unsigned char c) {
            return std::isdigit(c);
        }))
        return false;
    out = static_cast<std::size_t>(std::strtoull(value.c_str(), nullptr, 10));
    return true;
}

bool parse_double(const std::string& token, double& out) {
    if (token.empty()) return false;
    char* end = nullptr;
    out = std::strtod(token.c_str(), &end);
    return end == token.c_str() + token.size();
}

class Parser {
public:
    Parser(std::string path, std::string data) : path_(std::move(path)), data_(std::move(data)) {}

    std::vector<RawPlot> run() {
        std::vector<RawPlot> plots;
        skip_blank();
        while (pos_ < data_.size()) {
            plots.push_back(plot());
            skip_blank();
        }
        if (plots.empty()) fail("file is empty");
        return plots;
    }

private:
    [[noreturn]] void fail(const std::string& why) const {
        throw std::runtime_error("raw file " + path_ + ": " + why);
    }

    void skip_blank() {
        while (pos_ < data_.size() && std::isspace(static_cast<unsigned char>(data_[pos_]))) ++pos_;
    }

    bool next_line(std::string& line) {
        if (pos_ >= data_.size()) return false;
        std::size_t end = data_.find('\n', pos_);
        if (end == std::string::npos) end = data_.size();
        line = data_.substr(pos_, end - pos_);
        if (!line.empty() && line.back() == '\r') line.pop_back();
        pos_ = std::min(end + 1, data_.size());
        return true;
    }

    RawPlot plot() {
        RawPlot plot;
        std::size_t variables = 0;
        std::size_t points = 0;
        bool have_variables = false;
        bool have_points = false;
        bool binary = false;
        std::string line;

        // header
        for (;;) {
            if (!next_line(line)) fail("header ends before its data section");
            std::size_t colon = line.find(':');
            if (colon == std::string::npos) fail("cannot parse header line '" + line + "'");
            std::string key = lower(trim(line.substr(0, colon)));
            std::string value = trim(line.substr(colon + 1));
            if (key == "title") {
                plot.title = value;
            } else if (key == "plotname") {
                plot.plotname = value;
            } else if (key == "flags") {
                if (lower(value).find("complex") != std::string::npos)
                    fail("complex data is not supported");
            } else if (key == "no. variables") {
                if (!parse_count(value, variables) || variables == 0)
                    fail("bad variable count '" + value + "'");
                have_variables = true;
            } else if (key == "no. points") {
                if (!parse_count(value, points)) fail("bad point count '" + value + "'");
                have_points = true;
            } else if (key == "variables") {
                if (!have_variables) fail("variable list comes before its count");
                read_variables(plot, variables);
            } else if (key == "values" || key == "binary") {
                binary = key == "binary";
                break;
            }
        }
        if (!have_points) fail("header has no point count");
        if (plot.names.empty()) fail("header has no variable list");
        // A run that was cut short leaves 0 here.
        if (points == 0) fail("plot '" + plot.plotname + "' has no points (did the run finish?)");

        plot.columns.assign(variables, std::vector<double>(points));
        if (binary)
            read_binary(plot, points);
        else
            read_ascii(plot, points);
        return plot;
    }

    void read_variables(RawPlot& plot, std::size_t variables) {
        std::string line;
        for (std::size_t index = 0; index < variables; ++index) {
            if (!next_line(line)) fail("variable list is cut short");
            std::istringstream fields(line);
            std::string number, name, type;
            std::size_t parsed = 0;
            if (!(fields >> number >> name >> type) || !parse_count(number, parsed) ||
                parsed != index)
                fail("cannot parse variable line '" + line + "'");
            plot.names.push_back(name);
        }
    }

    void read_binary(RawPlot& plot, std::size_t points) {
        static_assert(sizeof(double) == 8, "raw data are 8-byte doubles");
        const std::uint16_t probe = 1;
        unsigned char first = 0;
        std::memcpy(&first, &probe, 1);
        if (first != 1) fail("binary raw files are read on little-endian hosts only");

        std::size_t variables = plot.names.size();
        std::size_t bytes = points * variables * sizeof(double);
        if (data_.size() - pos_ < bytes)
            fail("data section is truncated: " + std::to_string((data_.size() - pos_) / 8) +
                 " of " + std::to_string(points * variables) + " values");
        for (std::size_t point = 0; point < points; ++point) {
            for (std::size_t index = 0; index < variables; ++index) {
                double value;
                std::memcpy(&value, data_.data() + pos_, sizeof(double));
                pos_ += sizeof(double);
                store(plot, index, point, value);
            }
        }
        check_next_plot();
    }

    void read_ascii(RawPlot& plot, std::size_t points) {
        std::size_t variables = plot.names.size();
        for (std::size_t point = 0; point < points; ++point) {
            std::string token = next_token();
            std::size_t number = 0;
            if (token.empty())
                fail("data section is truncated at point " + std::to_string(point) + " of " +
                     std::to_string(points));
            if (!parse_count(token, number) || number != point)
                fail("bad point number '" + token + "' where " + std::to_string(point) +
                     " was expected");
            for (std::size_t index = 0; index < variables; ++index) {
                token = next_token();
                if (token.empty())
                    fail("data section is truncated at point " + std::to_string(point) + " of " +
                         std::to_string(points));
                double value = 0.0;
                if (!parse_double(token, value))
                    fail("cannot parse value '" + token + "' of " + plot.names[index] +
                         " at point " + std::to_string(point));
                store(plot, index, point, value);
            }
        }
        check_next_plot();
    }

    void store(RawPlot& plot, std::size_t index, std::size_t point, double value) {
        if (!std::isfinite(value))
            fail("non-finite value of " + plot.names[index] + " at point " +
                 std::to_string(point));
        plot.columns[index][point] = value;
    }

    std::string next_token() {
        skip_blank();
        std::size_t start = pos_;
        while (pos_ < data_.size() && !std::isspace(static_cast<unsigned char>(data_[pos_]))) ++pos_;
        return data_.substr(start, pos_ - start);
    }

    // Only another plot may follow a data section.
    void check_next_plot() {
        skip_blank();
        if (pos_ >= data_.size()) return;
        if (lower(data_.substr(pos_, 6)) != "title:")
            fail("unexpected data after the last point (more points than the header states?)");
    }

    std::string path_;
    std::string data_;
    std::size_t pos_ = 0;
};

// Alternative spellings of one vector: bare node names and ngspice's branch names.
std::vector<std::string> spellings(const std::string& name) {
    std::string key = lower(trim(name));
    std::vector<std::string> result{key};
    const std::string branch = "#branch";
    if (key.size() > branch.size() && key.compare(key.size() - branch.size(), branch.size(), branch) == 0)
        result.push_back("i(" + key.substr(0, key.size() - branch.size()) + ")");
    else if (key.size() > 3 && key.compare(0, 2, "i(") == 0 && key.back() == ')')
        result.push_back(key.substr(2, key.size() - 3) + branch);
    else if (key.find('(') == std::string::npos)
        result.push_back("v(" + key + ")");
    return result;
}

}  // namespace

std::size_t RawPlot::points() const { return columns.empty() ? 0 : columns.front().size(); }

const std::vector<double>& RawPlot::scale() const {
    if (columns.empty()) throw std::runtime_error("raw plot has no variables");
    return columns.front();
}

bool RawPlot::has(const std::string& name) const {
    for (const std::string& wanted : spellings(name))
        for (const std::string& present : names)
            if (lower(present) == wanted) return true;
    return false;
}

const std::vector<double>& RawPlot::get(const std::string& name) const {
    for (const std::string& wanted : spellings(name))
        for (std::size_t index = 0; index < names.size(); ++index)
            if (lower(names[index]) == wanted) return columns[index];

    std::string known;
    for (std::size_t index = 0; index < names.size() && index < 12; ++index)
        known += (index ? ", " : "") + names[index];
    if (names.size() > 12) known += ", ...";
    throw std::runtime_error("raw plot '" + plotname + "' has no variable '" + name +
                             "' (it has " + known + ")");
}

std::vector<RawPlot> read_raw_plots(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw std::runtime_error("raw file " + path + ": cannot open");
    std::string data((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    if (file.bad()) throw std::runtime_error("raw file " + path + ": read error");
    return Parser(path, std::move(data)).run();
}

RawPlot read_raw(const std::string& path) { return std::move(read_raw_plots(path).front()); }

}  // namespace jc
