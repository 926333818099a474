// Figures of the quantization-cancelling charge DAC from its charges a cycle.
#include "jcmeas.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace jc {

namespace {

std::string setting_name(int icp, int sign) {
    return "icp " + std::to_string(icp) + (sign ? " sink" : " source");
}

// Charge in the direction that the sign asks for; the full code must move it that way.
double magnitude(const CancelCycle& cycle, int full_code) {
    const double value = cycle.sign ? -cycle.charge : cycle.charge;
    if (cycle.code == full_code && !(value > 0.0))
        throw std::runtime_error("cancel: code " + std::to_string(full_code) + " at " +
                                 setting_name(cycle.icp, cycle.sign) + " moves " + std::to_string(cycle.charge) +
                                 " C, of the wrong sign");
    return value;
}

}  // namespace

std::vector<CancelCycle> read_cancel_cycles(const std::string& path) {
    std::vector<CancelCycle> cycles;
    for (const std::vector<double>& row : read_number_table(path, 6)) {
        CancelCycle cycle;
        cycle.run = whole_number(row[0], "run");
        cycle.icp = whole_number(row[1], "icp");
        cycle.sign = whole_number(row[2], "sign");
        cycle.vp = row[3];
        cycle.code = whole_number(row[4], "code");
        cycle.charge = row[5];
        if (cycle.sign != 0 && cycle.sign != 1) throw std::runtime_error("table " + path + ": sign must be 0 or 1");
        if (cycle.icp < 0 || cycle.icp > 7) throw std::runtime_error("table " + path + ": icp must be 0 to 7");
        if (cycle.code < 0 || cycle.code > 63) throw std::runtime_error("table " + path + ": code must be 0 to 63");
        cycles.push_back(cycle);
    }
    return cycles;
}

std::vector<PumpCurrent> read_pump_currents(const std::string& path) {
    std::vector<PumpCurrent> pumps;
    for (const std::vector<double>& row : read_number_table(path, 3)) {
        PumpCurrent pump{whole_number(row[0], "icp"), row[1], row[2]};
        if (!(pump.up > 0.0) || !(pump.down > 0.0))
            throw std::runtime_error("table " + path + ": pump currents at icp " + std::to_string(pump.icp) +
                                     " must be positive");
        pumps.push_back(pump);
    }
    return pumps;
}

CancelFigures cancel_figures(const std::vector<CancelCycle>& cycles, const std::vector<PumpCurrent>& pumps,
                             const CancelSetting& setting) {
    const int full = setting.full_code;
    auto at_vcm = [&](const CancelCycle& cycle) { return std::abs(cycle.vp - setting.vcm) < setting.vp_tolerance; };
    auto pump_current = [&](int icp) {
        for (const PumpCurrent& pump : pumps)
            if (pump.icp == icp) return 0.5 * (pump.up + pump.down);
        throw std::runtime_error("cancel: no pump current at icp " + std::to_string(icp));
    };

    // mean magnitude at vcm for each trim, sign and code
    std::map<std::tuple<int, int, int>, std::pair<double, int>> sums;
    for (const CancelCycle& cycle : cycles) {
        const double value = magnitude(cycle, full);
        if (!at_vcm(cycle)) continue;
        auto& sum = sums[{cycle.icp, cycle.sign, cycle.code}];
        sum.first += value;
        ++sum.second;
    }
    auto mean_at = [&](int icp, int sign, int code) {
        auto found = sums.find({icp, sign, code});
        if (found == sums.end())
            throw std::runtime_error("cancel: no code " + std::to_string(code) + " at " + setting_name(icp, sign) +
                                     " and vcm");
        return found->second.first / found->second.second;
    };

    CancelFigures figures;
    figures.lsb_source = (mean_at(setting.nominal_icp, 0, full) - mean_at(setting.nominal_icp, 0, 0)) / full;
    figures.lsb_sink = (mean_at(setting.nominal_icp, 1, full) - mean_at(setting.nominal_icp, 1, 0)) / full;
    figures.lsb = 0.5 * (figures.lsb_source + figures.lsb_sink);

    // full code against the pump's charge for the same phase: I_cp T_ref / N
    const double t_ref = 1.0 / setting.f_ref;
    for (int icp : setting.gain_icps)
        for (int sign : {0, 1}) {
            mean_at(icp, sign, full);
            const double ideal = pump_current(icp) * t_ref / setting.division;
            for (const CancelCycle& cycle : cycles) {
                if (cycle.icp != icp || cycle.sign != sign || cycle.code != full || !at_vcm(cycle)) continue;
                const double error = 100.0 * (magnitude(cycle, full) / ideal - 1.0);
                figures.gains.push_back({icp, sign, error});
                figures.gain_error = std::max(figures.gain_error, std::abs(error));
            }
        }

    // step errors of every run that holds each code from 0 to full once
    std::map<int, std::map<int, std::vector<double>>> runs;
    for (const CancelCycle& cycle : cycles) runs[cycle.run][cycle.code].push_back(magnitude(cycle, full));
    bool ramp_found = false;
    for (const auto& run : runs) {
        bool complete = true;
        for (int code = 0; code <= full; ++code) {
            auto found = run.second.find(code);
            complete = complete && found != run.second.end() && found->second.size() == 1;
        }
        if (!complete) continue;
        ramp_found = true;
        const double lsb = (run.second.at(full)[0] - run.second.at(0)[0]) / full;
        for (int code = 1; code <= full; ++code) {
            const double step = run.second.at(code)[0] - run.second.at(code - 1)[0];
            figures.dnl = std::max(figures.dnl, std::abs(step / lsb - 1.0));
        }
    }
    if (!ramp_found)
        throw std::runtime_error("cancel: no run holds every code from 0 to " + std::to_string(full) + " once");

    bool zero_found = false;
    for (const CancelCycle& cycle : cycles)
        if (cycle.code == 0) {
            zero_found = true;
            figures.zero = std::max(figures.zero, std::abs(cycle.charge));
        }
    if (!zero_found) throw std::runtime_error("cancel: no cycle at code 0");

    // full code away from vcm against the same trim and sign at vcm
    bool off_found = false;
    for (const CancelCycle& cycle : cycles) {
        if (cycle.code != full || at_vcm(cycle)) continue;
        off_found = true;
        const double change = 100.0 * (magnitude(cycle, full) / mean_at(cycle.icp, cycle.sign, full) - 1.0);
        figures.vp_change = std::max(figures.vp_change, std::abs(change));
    }
    if (!off_found) throw std::runtime_error("cancel: no code " + std::to_string(full) + " away from vcm");
    return figures;
}

}  // namespace jc
