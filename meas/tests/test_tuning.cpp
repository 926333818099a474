#include "check.hpp"
#include "jcmeas.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

namespace {

const std::string cases = JC_CASES_DIR;
const double mhz = 1e6;

// A straight band through f16 at code 16 with slope k in Hz/V (code/256 V).
void add_band(std::vector<jc::TuningPoint>& table, int band, double f16, double k,
              std::vector<int> codes = {16, 64, 128, 192, 239}) {
    for (int code : codes) table.push_back({band, code, f16 + k * (code - 16) / 256.0});
}

struct Run {
    int status;
    std::string out;
    std::string err;
};

Run run_osc_post(const std::string& dir) {
    // ctest runs cases side by side, so every run has its own file
    static int calls = 0;
    std::string err_path = std::string(JC_SCRATCH_DIR) + "/osc_post_" + std::to_string(getpid()) +
                           "_" + std::to_string(++calls) + ".txt";
    std::string command = std::string(JC_OSC_POST) + " '" + dir + "' 2>'" + err_path + "'";
    Run run{-1, "", ""};
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) return run;
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe)) run.out += buffer;
    int status = pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::ifstream err(err_path);
    std::getline(err, run.err, '\0');
    return run;
}

}  // namespace

JC_TEST(tuning_low_high_both_orders) {
    std::vector<jc::TuningPoint> first;
    add_band(first, 0, 4.15e9, 300 * mhz);
    add_band(first, 1, 4.17e9, 350 * mhz);
    jc::TuningFigures a = jc::tuning_figures(first);
    CHECK_NEAR(a.f_low, 4.15e9, 1.0);
    CHECK_NEAR(a.f_high, 4.17e9 + 350 * mhz * 223 / 256, 1.0);

    std::vector<jc::TuningPoint> second;
    add_band(second, 0, 4.17e9, 350 * mhz);
    add_band(second, 1, 4.15e9, 300 * mhz);
    jc::TuningFigures b = jc::tuning_figures(second);
    CHECK_NEAR(b.f_low, 4.15e9, 1.0);
    CHECK_NEAR(b.f_high, 4.17e9 + 350 * mhz * 223 / 256, 1.0);
}

JC_TEST(tuning_codes_outside_range_ignored) {
    std::vector<jc::TuningPoint> table;
    add_band(table, 0, 4.2e9, 300 * mhz, {0, 16, 128, 239, 255});
    jc::TuningFigures figures = jc::tuning_figures(table);
    CHECK_NEAR(figures.f_low, 4.2e9, 1.0);
    CHECK_NEAR(figures.f_high, 4.2e9 + 300 * mhz * 223 / 256, 1.0);
}

JC_TEST(tuning_fine_range_and_k_both_orders) {
    for (int order = 0; order < 2; ++order) {
        std::vector<jc::TuningPoint> table;
        add_band(table, 0, 4.15e9, (order ? 400 : 256) * mhz);
        add_band(table, 1, 4.18e9, (order ? 256 : 400) * mhz);
        jc::TuningFigures figures = jc::tuning_figures(table);
        CHECK_NEAR(figures.k_fine_min, 256 * mhz, 1e-3);
        CHECK_NEAR(figures.k_fine_max, 400 * mhz, 1e-3);
        CHECK_NEAR(figures.fine_range_min, 223 * mhz, 1e-3);
        CHECK_NEAR(figures.bands.at(order).k_fine, 256 * mhz, 1e-3);
    }
}

JC_TEST(tuning_k_fine_is_least_squares) {
    // a bowed band: the chord and the fit differ
    std::vector<jc::TuningPoint> table;
    for (int code : {16, 64, 128, 239}) {
        double x = code / 256.0;
        table.push_back({0, code, 4.2e9 + 300 * mhz * x + 64 * mhz * (x - 0.5) * (x - 0.5)});
    }
    std::vector<std::pair<double, double>> points;
    for (const jc::TuningPoint& point : table) points.emplace_back(point.code / 256.0, point.freq);
    double fit = jc::slope(points);
    double chord = (table.back().freq - table.front().freq) / (223 / 256.0);
    CHECK(std::abs(fit - chord) > 1 * mhz);
    CHECK_NEAR(jc::tuning_figures(table).k_fine_min, fit, 1e-3);
}

JC_TEST(tuning_band_steps_both_orders) {
    for (int order = 0; order < 2; ++order) {
        std::vector<jc::TuningPoint> table;
        add_band(table, 0, 4.10e9, 300 * mhz);
        add_band(table, 1, 4.10e9 + (order ? 30 : 20) * mhz, 300 * mhz);
        add_band(table, 2, 4.10e9 + 50 * mhz, 300 * mhz);
        jc::TuningFigures figures = jc::tuning_figures(table);
        CHECK_NEAR(figures.band_step_min, 20 * mhz, 1e-3);
        CHECK_NEAR(figures.band_step_max, 30 * mhz, 1e-3);
    }
}

