#include "check.hpp"
#include "jcmeas.hpp"

#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

namespace {

const std::string cases = JC_CASES_DIR;
const std::string scratch = JC_SCRATCH_DIR;

// Writes one binary plot in ngspice's layout: text header, then point-major doubles.
void write_binary_plot(std::ofstream& out, const std::vector<std::string>& names,
                       const std::vector<std::vector<double>>& columns) {
    std::size_t points = columns.front().size();
    out << "Title: meas binary case\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        << "No. Variables: " << names.size() << "\nNo. Points: " << points << "      \n"
        << "Variables:\n";
    for (std::size_t i = 0; i < names.size(); ++i)
        out << '\t' << i << '\t' << names[i] << '\t' << (i == 0 ? "time" : "voltage") << '\n';
    out << "Binary:\n";
    for (std::size_t p = 0; p < points; ++p)
        for (const auto& column : columns)
            out.write(reinterpret_cast<const char*>(&column[p]), sizeof(double));
}

std::string write_binary(const std::string& name, const std::vector<std::string>& names,
                         const std::vector<std::vector<double>>& columns, int plots = 1,
                         std::size_t chop = 0) {
    std::string path = scratch + "/" + name;
    {
        std::ofstream out(path, std::ios::binary);
        for (int i = 0; i < plots; ++i) write_binary_plot(out, names, columns);
    }
    if (chop) {
        std::ifstream in(path, std::ios::binary);
        std::string data((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
        in.close();
        std::ofstream out(path, std::ios::binary | std::ios::trunc);
        out.write(data.data(), static_cast<std::streamsize>(data.size() - chop));
    }
    return path;
}

const std::vector<std::string> names{"time", "v(out)", "v(xpll.vp)"};
const std::vector<std::vector<double>> columns{
    {0.0, 1e-12, 2.5e-12, 4e-12, 7e-12}, {0.0, 0.3, -0.25, 1.2, 1e-30}, {5.0, 6.0, 7.0, 8.0, 9.0}};

}  // namespace

JC_TEST(raw_ascii_values) {
    jc::RawPlot plot = jc::read_raw(cases + "/raw_ascii.txt");
    CHECK(plot.points() == 4);
    CHECK(plot.plotname == "Transient Analysis");
    CHECK_NEAR(plot.scale()[3], 3e-9, 1e-24);
    CHECK_NEAR(plot.get("v(xpll.vp)")[2], 0.8, 1e-15);
    CHECK_NEAR(plot.get("i(vdd)")[1], -2e-3, 1e-18);
    CHECK_NEAR(plot.get("time")[1], 1e-9, 1e-24);
}

JC_TEST(raw_names_any_case_and_spelling) {
    jc::RawPlot plot = jc::read_raw(cases + "/raw_ascii.txt");
    CHECK_NEAR(plot.get("V(XPLL.VP)")[0], 0.6, 1e-15);
    CHECK_NEAR(plot.get("xpll.vp")[3], 0.9, 1e-15);
    CHECK_NEAR(plot.get("vdd#branch")[3], -4e-3, 1e-18);
    CHECK_NEAR(plot.get("I(Vdd)")[0], -1e-3, 1e-18);
    CHECK(plot.has("TIME"));
    CHECK(!plot.has("v(vdd)"));
}

JC_TEST(raw_missing_variable_fails) {
    jc::RawPlot plot = jc::read_raw(cases + "/raw_ascii.txt");
    CHECK_THROWS(plot.get("v(xpll.vint)"), "no variable 'v(xpll.vint)'");
    CHECK_THROWS(plot.get("i(vss)"), "no variable");
}

JC_TEST(raw_missing_file_fails) {
    CHECK_THROWS(jc::read_raw(cases + "/no_such_file.raw"), "cannot open");
}

JC_TEST(raw_ascii_truncated_fails) {
    CHECK_THROWS(jc::read_raw(cases + "/raw_ascii_truncated.txt"), "truncated");
}

JC_TEST(raw_ascii_nan_fails) {
    CHECK_THROWS(jc::read_raw(cases + "/raw_ascii_nan.txt"), "non-finite value of v(xpll.vp) at point 1");
}

JC_TEST(raw_ascii_extra_point_fails) {
    CHECK_THROWS(jc::read_raw(cases + "/raw_ascii_extra_point.txt"), "unexpected data");
}

JC_TEST(raw_garbled_header_fails) {
    CHECK_THROWS(jc::read_raw(cases + "/raw_bad_header.txt"), "bad variable count");
    CHECK_THROWS(jc::read_raw(cases + "/raw_bad_variable.txt"), "cannot parse variable line");
    CHECK_THROWS(jc::read_raw(cases + "/raw_ascii_garbled_value.txt"), "cannot parse value '0.7z'");
    CHECK_THROWS(jc::read_raw(cases + "/osc_good/osc_table.txt"), "cannot parse header line");
}

JC_TEST(raw_binary_values) {
    std::string path = write_binary("values.raw", names, columns);
    jc::RawPlot plot = jc::read_raw(path);
    CHECK(plot.points() == 5);
    for (std::size_t v = 0; v < names.size(); ++v)
        for (std::size_t p = 0; p < 5; ++p) CHECK(plot.get(names[v])[p] == columns[v][p]);
}

JC_TEST(raw_binary_two_plots) {
    std::string path = write_binary("two.raw", names, columns, 2);
    std::vector<jc::RawPlot> plots = jc::read_raw_plots(path);
    CHECK(plots.size() == 2);
    CHECK(plots.back().get("v(out)")[3] == 1.2);
}

JC_TEST(raw_binary_truncated_fails) {
    std::string path = write_binary("truncated.raw", names, columns, 1, 3);
    CHECK_THROWS(jc::read_raw(path), "truncated: 14 of 15 values");
}

JC_TEST(raw_binary_nan_fails) {
    std::vector<std::vector<double>> bad = columns;
    bad[2][4] = std::nan("");
    CHECK_THROWS(jc::read_raw(write_binary("nan.raw", names, bad)), "non-finite value of v(xpll.vp) at point 4");
    bad[2][4] = HUGE_VAL;
    CHECK_THROWS(jc::read_raw(write_binary("inf.raw", names, bad)), "non-finite");
}

JC_TEST(raw_empty_file_fails) {
    std::string path = scratch + "/empty.raw";
    std::ofstream(path).close();
    CHECK_THROWS(jc::read_raw(path), "empty");
}
