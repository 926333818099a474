// Reader for params.txt
#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace jc::model {

namespace {

struct Line {
    int number;
    std::vector<std::string> values;
};

class Reader {
public:
    explicit Reader(const std::string& source) : source_(source) {}

    [[noreturn]] void fail(int line, const std::string& text) const {
        throw std::runtime_error(source_ + (line > 0 ? ":" + std::to_string(line) : "") + ": " + text);
    }

    void add(const std::string& key, Line line) {
        if (!known(key)) fail(line.number, "unknown key '" + key + "'");
        if (lines_.count(key)) fail(line.number, "key '" + key + "' repeats line " + std::to_string(lines_[key].number));
        lines_[key] = std::move(line);
    }

    const Line& line(const std::string& key) const {
        auto found = lines_.find(key);
        if (found == lines_.end()) fail(0, "missing key '" + key + "'");
        return found->second;
    }

    double number(const Line& line, const std::string& key, std::size_t index) const {
        const std::string& text = line.values[index];
        errno = 0;
        char* end = nullptr;
        const double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail(line.number, "value '" + text + "' of '" + key + "' is not a number");
        return value;
    }

    std::vector<double> numbers(const std::string& key, std::size_t count_wanted) const {
        const Line& found = line(key);
        if (found.values.size() != count_wanted)
            fail(found.number, "'" + key + "' has " + std::to_string(found.values.size()) + " values, " +
                                   std::to_string(count_wanted) + " expected");
        std::vector<double> values;
        for (std::size_t i = 0; i < found.values.size(); ++i) values.push_back(number(found, key, i));
        return values;
    }

    double scalar(const std::string& key) const { return numbers(key, 1).front(); }

    double positive(const std::string& key) const {
        const double value = scalar(key);
        if (!(value > 0.0)) fail(line(key).number, "'" + key + "' must be positive");
        return value;
    }

    double non_negative(const std::string& key) const {
        const double value = scalar(key);
        if (value < 0.0) fail(line(key).number, "'" + key + "' must not be negative");
        return value;
    }

private:
    static bool known(const std::string& key) {
        static const std::set<std::string> keys = [] {
            std::set<std::string> names{"corner", "f_ref", "vdd", "osc_codes", "osc_vfine", "osc_kprop",
                                        "osc_kprop_band", "osc_kpush", "vreg", "vcm", "pump_up", "pump_dn",
                                        "pfd_reset", "pfd_delay", "tdc_up", "tdc_dn", "tdc_cint", "tdc_qfb",
                                        "tdc_offset", "rp", "cp", "rr", "cr", "dac_pole1", "dac_pole2", "dac_levels",
                                        "dac_ref_level", "dac_ref_poles", "dac_ref_residues", "dac_ref_current", "pump_q0",
                                        "pump_vp_high", "pump_vp_low", "tdc_q0",
                                        "cancel_source", "cancel_sink", "cancel_zero",
                                        "div_delay", "bias_start", "ldo_start", "vco_start"};
            for (int band = 0; band < band_count; ++band) names.insert("osc_band_" + std::to_string(band));
            return names;
        }();
        return keys.count(key) != 0;
    }

    std::string source_;
    std::map<std::string, Line> lines_;
};

}  // namespace

std::vector<double> dac_code_axis() {
    std::vector<double> codes(dac_codes);
    for (std::size_t code = 0; code < dac_codes; ++code) codes[code] = static_cast<double>(code);
    return codes;
}