JC_TEST(tuning_band_step_at_code_128) {
    // equal at code 16, apart at code 128
    std::vector<jc::TuningPoint> table;
    add_band(table, 0, 4.2e9, 256 * mhz);
    add_band(table, 1, 4.2e9, 512 * mhz);
    CHECK_NEAR(jc::tuning_figures(table).band_step_min, 112 * mhz, 1e-3);
}

JC_TEST(tuning_band_step_sign) {
    std::vector<jc::TuningPoint> table;
    add_band(table, 0, 4.30e9, 300 * mhz);
    add_band(table, 1, 4.27e9, 300 * mhz);
    jc::TuningFigures figures = jc::tuning_figures(table);
    CHECK_NEAR(figures.band_step_min, -30 * mhz, 1e-3);
    CHECK_NEAR(figures.band_step_max, -30 * mhz, 1e-3);
}

JC_TEST(tuning_span_worst_start) {
    // band 0 holds 4.15 to 4.25 GHz, band 1 4.24 to 4.45 GHz: worst start 4.239 GHz, 11 MHz
    for (int order = 0; order < 2; ++order) {
        std::vector<jc::TuningPoint> table;
        add_band(table, order, 4.15e9, 100 * mhz * 256 / 223);
        add_band(table, 1 - order, 4.24e9, 210 * mhz * 256 / 223);
        jc::TuningFigures figures = jc::tuning_figures(table);
        CHECK_NEAR(figures.span, 11 * mhz, 1.0);
        CHECK_NEAR(figures.span_worst_start, 4.239e9, 1.0);
    }
}

JC_TEST(tuning_span_hole_and_top) {
    // no band holds 4.26 to 4.27 GHz
    std::vector<jc::TuningPoint> hole;
    add_band(hole, 0, 4.10e9, 160 * mhz * 256 / 223);
    add_band(hole, 1, 4.271e9, 200 * mhz * 256 / 223);
    CHECK_NEAR(jc::tuning_figures(hole).span, 0.0, 1e-6);

    // one band from 4.20 to 4.40 GHz: the last start 4.27 GHz leaves 130 MHz
    std::vector<jc::TuningPoint> single;
    add_band(single, 0, 4.20e9, 200 * mhz * 256 / 223);
    jc::TuningFigures figures = jc::tuning_figures(single);
    CHECK_NEAR(figures.span, 130 * mhz, 1.0);
    CHECK_NEAR(figures.span_worst_start, 4.27e9, 1.0);
}

JC_TEST(tuning_interpolates_codes) {
    std::vector<jc::TuningPoint> table;
    add_band(table, 0, 4.2e9, 256 * mhz, {0, 64, 192, 255});
    add_band(table, 1, 4.3e9, 256 * mhz, {0, 100, 200, 255});
    jc::TuningFigures figures = jc::tuning_figures(table);
    CHECK_NEAR(figures.f_low, 4.2e9, 1e-3);
    CHECK_NEAR(figures.bands.at(0).fine_range, 223 * mhz, 1e-3);
    CHECK_NEAR(figures.bands.at(1).f_step_code, 4.3e9 + 112 * mhz, 1e-3);
}

JC_TEST(tuning_bad_tables_fail) {
    std::vector<jc::TuningPoint> short_band;
    add_band(short_band, 0, 4.2e9, 300 * mhz, {32, 128, 255});
    CHECK_THROWS(jc::tuning_figures(short_band), "band 0 has no points around code 16");

    std::vector<jc::TuningPoint> gap;
    add_band(gap, 0, 4.2e9, 300 * mhz);
    add_band(gap, 2, 4.3e9, 300 * mhz);
    CHECK_THROWS(jc::tuning_figures(gap), "no points for band 1");

    std::vector<jc::TuningPoint> twice;
    add_band(twice, 0, 4.2e9, 300 * mhz, {16, 128, 128, 239});
    CHECK_THROWS(jc::tuning_figures(twice), "appears twice");

    CHECK_THROWS(jc::tuning_figures({}), "empty");
    CHECK_THROWS(jc::tuning_figures({{0, 16, -1.0}, {0, 239, 4e9}}), "bad frequency");
}

JC_TEST(slope_known_and_sign) {
    CHECK_NEAR(jc::slope({{0.5, 4.281e9}, {0.6, 4.3e9}, {0.7, 4.319e9}}), 190 * mhz, 1e-3);
    CHECK_NEAR(jc::slope({{0.95, 4.301e9}, {1.0, 4.3e9}, {1.05, 4.299e9}}), -20 * mhz, 1e-3);
    CHECK_NEAR(jc::slope({{1.0, 2.0}, {2.0, 3.0}, {3.0, 5.0}}), 1.5, 1e-12);
    CHECK_THROWS(jc::slope({{1.0, 2.0}}), "fewer than 2");
    CHECK_THROWS(jc::slope({{1.0, 2.0}, {1.0, 3.0}}), "one x");
}

