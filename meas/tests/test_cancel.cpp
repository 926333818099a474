#include "check.hpp"
#include "jcmeas.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

namespace {

const std::string cases = JC_CASES_DIR;
const double t_ref = 1.0 / 150e6;
const double division = 86.0 / 3.0;

// pump at 0.5 and 0.6875 mA, the ideal unit 7.267 fC at icp 4
std::vector<jc::PumpCurrent> ideal_pumps() { return {{4, 0.5e-3, 0.5e-3}, {7, 0.6875e-3, 0.6875e-3}}; }

double unit(int icp) { return (icp == 7 ? 0.6875e-3 : 0.5e-3) * t_ref / (16.0 * division); }

void add(std::vector<jc::CancelCycle>& cycles, int run, int icp, int sign, double vp, int code, double scale = 1.0) {
    const double charge = scale * code * unit(icp);
    cycles.push_back({run, icp, sign, vp, code, sign ? -charge : charge});
}

// a source ramp at icp 4, and codes 16 and 0 at both signs of both gain trims and at 0.45 and 0.75 V
std::vector<jc::CancelCycle> ideal_cycles() {
    std::vector<jc::CancelCycle> cycles;
    for (int code = 0; code <= 16; ++code) add(cycles, 0, 4, 0, 0.6, code);
    int run = 1;
    for (int icp : {4, 7})
        for (int sign : {0, 1}) {
            add(cycles, run, icp, sign, 0.6, 16);
            add(cycles, run++, icp, sign, 0.6, 0);
        }
    for (double vp : {0.45, 0.75})
        for (int sign : {0, 1}) {
            add(cycles, run, 4, sign, vp, 16);
            add(cycles, run++, 4, sign, vp, 0);
        }
    return cycles;
}

jc::CancelCycle& find(std::vector<jc::CancelCycle>& cycles, int icp, int sign, double vp, int code) {
    for (jc::CancelCycle& cycle : cycles)
        if (cycle.icp == icp && cycle.sign == sign && std::abs(cycle.vp - vp) < 1e-9 && cycle.code == code &&
            cycle.run != 0)
            return cycle;
    throw std::runtime_error("test: no such cycle");
}

std::string scratch_file(const std::string& name) {
    static int calls = 0;
    return std::string(JC_SCRATCH_DIR) + "/" + name + "_" + std::to_string(getpid()) + "_" +
           std::to_string(++calls) + ".txt";
}

}  // namespace

JC_TEST(cancel_ideal) {
    const jc::CancelFigures figures = jc::cancel_figures(ideal_cycles(), ideal_pumps());
    CHECK_NEAR(figures.lsb, 7.2674e-15, 0.001e-15);
    CHECK_NEAR(figures.lsb_source, figures.lsb_sink, 1e-21);
    CHECK_NEAR(figures.gain_error, 0.0, 1e-9);
    CHECK_NEAR(figures.dnl, 0.0, 1e-9);
    CHECK_NEAR(figures.zero, 0.0, 1e-24);
    CHECK_NEAR(figures.vp_change, 0.0, 1e-9);
    CHECK(figures.gains.size() == 5);
}

JC_TEST(cancel_gain_against_mean_pump) {
    // up and down 2 % apart: the DAC at their mean reads no error
    std::vector<jc::PumpCurrent> pumps{{4, 0.495e-3, 0.505e-3}, {7, 0.68e-3, 0.695e-3}};
    const jc::CancelFigures figures = jc::cancel_figures(ideal_cycles(), pumps);
    CHECK_NEAR(figures.gain_error, 0.0, 1e-9);
}

JC_TEST(cancel_gain_worst_both_orders) {
    std::vector<jc::CancelCycle> cycles = ideal_cycles();
    find(cycles, 7, 1, 0.6, 16).charge *= 1.03;
    find(cycles, 4, 0, 0.6, 16).charge *= 0.96;
    const jc::CancelFigures forward = jc::cancel_figures(cycles, ideal_pumps());
    CHECK_NEAR(forward.gain_error, 4.0, 1e-6);
    std::reverse(cycles.begin(), cycles.end());
    const jc::CancelFigures backward = jc::cancel_figures(cycles, ideal_pumps());
    CHECK_NEAR(backward.gain_error, 4.0, 1e-6);

    // the sink alone off by 3 %, which a swapped sign or a factor of 2 would not give
    std::vector<jc::CancelCycle> sink_only = ideal_cycles();
    find(sink_only, 7, 1, 0.6, 16).charge *= 1.03;
    const jc::CancelFigures sink = jc::cancel_figures(sink_only, ideal_pumps());
    CHECK_NEAR(sink.gain_error, 3.0, 1e-6);
    bool listed = false;
    for (const jc::CancelGain& gain : sink.gains) listed = listed || (gain.icp == 7 && gain.sign == 1 && std::abs(gain.percent - 3.0) < 1e-6);
    CHECK(listed);
}

JC_TEST(cancel_wrong_sign) {
    std::vector<jc::CancelCycle> cycles = ideal_cycles();
    jc::CancelCycle& sink = find(cycles, 4, 1, 0.6, 16);
    sink.charge = -sink.charge;
    CHECK_THROWS(jc::cancel_figures(cycles, ideal_pumps()), "wrong sign");
}