Params parse_params(std::istream& in, const std::string& source) {
    Reader reader(source);
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        const std::size_t hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::istringstream words(text);
        std::string key;
        if (!(words >> key)) continue;
        std::string equals;
        if (!(words >> equals) || equals != "=") {
            const std::size_t split = key.find('=');
            if (split == std::string::npos) reader.fail(number, "expected 'key = value', got '" + text + "'");
            reader.fail(number, "put spaces around '=' in '" + text + "'");
        }
        Line line{number, {}};
        std::string value;
        while (words >> value) line.values.push_back(value);
        if (line.values.empty()) reader.fail(number, "key '" + key + "' has no value");
        reader.add(key, std::move(line));
    }

    Params params;
    const Line& corner = reader.line("corner");
    if (corner.values.size() != 1) reader.fail(corner.number, "'corner' must be one word");
    params.corner = corner.values.front();

    params.f_ref = reader.positive("f_ref");
    params.vdd = reader.positive("vdd");

    // oscillator tables
    const Line& codes = reader.line("osc_codes");
    if (codes.values.size() < 3) reader.fail(codes.number, "'osc_codes' needs at least 3 codes");
    params.osc_codes = reader.numbers("osc_codes", codes.values.size());
    const std::size_t points = params.osc_codes.size();
    for (std::size_t i = 1; i < points; ++i)
        if (!(params.osc_codes[i] > params.osc_codes[i - 1])) reader.fail(codes.number, "'osc_codes' must ascend");
    params.osc_vfine = reader.numbers("osc_vfine", points);
    for (std::size_t i = 1; i < points; ++i)
        if (!(params.osc_vfine[i] > params.osc_vfine[i - 1]))
            reader.fail(reader.line("osc_vfine").number, "'osc_vfine' must ascend with the code");
    for (int band = 0; band < band_count; ++band) {
        const std::string key = "osc_band_" + std::to_string(band);
        params.osc_band.push_back(reader.numbers(key, points));
        for (double f : params.osc_band.back())
            if (!(f > 0.0)) reader.fail(reader.line(key).number, "'" + key + "' holds a frequency that is not positive");
    }

    params.osc_kprop = reader.scalar("osc_kprop");
    const double kprop_band = reader.scalar("osc_kprop_band");
    if (kprop_band != std::floor(kprop_band) || kprop_band < 0 || kprop_band >= band_count)
        reader.fail(reader.line("osc_kprop_band").number, "'osc_kprop_band' must be a band from 0 to 15");
    params.osc_kprop_band = static_cast<int>(kprop_band);
    params.osc_kpush = reader.scalar("osc_kpush");
    params.vreg = reader.positive("vreg");
    params.vcm = reader.positive("vcm");

    params.pump_up = reader.positive("pump_up");
    params.pump_dn = reader.positive("pump_dn");
    params.pfd_reset = reader.non_negative("pfd_reset");
    params.pfd_delay = reader.non_negative("pfd_delay");

    params.tdc_up = reader.positive("tdc_up");
    params.tdc_dn = reader.positive("tdc_dn");
    params.tdc_cint = reader.positive("tdc_cint");
    params.tdc_qfb = reader.positive("tdc_qfb");
    params.tdc_offset = reader.scalar("tdc_offset");

    params.rp = reader.positive("rp");
    params.cp = reader.positive("cp");
    params.rr = reader.positive("rr");
    params.cr = reader.positive("cr");
    params.dac_pole1 = reader.positive("dac_pole1");
    params.dac_pole2 = reader.positive("dac_pole2");
    params.dac_levels = reader.numbers("dac_levels", dac_codes);
    for (std::size_t code = 1; code < dac_codes; ++code)
        if (!(params.dac_levels[code] > params.dac_levels[code - 1]))
            reader.fail(reader.line("dac_levels").number,
                        "'dac_levels' must rise with the code, and falls from " + std::to_string(code - 1) + " to " +
                            std::to_string(code));

    params.cancel_source = reader.positive("cancel_source");
    params.cancel_sink = reader.positive("cancel_sink");
    params.cancel_zero = reader.scalar("cancel_zero");

    params.div_delay = reader.non_negative("div_delay");
    params.bias_start = reader.non_negative("bias_start");
    params.ldo_start = reader.non_negative("ldo_start");
    params.vco_start = reader.non_negative("vco_start");

    // read last, so that a file without them fails on its older keys first
    params.pump_q0 = reader.scalar("pump_q0");
    params.pump_vp_high = reader.positive("pump_vp_high");
    params.pump_vp_low = reader.scalar("pump_vp_low");
    if (!(params.pump_vp_low < 0.0)) reader.fail(reader.line("pump_vp_low").number, "'pump_vp_low' must be negative");
    params.tdc_q0 = reader.scalar("tdc_q0");
    params.dac_ref_level = reader.positive("dac_ref_level");
    params.dac_ref_poles = reader.numbers("dac_ref_poles", dac_ref_pole_count);
    for (std::size_t k = 0; k < dac_ref_pole_count; ++k)
        if (!(params.dac_ref_poles[k] > 0.0) || (k > 0 && !(params.dac_ref_poles[k] > params.dac_ref_poles[k - 1])))
            reader.fail(reader.line("dac_ref_poles").number, "'dac_ref_poles' must be positive and ascend");
    params.dac_ref_residues = reader.numbers("dac_ref_residues", dac_ref_pole_count);
    double settled = 0.0;
    for (double residue : params.dac_ref_residues) settled += residue;
    if (settled < 0.0)
        reader.fail(reader.line("dac_ref_residues").number,
                    "'dac_ref_residues' sum to a negative resistance at low frequency");
    params.dac_ref_current = reader.numbers("dac_ref_current", dac_codes);
    for (double current : params.dac_ref_current)
        if (current < 0.0 || current > 10e-3)
            reader.fail(reader.line("dac_ref_current").number, "'dac_ref_current' holds a current outside 0 to 10 mA");
    return params;
}

Params read_params(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open the parameter file");
    Params params = parse_params(in, path);
    return params;
}

}  // namespace jc::model
