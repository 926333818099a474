#include <fstream>
#include <sstream>
#include <string>

#include "check.hpp"
#include "params.hpp"

using namespace jc::model;

namespace {

std::string cases(const std::string& name) { return std::string(JC_CASES_DIR) + "/" + name; }

Params parse(const std::string& text) {
    std::istringstream in(text);
    return parse_params(in, "text");
}

}  // namespace

JC_TEST(params_nominal_file) {
    const Params params = read_params(cases("model_params_tt.txt"));
    CHECK(params.corner == "tt");
    CHECK_NEAR(params.f_ref, 150e6, 0.0);
    CHECK(params.osc_codes.size() == 5);
    CHECK(params.osc_band.size() == 16);
    CHECK_NEAR(params.osc_band[8][2], 4.30e9, 1.0);
    CHECK_NEAR(params.osc_band[9][2] - params.osc_band[8][2], 27e6, 1.0);
    CHECK(params.osc_kprop_band == 8);
    CHECK_NEAR(params.cr, 1.15e-12, 1e-18);
    CHECK_NEAR(params.vco_start, 0.3e-6, 1e-12);
    CHECK(params.dac_levels.size() == 256);
    CHECK_NEAR(params.dac_levels[128], 0.5, 1e-9);
}

JC_TEST(params_missing_key_fails) {
    CHECK_THROWS(read_params(cases("model_params_missing_key.txt")), "missing key 'pump_dn'");
}

JC_TEST(params_unknown_key_fails) {
    CHECK_THROWS(read_params(cases("model_params_unknown_key.txt")), "unknown key 'tdc_cintt'");
}

JC_TEST(params_garbled_value_fails) {
    CHECK_THROWS(read_params(cases("model_params_garbled.txt")), "'2.5k' of 'rp' is not a number");
}

JC_TEST(params_dac_levels_must_rise) {
    CHECK_THROWS(read_params(cases("model_params_dac_falls.txt")), "falls from 127 to 128");
}

JC_TEST(params_miscount_fails) {
    CHECK_THROWS(read_params(cases("model_params_miscount.txt")), "'osc_band_5' has 4 values, 5 expected");
    CHECK_THROWS(read_params(cases("model_params_two_values.txt")), "'cp' has 2 values, 1 expected");
}

JC_TEST(params_bad_text_fails) {
    CHECK_THROWS(read_params(cases("no_such_file.txt")), "cannot open");
    CHECK_THROWS(parse(""), "missing key 'corner'");
    CHECK_THROWS(parse("corner = tt\ncorner = ff\n"), "repeats line 1");
    CHECK_THROWS(parse("corner tt\n"), "expected 'key = value'");
    CHECK_THROWS(parse("f_ref=150e6\n"), "put spaces around '='");
    CHECK_THROWS(parse("vdd =\n"), "has no value");

    std::ifstream in(cases("model_params_tt.txt"));
    std::stringstream text;
    text << in.rdbuf();
    std::string nominal = text.str();
    const std::string line = "f_ref = 150e6";
    nominal.replace(nominal.find(line), line.size(), "f_ref = nan");
    CHECK_THROWS(parse(nominal), "'nan' of 'f_ref' is not a number");
}

JC_TEST(params_dac_reference_checked) {
    std::ifstream in(cases("model_params_tt.txt"));
    std::stringstream text;
    text << in.rdbuf();
    const std::string nominal = text.str();
    const Params params = parse(nominal);
    CHECK(params.dac_ref_poles.size() == 3 && params.dac_ref_current.size() == 256);
    CHECK_NEAR(params.dac_ref_current[0], 0.0, 1e-12);
    CHECK(params.dac_ref_current[255] > 10e-6);

    auto with = [&](const std::string& line, const std::string& replacement) {
        std::string changed = nominal;
        changed.replace(changed.find(line), line.size(), replacement);
        return changed;
    };
    const std::string poles = "dac_ref_poles = 0.44e6 4.3e6 31e6";
    CHECK_THROWS(parse(with(poles, "dac_ref_poles = 4.3e6 0.44e6 31e6")), "must be positive and ascend");
    CHECK_THROWS(parse(with(poles, "dac_ref_poles = 0.44e6 4.3e6")), "'dac_ref_poles' has 2 values, 3 expected");
    CHECK_THROWS(parse(with("dac_ref_residues = 0 0 0", "dac_ref_residues = -10 0 0")), "negative resistance");
    CHECK_THROWS(parse(with("pump_q0 = 0.0", "pump_q0 = x")), "'x' of 'pump_q0' is not a number");
}