JC_TEST(cancel_missing_setting) {
    std::vector<jc::CancelCycle> cycles = ideal_cycles();
    cycles.erase(std::remove_if(cycles.begin(), cycles.end(),
                                [](const jc::CancelCycle& c) { return c.icp == 7 && c.sign == 1; }),
                 cycles.end());
    CHECK_THROWS(jc::cancel_figures(cycles, ideal_pumps()), "no code 16 at icp 7 sink");
    std::vector<jc::PumpCurrent> pumps{{4, 0.5e-3, 0.5e-3}};
    CHECK_THROWS(jc::cancel_figures(ideal_cycles(), pumps), "no pump current at icp 7");
}

JC_TEST(cancel_dnl_step) {
    // code 8 a tenth of an LSB high: the steps into and out of it are off by 0.1 LSB
    std::vector<jc::CancelCycle> cycles = ideal_cycles();
    for (jc::CancelCycle& cycle : cycles)
        if (cycle.run == 0 && cycle.code == 8) cycle.charge += 0.1 * unit(4);
    CHECK_NEAR(jc::cancel_figures(cycles, ideal_pumps()).dnl, 0.1, 1e-9);

    // a ramp that misses a code is no ramp
    std::vector<jc::CancelCycle> gap = ideal_cycles();
    gap.erase(std::remove_if(gap.begin(), gap.end(), [](const jc::CancelCycle& c) { return c.run == 0 && c.code == 5; }),
              gap.end());
    CHECK_THROWS(jc::cancel_figures(gap, ideal_pumps()), "no run holds every code");
}

JC_TEST(cancel_zero_worst_both_orders) {
    std::vector<jc::CancelCycle> cycles = ideal_cycles();
    find(cycles, 4, 0, 0.6, 0).charge = 0.02e-15;
    find(cycles, 7, 1, 0.6, 0).charge = -0.05e-15;
    CHECK_NEAR(jc::cancel_figures(cycles, ideal_pumps()).zero, 0.05e-15, 1e-24);
    std::reverse(cycles.begin(), cycles.end());
    CHECK_NEAR(jc::cancel_figures(cycles, ideal_pumps()).zero, 0.05e-15, 1e-24);
}

JC_TEST(cancel_vp_change) {
    std::vector<jc::CancelCycle> cycles = ideal_cycles();
    find(cycles, 4, 0, 0.45, 16).charge *= 1.02;
    find(cycles, 4, 1, 0.75, 16).charge *= 0.99;
    CHECK_NEAR(jc::cancel_figures(cycles, ideal_pumps()).vp_change, 2.0, 1e-6);
    std::reverse(cycles.begin(), cycles.end());
    CHECK_NEAR(jc::cancel_figures(cycles, ideal_pumps()).vp_change, 2.0, 1e-6);
}

JC_TEST(cancel_tables) {
    const std::string cycles_path = scratch_file("cancel_cycles");
    const std::string pump_path = scratch_file("cancel_pump");
    {
        std::ofstream out(cycles_path);
        out << "# run icp sign vp code charge\n";
        for (const jc::CancelCycle& c : ideal_cycles())
            out << c.run << " " << c.icp << " " << c.sign << " " << c.vp << " " << c.code << " " << c.charge << "\n";
        std::ofstream pump(pump_path);
        for (const jc::PumpCurrent& p : ideal_pumps()) pump << p.icp << " " << p.up << " " << p.down << "\n";
    }
    const jc::CancelFigures figures =
        jc::cancel_figures(jc::read_cancel_cycles(cycles_path), jc::read_pump_currents(pump_path));
    CHECK_NEAR(figures.lsb, 7.2674e-15, 0.001e-15);

    CHECK_THROWS(jc::read_cancel_cycles(cases + "/cancel_cycles_garbled.txt"), "cannot parse");
    CHECK_THROWS(jc::read_cancel_cycles(cases + "/cancel_cycles_short.txt"), "5 fields, expected 6");
    CHECK_THROWS(jc::read_cancel_cycles(cases + "/cancel_no_such_table.txt"), "cannot open");
    CHECK_THROWS(jc::read_pump_currents(cases + "/cancel_pump_garbled.txt"), "cannot parse");
    CHECK_THROWS(jc::read_pump_currents(cases + "/cancel_pump_negative.txt"), "must be positive");
}

JC_TEST(cancel_post_tool) {
    // the tool prints nothing and fails when a table is missing
    const std::string dir = std::string(JC_SCRATCH_DIR);
    const std::string command = std::string(JC_CANCEL_POST) + " '" + dir + "/cancel_no_such_dir' 2>/dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    CHECK(pipe != nullptr);
    std::string out;
    char buffer[256];
    while (pipe && std::fgets(buffer, sizeof buffer, pipe)) out += buffer;
    const int status = pipe ? pclose(pipe) : -1;
    CHECK(WIFEXITED(status) && WEXITSTATUS(status) != 0);
    CHECK(out.empty());
}