JC_TEST(tables_read_and_fail) {
    std::vector<jc::TuningPoint> table = jc::read_tuning_table(cases + "/osc_good/osc_table.txt");
    CHECK(table.size() == 16 * 9);
    CHECK(table.at(10).band == 1 && table.at(10).code == 16);
    CHECK(jc::read_xy_table(cases + "/osc_good/osc_push.txt").size() == 3);

    CHECK_THROWS(jc::read_tuning_table(cases + "/osc_garbled/osc_table.txt"), "line 147: cannot parse '4.2e9x'");
    CHECK_THROWS(jc::read_tuning_table(cases + "/osc_no_push/osc_push.txt"), "cannot open");
    CHECK_THROWS(jc::read_tuning_table(cases + "/osc_good/osc_push.txt"), "2 fields, expected 3");
    CHECK_THROWS(jc::read_xy_table(cases + "/osc_good/osc_table.txt"), "3 fields, expected 2");
    CHECK_THROWS(jc::read_tuning_table(cases + "/raw_ascii.txt"), "cannot parse 'Title:'");
}

JC_TEST(tables_reject_fractional_band) {
    std::string path = std::string(JC_SCRATCH_DIR) + "/fractional_band.txt";
    std::ofstream(path) << "# band code freq_hz\n0.5 16 4.2e9\n";
    CHECK_THROWS(jc::read_tuning_table(path), "band 0.5");
    std::ofstream(path) << "\n# nothing\n";
    CHECK_THROWS(jc::read_tuning_table(path), "no data rows");
}

// Known answers from meas/tools/osc_cases.cpp, which computes them by brute force.
JC_TEST(osc_post_known_answers) {
    Run run = run_osc_post(cases + "/osc_good");
    CHECK(run.status == 0);
    CHECK(run.err.empty());
    const std::vector<std::pair<std::string, double>> expected{
        {"f_low_ghz", 4.12640625},           {"f_high_ghz", 4.82427795},
        {"span_mhz", 242.934204},            {"pushing_mhz_per_v", 20},
        {"kprop_mhz_per_v", 190},            {"kfine_min_mhz_per_v", 299.875577},
        {"kfine_max_mhz_per_v", 359.875577}, {"fine_range_min_mhz", 261.192017},
        {"band_step_min_mhz", 14},           {"band_step_max_mhz", 54}};
    std::istringstream lines(run.out);
    std::string line;
    std::size_t index = 0;
    while (std::getline(lines, line)) {
        char name[64];
        double value = 0.0;
        char extra = 0;
        bool parsed = std::sscanf(line.c_str(), "%63s = %lf %c", name, &value, &extra) == 2;
        CHECK(parsed);
        if (!parsed || index >= expected.size()) {
            ++index;
            continue;
        }
        CHECK(expected[index].first == name);
        CHECK_NEAR(value, expected[index].second, 1e-6 * std::abs(expected[index].second));
        ++index;
    }
    CHECK(index == expected.size());
}

JC_TEST(osc_post_bad_inputs_fail) {
    const std::vector<std::pair<std::string, std::string>> bad{
        {"/osc_fifteen_bands", "15 bands"},
        {"/osc_band_gap", "no points for band 7"},
        {"/osc_garbled", "cannot parse"},
        {"/osc_no_push", "osc_push.txt: cannot open"},
        {"/no_such_folder", "cannot open"}};
    for (const auto& [folder, fragment] : bad) {
        Run run = run_osc_post(cases + folder);
        CHECK(run.status == 1);
        CHECK(run.out.empty());
        if (run.err.find(fragment) == std::string::npos)
            check::fail(__FILE__, __LINE__, folder + ": stderr '" + run.err + "' lacks '" + fragment + "'");
    }
}

JC_TEST(osc_plot_writes_script) {
    std::string prefix = std::string(JC_SCRATCH_DIR) + "/tuning";
    std::string table = cases + "/osc_good/osc_table.txt";
    CHECK(std::system((std::string(JC_OSC_PLOT) + " '" + table + "' '" + prefix + "'").c_str()) == 0);
    std::ifstream script(prefix + ".gp");
    std::string text((std::istreambuf_iterator<char>(script)), std::istreambuf_iterator<char>());
    std::size_t curves = 0;
    for (std::size_t at = text.find(" index "); at != std::string::npos; at = text.find(" index ", at + 1))
        ++curves;
    CHECK(curves == 16);
    CHECK(text.find("set output '" + prefix + ".png'") != std::string::npos);
    std::ifstream data(prefix + ".dat");
    std::string line;
    std::size_t rows = 0;
    while (std::getline(data, line))
        if (!line.empty() && line[0] != '#') ++rows;
    CHECK(rows == 16 * 9);

    std::string missing = std::string(JC_OSC_PLOT) + " '" + cases + "/no_such_table.txt' '" +
                          prefix + "' 2>/dev/null";
    CHECK(std::system(missing.c_str()) != 0);
}
