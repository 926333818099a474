#include "modelfit.hpp"

#include <sys/resource.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "fitmath.hpp"
#include "jcmeas.hpp"
#include "jobs.hpp"
#include "spice.hpp"

namespace jc {

namespace {

constexpr double f_ref = 150e6;
constexpr double t_ref = 1.0 / f_ref;

// oscillator table
const std::vector<int> osc_codes{16, 72, 128, 184, 239};
constexpr int kprop_band = 8;
constexpr int mid_code = 128;
// The curve is S-shaped, steep between codes 72 and 184, so the bands that the loop can lock in get
// every code of the table. Those are the bands whose code 128 lies within a band step and a count
// of a frame's centre. The others serve the band search, which runs at code 128, and take their
// shape from the nearest full band.
constexpr double full_band_low = 4.21e9;
constexpr double full_band_high = 4.39e9;
constexpr double kprop_step = 0.05;  // V of vprop either side of V_cm
constexpr double push_share = 0.15;  // of the regulator's reference current, about 60 mV of vreg
// The window reads up to 7 MHz high at mid codes against 6 to 10 ns, and under 2 MHz at the end
// codes, because the regulator dips by about 10 mV for 3 ns as the oscillation starts. A window that
// late would cost more than twice the CPU time of the table.
constexpr double osc_start = 1.3e-9;
constexpr double osc_stop = 2.4e-9;

// pumps: the divider's offset in each cycle, the second cycle of each pair is measured
constexpr double pump_t0 = 2e-9;
constexpr double pump_offset = 0.2e-9;
const std::vector<double> pump_offsets{0.0, 0.0, pump_offset, pump_offset, -pump_offset, -pump_offset};
constexpr double vint_step = 0.03;  // V above or below V_cm, for a steady bit

// comparator staircase, mV from V_cm, up and then down
constexpr double tdc_t0 = 1e-9;
const std::vector<double> staircase_mv{-4, -3, -2, -1, 0, 1, 2, 3, 4, 4, 3, 2, 1, 0, -1, -2, -3, -4};

constexpr double dac_step_time = 5.025e-9;

// cancel DAC: per cycle the sign and the top bit (32 units), from the first rising clk_ref edge
constexpr double cancel_t0 = 1e-9;
constexpr int cancel_full = 32;
const std::vector<int> cancel_signs{0, 0, 0, 0, 1, 1, 1, 1};
const std::vector<int> cancel_tops{0, 0, 1, 1, 0, 0, 1, 1};
constexpr std::size_t dac_codes = 256;
constexpr double levels_tolerance = 20e-6;  // V
constexpr double start_enable = 100e-9;

// DAC reference impedance: frequencies of the AC points, and the fit's real poles and its worst error
constexpr double dacref_low = 10e3;
constexpr double dacref_high = 300e6;
constexpr int dacref_per_decade = 8;
constexpr std::size_t dacref_poles = 3;
constexpr double dacref_max_error = 0.1;

// The oscillator's load in the DAC and loop-filter fits. The model bench takes the transistor
// oscillator; the loop bench's model takes the pin loads of benches/beh/beh_oscdiv.spice, which the
// settling runs put there instead, so that its DAC and ripple poles are the settling runs' own.
const std::string transistor_osc_load =
    "xvco tank_p tank_n 0 b3 b2 b1 b0 vfine vprop vvar ib_vco 0 vco\n"
    "xcoil tank_p tank_n vreg 0 coil_pi";
const std::string settling_osc_load = "cfine vfine 0 0.2p\ncprop vprop 0 0.15p\nrib ib_vco 0 10k";
constexpr double vco_enable = 1e-9;

struct Levels {
    double ib_vco = 0.0;
    double ib_cml = 0.0;
    double ib_buf = 0.0;
    double icp_ref = 0.0;
    double ib_ldo = 0.0;
    double vreg = 0.0;
    double vcm = 0.0;
    double vvar = 0.0;
    double vrefdac = 0.0;
    std::vector<double> vfine;  // at osc_codes
    std::map<int, double> vfine_at;
};

struct OscRun {
    double freq = 0.0;
    double vprop = 0.0;
    double vreg = 0.0;
};

struct PumpRun {
    std::vector<double> offsets;    // s, divider edge minus reference edge at the PFD
    std::vector<double> charge_vp;  // C a cycle into vp
    std::vector<double> charge_vint;
    std::vector<int> bits;          // bit at the end of each cycle
    double delay = 0.0;             // s, PFD input edge to pump switch, mean
    double overlap = 0.0;           // s, up and dn both on at zero offset
};

// output range of the proportional pump, V above V_cm
struct PumpRange {
    double high = 0.0, low = 0.0;
};

struct TdcRun {
    double cint = 0.0;
    Threshold threshold;
};

struct RcFit {
    double rp = 0.0, cp = 0.0, rr = 0.0, cr = 0.0;
};

// charge of one unit over its half period, each sign, and the charge a cycle at code 0
struct CancelRun {
    double source = 0.0, sink = 0.0, zero = 0.0;
};

// the ladder's reference: its level, impedance and the ladder's current at each code
struct DacRefRun {
    double level = 0.0;
    RealPoles impedance;
    std::vector<double> current;
};

struct StartRun {
    double bias = 0.0, ldo = 0.0, vcm = 0.0, vrefdac = 0.0;
};

struct Fits {
    Levels levels;
    std::vector<std::vector<double>> osc_table;  // [band][code index]
    double kprop = 0.0, kpush = 0.0;
    double pump_up = 0.0, pump_dn = 0.0, pfd_reset = 0.0, pfd_delay = 0.0, pump_q0 = 0.0;
    double tdc_up = 0.0, tdc_dn = 0.0, tdc_qfb = 0.0, tdc_cint = 0.0, tdc_offset = 0.0, tdc_hysteresis = 0.0;
    double tdc_q0 = 0.0;
    double pump_offset = 0.0;  // divider edge minus reference edge at the PFD in the zero-offset cycle
    PumpRange pump_range;
    RcFit rc;
    TwoPoles dac;
    std::vector<double> dac_levels;  // static vfine at codes 0 to 255
    DacRefRun dac_ref;
    CancelRun cancel;
    double div_delay = 0.0;
    StartRun start;
    double vco_start = 0.0;
    int kprop_band = 8;
};

// CPU seconds of each kind of block run, for the bench's budget
std::mutex cpu_lock;
std::map<std::string, double> cpu_by_kind;

SpiceRun simulate(const Corner& corner, const std::string& folder, const std::string& text, const std::string& kind) {
    const SpiceRun run = run_spice(corner, folder, text);
    std::lock_guard<std::mutex> hold(cpu_lock);
    cpu_by_kind[kind] += run.cpu_seconds;
    return run;
}

void fail(const std::string& fit, const std::string& message) {
    throw std::runtime_error(fit + " fit: " + message);
}

void need(bool condition, const std::string& fit, const std::string& message) {
    if (!condition) fail(fit, message);
}

std::string level(int bit, double vdd) { return bit ? fmt(vdd, 6) : "0"; }

std::map<std::string, std::string> base_keys(const Corner& corner) {
    return {{"HEADER", corner.header}, {"NETLIST", corner.netlist}, {"ROOT", corner.root}};
}

std::string deck(const Corner& corner, const std::string& name, const std::map<std::string, std::string>& extra) {
    std::map<std::string, std::string> keys = base_keys(corner);
    keys.insert(extra.begin(), extra.end());
    return fill_template(read_text(corner.root + "/benches/" + name), keys);
}

std::vector<double> differential(const RawPlot& raw, const std::string& a, const std::string& b) {
    const auto& p = raw.get(a);
    const auto& n = raw.get(b);
    std::vector<double> out(p.size());
    for (std::size_t i = 0; i < p.size(); ++i) out[i] = p[i] - n[i];
    return out;
}

// ---- operating levels ----

Levels operating_levels(const Corner& corner, const std::string& folder) {
    std::ostringstream ops;
    for (int code : osc_codes) {
        for (int bit = 7; bit >= 0; --bit)
            ops << "alter vd" << bit << " dc = " << level((code >> bit) & 1, corner.vdd) << "\n";
        ops << "op\nlet vf = v(vfine)\necho \"fit_vfine_" << code << " = $&vf\"\ndestroy $curplot\n";
    }
    const SpiceRun run = simulate(corner, folder, deck(corner, "fit_ops.sp", {{"VFINE_OPS", ops.str()}}), "operating point");
    const auto figures = log_figures(read_text(run.log), "fit_");
    const std::string where = "operating point";
    Levels levels;
    levels.ib_vco = figure(figures, "fit_ib_vco", where);
    levels.ib_cml = figure(figures, "fit_ib_cml", where);
    levels.ib_buf = figure(figures, "fit_ib_buf", where);
    levels.icp_ref = figure(figures, "fit_icp_ref", where);
    levels.ib_ldo = figure(figures, "fit_ib_ldo", where);
    levels.vreg = figure(figures, "fit_vreg", where);
    levels.vcm = figure(figures, "fit_vcm", where);
    levels.vvar = figure(figures, "fit_vvar", where);
    levels.vrefdac = figure(figures, "fit_vrefdac", where);
    for (int code : osc_codes) {
        levels.vfine.push_back(figure(figures, "fit_vfine_" + std::to_string(code), where));
        levels.vfine_at[code] = levels.vfine.back();
    }

    for (double current : {levels.ib_vco, levels.ib_cml, levels.ib_buf, levels.icp_ref})
        need(current > 20e-6 && current < 100e-6, where, "a bias current reads " + fmt(current * 1e6, 4) + " uA");
    need(levels.ib_ldo > 4e-6 && levels.ib_ldo < 20e-6, where, "the regulator's current reads " + fmt(levels.ib_ldo * 1e6, 4) + " uA");
    need(levels.vreg > 0.85 && levels.vreg < 1.15, where, "vreg reads " + fmt(levels.vreg, 4) + " V");
    need(levels.vcm > 0.45 && levels.vcm < 0.75, where, "vcm reads " + fmt(levels.vcm, 4) + " V");
    need(levels.vvar > 0.8 && levels.vvar < 1.2 && levels.vrefdac > 0.8 && levels.vrefdac < 1.2, where,
         "vvar or vrefdac is outside 0.8 to 1.2 V");
    for (std::size_t i = 1; i < levels.vfine.size(); ++i)
        need(levels.vfine[i] > levels.vfine[i - 1], "DAC static", "vfine does not rise with the code");
    return levels;
}

// ---- oscillator ----

// One band at several codes in one ngspice process, each code from the operating point again.
std::vector<OscRun> osc_runs(const Corner& corner, const std::string& folder, const Levels& levels, int band,
                             const std::vector<int>& codes, double vprop_offset, double ib_ldo) {
    std::map<std::string, std::string> keys{
        {"VVAR", fmt(levels.vvar, 8)},      {"VREFDAC", fmt(levels.vrefdac, 8)}, {"VCM", fmt(levels.vcm, 8)},
        {"IB_LDO", fmt(ib_ldo, 8)},         {"IB_VCO", fmt(levels.ib_vco, 8)},   {"IB_BUF", fmt(levels.ib_buf, 8)},
        {"IB_CML", fmt(levels.ib_cml, 8)},  {"VPROP_OFFSET", fmt(vprop_offset, 8)},
    };
    for (int bit = 0; bit < 4; ++bit) keys["B" + std::to_string(bit)] = std::to_string((band >> bit) & 1);
    std::ostringstream runs;
    for (int code : codes) {
        for (int bit = 7; bit >= 0; --bit)
            runs << "alter vd" << bit << " dc = " << level((code >> bit) & 1, corner.vdd) << "\n";
        runs << "alter vhold dc = " << fmt(levels.vfine_at.at(code), 8) << "\n";
        runs << "tran 4.6p " << fmt(osc_stop, 6) << " 0 4.6p\n";
        runs << "write osc_" << code << ".raw v(tank_p) v(tank_n) v(vprop) v(vreg)\ndestroy $curplot\n";
    }
    keys["RUNS"] = runs.str();
    const SpiceRun run = simulate(corner, folder, deck(corner, "fit_osc.sp", keys), "oscillator");

    std::vector<OscRun> out;
    for (int code : codes) {
        const RawPlot raw = read_raw(run.folder + "/osc_" + std::to_string(code) + ".raw");
        const auto& time = raw.scale();
        const auto edges = crossings(time, differential(raw, "v(tank_p)", "v(tank_n)"), 0.0, Edge::rising, 0.05);
        need(edges_between(edges, osc_start, osc_stop).size() >= 4, "oscillator",
             "band " + std::to_string(band) + " code " + std::to_string(code) + " does not oscillate");
        OscRun point;
        point.freq = mean_frequency(edges, osc_start, osc_stop);
        point.vprop = mean_over(time, raw.get("v(vprop)"), osc_start, osc_stop);
        point.vreg = mean_over(time, raw.get("v(vreg)"), osc_start, osc_stop);
        out.push_back(point);
    }
    return out;
}

// ---- pumps and TDC ----

std::string divider_pwl(double vdd) {
    std::ostringstream pwl;
    pwl << "0 0";
    for (std::size_t k = 0; k < pump_offsets.size(); ++k) {
        const double rise = pump_t0 + k * t_ref + pump_offsets[k];
        // 400 ps wide at half swing, as clk_div at its shortest
        pwl << " " << fmt(rise, 9) << " 0 " << fmt(rise + 50e-12, 9) << " " << fmt(vdd, 6) << " "
            << fmt(rise + 400e-12, 9) << " " << fmt(vdd, 6) << " " << fmt(rise + 450e-12, 9) << " 0";
    }
    return pwl.str();
}

PumpRun pump_run(const Corner& corner, const std::string& folder, const Levels& levels, double vint) {
    const double stop = pump_t0 + pump_offsets.size() * t_ref - 1.3e-9;
    const std::map<std::string, std::string> keys{
        {"ICP_REF", fmt(levels.icp_ref, 8)}, {"VCM", fmt(levels.vcm, 8)},  {"VP", fmt(levels.vcm, 8)},
        {"VINT", fmt(vint, 8)},              {"T0", fmt(pump_t0, 9)},      {"PERIOD", fmt(t_ref, 9)},
        {"DIV_PWL", divider_pwl(corner.vdd)}, {"TSTOP", fmt(stop, 9)},
    };
    const SpiceRun run = simulate(corner, folder, deck(corner, "fit_pump.sp", keys), "pumps");
    const RawPlot raw = read_raw(run.folder + "/pump.raw");
    const auto& time = raw.scale();
    const double half = 0.5 * corner.vdd;
    const auto ref = crossings(time, raw.get("v(clk_ref)"), half, Edge::rising, 0.1 * corner.vdd);
    const auto div = crossings(time, raw.get("v(clk_div)"), half, Edge::rising, 0.1 * corner.vdd);
    const auto up = crossings(time, raw.get("v(up)"), half, Edge::rising, 0.1 * corner.vdd);
    const auto dn = crossings(time, raw.get("v(dn)"), half, Edge::rising, 0.1 * corner.vdd);
    need(ref.size() == pump_offsets.size() && div.size() == pump_offsets.size(), "pump",
         "the PFD inputs carry " + std::to_string(ref.size()) + " and " + std::to_string(div.size()) + " edges");

    PumpRun out;
    std::vector<double> delays;
    auto first_after = [](const std::vector<double>& edges, double t) {
        for (double edge : edges)
            if (edge > t) return edge;
        return 1.0;
    };
    for (std::size_t k = 0; k < pump_offsets.size(); ++k) {
        const double window = pump_t0 + k * t_ref - 1.5e-9;
        out.offsets.push_back(div[k] - ref[k]);
        out.charge_vp.push_back(integral(time, raw.get("i(vvp)"), window, window + t_ref));
        out.charge_vint.push_back(integral(time, raw.get("i(vvint)"), window, window + t_ref));
        out.bits.push_back(sample_at(time, raw.get("v(bit)"), window + t_ref - 0.1e-9) > half ? 1 : 0);
        if (pump_offsets[k] > 0.0) delays.push_back(first_after(up, ref[k] - 0.1e-9) - ref[k]);
        if (pump_offsets[k] < 0.0) delays.push_back(first_after(dn, div[k] - 0.1e-9) - div[k]);
    }
    for (double delay : delays) out.delay += delay / delays.size();
    const double window = pump_t0 + t_ref - 1.5e-9;
    out.overlap = overlap(time, raw.get("v(up)"), raw.get("v(dn)"), half, window, window + t_ref);
    return out;
}

// Each side of the proportional pump on alone with vp swept from 0 V to vdd. The model stops a side
// beyond the voltage where its current has fallen to half of that at V_cm.
PumpRange pump_range_run(const Corner& corner, const std::string& folder, const Levels& levels) {
    const std::map<std::string, std::string> keys{
        {"ICP_REF", fmt(levels.icp_ref, 8)}, {"VCM", fmt(levels.vcm, 8)}, {"VDD", fmt(corner.vdd, 6)}};
    const SpiceRun run = simulate(corner, folder, deck(corner, "fit_range.sp", keys), "pump range");
    const RawPlot source = read_raw(run.folder + "/source.raw");
    const RawPlot sink = read_raw(run.folder + "/sink.raw");
    need(sample_at(source.scale(), source.get("i(vvp)"), levels.vcm) > 0.0 &&
             sample_at(sink.scale(), sink.get("i(vvp)"), levels.vcm) < 0.0,
         "pump range", "the source does not charge vp or the sink does not discharge it");
    PumpRange range;
    try {
        range.high = half_current_voltage(source.scale(), source.get("i(vvp)"), levels.vcm, true) - levels.vcm;
        range.low = half_current_voltage(sink.scale(), sink.get("i(vvp)"), levels.vcm, false) - levels.vcm;
    } catch (const std::exception& error) {
        fail("pump range", error.what());
    }
    need(range.high > 0.1 && range.low < -0.1, "pump range",
         "the pump holds only " + fmt(range.low, 3) + " to " + fmt(range.high, 3) + " V about V_cm");
    return range;
}

void fit_pumps(Fits& fits, const PumpRun& high, const PumpRun& low) {
    // measured cycles: the second of each pair
    const std::vector<std::size_t> cycles{1, 3, 5};
    auto points = [&](const PumpRun& run, const std::vector<double>& charge) {
        std::vector<std::pair<double, double>> out;
        for (std::size_t k : cycles) out.emplace_back(k == 1 ? 0.0 : run.offsets[k] - run.offsets[1], charge[k]);
        return out;
    };
    const PumpCurrents p_high = currents_from_charge(points(high, high.charge_vp));
    const PumpCurrents p_low = currents_from_charge(points(low, low.charge_vp));
    const PumpCurrents t_high = currents_from_charge(points(high, high.charge_vint));
    const PumpCurrents t_low = currents_from_charge(points(low, low.charge_vint));

    for (const PumpCurrents& pump : {p_high, p_low})
        need(pump.up > 0.2e-3 && pump.up < 1.5e-3 && pump.dn > 0.2e-3 && pump.dn < 1.5e-3, "pump",
             "currents " + fmt(pump.up * 1e6, 4) + " and " + fmt(pump.dn * 1e6, 4) + " uA are outside 200 to 1500 uA");
    need(std::abs(p_high.up / p_low.up - 1.0) < 0.02 && std::abs(p_high.dn / p_low.dn - 1.0) < 0.02, "pump",
         "the proportional pump moves by more than 2 % with the TDC's bit");
    for (const PumpCurrents& pump : {t_high, t_low})
        need(pump.up > 30e-6 && pump.up < 300e-6 && pump.dn > 30e-6 && pump.dn < 300e-6, "TDC pump",
             "currents " + fmt(pump.up * 1e6, 4) + " and " + fmt(pump.dn * 1e6, 4) + " uA are outside 30 to 300 uA");
    for (std::size_t k = 1; k < high.bits.size(); ++k)
        need(high.bits[k] == 1 && low.bits[k] == 0, "TDC feedback",
             "the bit does not follow vint held 30 mV from V_cm");

    fits.pump_up = 0.5 * (p_high.up + p_low.up);
    fits.pump_dn = 0.5 * (p_high.dn + p_low.dn);
    fits.tdc_up = 0.5 * (t_high.up + t_low.up);
    fits.tdc_dn = 0.5 * (t_high.dn + t_low.dn);
    // bit 1 takes Q_fb from vint and bit 0 adds it, so the zero-offset charges differ by 2 Q_fb
    fits.tdc_qfb = 0.5 * (low.charge_vint[1] - high.charge_vint[1]);

    // Each pump's charge at zero phase offset: the overlap's mismatch and the switches' injection. The
    // nominal zero cycle reads a few ps off at the PFD's inputs, so its charge is moved back along the
    // slope of that side.
    fits.pump_offset = 0.5 * (high.offsets[1] + low.offsets[1]);
    const bool early = fits.pump_offset < 0.0;
    fits.pump_q0 = 0.5 * (high.charge_vp[1] + low.charge_vp[1]) - (early ? fits.pump_dn : fits.pump_up) * fits.pump_offset;
    fits.tdc_q0 = 0.5 * (high.charge_vint[1] + low.charge_vint[1]) - (early ? fits.tdc_dn : fits.tdc_up) * fits.pump_offset;
    need(std::abs(fits.pump_offset) < 50e-12, "pump", "the zero-offset cycle reads " + fmt(fits.pump_offset * 1e12, 4) + " ps at the PFD");
    need(fits.tdc_qfb > 4e-15 && fits.tdc_qfb < 64e-15, "TDC feedback",
         "Q_fb reads " + fmt(fits.tdc_qfb * 1e15, 4) + " fC, outside 4 to 64 fC or of the wrong sign");
    fits.pfd_delay = 0.5 * (high.delay + low.delay);
    fits.pfd_reset = 0.5 * (high.overlap + low.overlap);
    need(fits.pfd_delay > 10e-12 && fits.pfd_delay < 1e-9, "PFD",
         "delay " + fmt(fits.pfd_delay * 1e12, 4) + " ps is outside 10 to 1000 ps");
    need(fits.pfd_reset > 30e-12 && fits.pfd_reset < 1e-9, "PFD",
         "reset overlap " + fmt(fits.pfd_reset * 1e12, 4) + " ps is outside 30 to 1000 ps");
}

std::string staircase_pwl(double vcm) {
    std::ostringstream pwl;
    for (std::size_t k = 0; k < staircase_mv.size(); ++k) {
        const double v = vcm + 1e-3 * staircase_mv[k];
        const double t = tdc_t0 + k * t_ref;
        if (k == 0)
            pwl << "0 " << fmt(v, 9);
        else
            pwl << " " << fmt(t, 9) << " " << fmt(vcm + 1e-3 * staircase_mv[k - 1], 9) << " " << fmt(t + 50e-12, 9)
                << " " << fmt(v, 9);
    }
    return pwl.str();
}

TdcRun tdc_run(const Corner& corner, const std::string& folder, const Levels& levels) {
    const double stop = tdc_t0 + (staircase_mv.size() + 0.2) * t_ref;
    const std::map<std::string, std::string> keys{
        {"ICP_REF", fmt(levels.icp_ref, 8)}, {"VCM", fmt(levels.vcm, 8)}, {"T0", fmt(tdc_t0, 9)},
        {"PERIOD", fmt(t_ref, 9)}, {"VINT_PWL", staircase_pwl(levels.vcm)}, {"TSTOP", fmt(stop, 9)},
    };
    const SpiceRun run = simulate(corner, folder, deck(corner, "fit_tdc.sp", keys), "TDC");
    TdcRun out;
    out.cint = figure(log_figures(read_text(run.log), "fit_"), "fit_cint", "TDC capacitance");

    const RawPlot raw = read_raw(run.folder + "/tdc.raw");
    const auto& time = raw.scale();
    std::vector<double> up_levels, down_levels;
    std::vector<int> up_bits, down_bits;
    const std::size_t half_count = staircase_mv.size() / 2;
    for (std::size_t k = 0; k < staircase_mv.size(); ++k) {
        // the comparator decides on the clock's falling edge, half a period into each step
        const double decide = tdc_t0 + (k + 0.5) * t_ref;
        const double input = sample_at(time, raw.get("v(vint)"), decide) - sample_at(time, raw.get("v(vcm)"), decide);
        const int bit = sample_at(time, raw.get("v(bit)"), decide + 0.45 * t_ref) > 0.5 * corner.vdd ? 1 : 0;
        (k < half_count ? up_levels : down_levels).push_back(input);
        (k < half_count ? up_bits : down_bits).push_back(bit);
    }
    out.threshold = staircase_threshold(up_levels, up_bits, down_levels, down_bits);
    return out;
}

// ---- loop filter, DAC, divider, start ----

RcFit rc_run(const Corner& corner, const std::string& folder, const Levels& levels, const std::string& osc_load) {
    const std::map<std::string, std::string> keys{{"VREG", fmt(levels.vreg, 8)}, {"VVAR", fmt(levels.vvar, 8)},
                                                  {"VCM", fmt(levels.vcm, 8)}, {"IB_VCO", fmt(levels.ib_vco, 8)},
                                                  {"OSC_LOAD", osc_load}};
    const SpiceRun run = simulate(corner, folder, deck(corner, "fit_rc.sp", keys), "loop filter");
    const auto figures = log_figures(read_text(run.log), "fit_");
    const std::string where = "loop filter";
    const double omega = 2.0 * M_PI * 5e6;
    RcFit rc;
    rc.rp = figure(figures, "fit_zvp_low", where);
    rc.rr = figure(figures, "fit_zvprop_low", where) - rc.rp;
    // vp / vprop = 1 + j w Rr Cr for a capacitive load on vprop
    const double tau = figure(figures, "fit_hinv_im", where) / omega;
    rc.cr = tau / rc.rr;
    const double denominator = 1.0 + omega * omega * tau * tau;
    rc.cp = (figure(figures, "fit_yvp_im", where) - omega * rc.cr / denominator) / omega;
    // the real part must agree with R_p and the ripple branch
    const double real_expected = 1.0 / rc.rp + omega * omega * rc.cr * tau / denominator;
    const double real_read = figure(figures, "fit_yvp_re", where);

    need(rc.rp > 1e3 && rc.rp < 1e4, where, "R_p reads " + fmt(rc.rp, 4) + " ohm");
    need(rc.rr > 1e3 && rc.rr < 2e4, where, "the ripple resistor reads " + fmt(rc.rr, 4) + " ohm");
    need(rc.cp > 4e-12 && rc.cp < 64e-12, where, "C_p reads " + fmt(rc.cp * 1e12, 4) + " pF");
    // wide enough for a ripple pole down at the crossover, so that the model judges such a filter
    need(rc.cr > 0.2e-12 && rc.cr < 20e-12, where, "the ripple capacitance reads " + fmt(rc.cr * 1e12, 4) + " pF");
    need(std::abs(real_read / real_expected - 1.0) < 0.05, where,
         "the admittance at vp does not match one R_p, one C_p and one RC section");
    return rc;
}

TwoPoles dac_run(const Corner& corner, const std::string& folder, const Levels& levels, const std::string& osc_load) {
    const std::map<std::string, std::string> keys{
        {"VREG", fmt(levels.vreg, 8)}, {"VVAR", fmt(levels.vvar, 8)}, {"VREFDAC", fmt(levels.vrefdac, 8)},
        {"VCM", fmt(levels.vcm, 8)},   {"IB_VCO", fmt(levels.ib_vco, 8)}, {"TSTOP", "800n"},
        {"OSC_LOAD", osc_load}};
    const SpiceRun run = simulate(corner, folder, deck(corner, "fit_dac.sp", keys), "DAC");
    const RawPlot raw = read_raw(run.folder + "/dac.raw");
    TwoPoles poles;
    try {
        poles = two_poles_from_step(raw.scale(), raw.get("v(vfine)"), dac_step_time);
    } catch (const std::exception& error) {
        fail("DAC", error.what());
    }
    need(poles.end > poles.start, "DAC", "vfine does not rise from code 64 to 192");
    need(poles.f_low > 0.5e6 && poles.f_high < 500e6, "DAC",
         "poles at " + fmt(poles.f_low / 1e6, 4) + " and " + fmt(poles.f_high / 1e6, 4) + " MHz are outside 0.5 to 500 MHz");
    return poles;
}

// ---- DAC static levels ----

// Every code's static vfine, from a DC sweep of the ladder on its own reference with the fine
// varactor's leakage as its load.
std::vector<double> dac_levels_run(const Corner& corner, const std::string& folder) {
    const SpiceRun run = simulate(corner, folder, deck(corner, "fit_levels.sp", {}), "DAC levels");
    const RawPlot raw = read_raw(run.folder + "/levels.raw");
    const auto& codes = raw.scale();
    const auto& vfine = raw.get("v(vfine)");
    need(codes.size() == dac_codes, "DAC levels", std::to_string(codes.size()) + " codes swept, 256 are needed");
    for (std::size_t code = 0; code < codes.size(); ++code)
        need(std::abs(codes[code] - static_cast<double>(code)) < 1e-6, "DAC levels", "the sweep's codes are not 0 to 255");
    for (std::size_t code = 1; code < vfine.size(); ++code)
        need(vfine[code] > vfine[code - 1], "DAC levels",
             "vfine falls from code " + std::to_string(code - 1) + " to " + std::to_string(code));
    need(vfine.front() >= 0.0 && vfine.back() < corner.vdd, "DAC levels", "vfine leaves 0 V to vdd");
    return vfine;
}

// ---- DAC reference ----

// The reference's impedance with the ladder on it, as real poles, and the current that the ladder
// draws at each code from a fixed source at the reference's level.
DacRefRun dac_ref_run(const Corner& corner, const std::string& folder, const Levels& levels) {
    std::vector<double> frequencies;
    const int points = static_cast<int>(std::lround(dacref_per_decade * std::log10(dacref_high / dacref_low)));
    for (int i = 0; i <= points; ++i)
        frequencies.push_back(dacref_low * std::pow(dacref_high / dacref_low, static_cast<double>(i) / points));
    std::ostringstream runs;
    for (std::size_t i = 0; i < frequencies.size(); ++i) {
        runs << "ac lin 1 " << fmt(frequencies[i], 6) << " " << fmt(frequencies[i], 6) << "\n";
        runs << "let zr = real(v(vrefdac))\nlet zi = imag(v(vrefdac))\n";
        runs << "echo \"fit_zref_re_" << i << " = $&zr\"\necho \"fit_zref_im_" << i << " = $&zi\"\n";
        runs << "destroy $curplot\n";
    }
    const std::map<std::string, std::string> keys{{"VREFDAC", fmt(levels.vrefdac, 8)}, {"AC_RUNS", runs.str()}};
    const SpiceRun run = simulate(corner, folder, deck(corner, "fit_dacref.sp", keys), "DAC reference");
    const std::string where = "DAC reference";
    const auto figures = log_figures(read_text(run.log), "fit_");
    DacRefRun out;
    out.level = figure(figures, "fit_dacref_level", where);
    std::vector<double> real, imaginary;
    for (std::size_t i = 0; i < frequencies.size(); ++i) {
        real.push_back(figure(figures, "fit_zref_re_" + std::to_string(i), where));
        imaginary.push_back(figure(figures, "fit_zref_im_" + std::to_string(i), where));
    }
    try {
        out.impedance = real_poles_from_impedance(frequencies, real, imaginary, dacref_poles, dacref_max_error);
    } catch (const std::exception& error) {
        fail(where, error.what());
    }
    double settled = 0.0;
    for (double residue : out.impedance.residues) settled += residue;
    need(settled > 0.0 && settled < 1e3, where, "the impedance at low frequency reads " + fmt(settled, 4) + " ohm");

    const RawPlot raw = read_raw(run.folder + "/current.raw");
    const auto& codes = raw.scale();
    const auto& current = raw.get("i(vladder)");
    need(codes.size() == dac_codes, where, std::to_string(codes.size()) + " codes swept, 256 are needed");
    // the source's current flows out of its positive node into the ladder
    for (std::size_t code = 0; code < codes.size(); ++code) out.current.push_back(std::max(0.0, -current[code]));
    need(out.current.back() > 1e-6 && out.current.back() < 1e-3, where,
         "the ladder draws " + fmt(out.current.back() * 1e6, 4) + " uA at code 255");
    need(std::abs(out.level - levels.vrefdac) < 5e-3, where, "the reference reads " + fmt(out.level, 5) + " V, " +
         "more than 5 mV off the operating point's");
    return out;
}

// The sweep and the operating point see the same ladder, reference and varactor, so they must agree
// at the oscillator's codes, which the oscillator's curve in volts was measured at.
void check_levels(const Levels& levels, const std::vector<double>& dac_levels) {
    for (int code : osc_codes) {
        const double miss = dac_levels.at(static_cast<std::size_t>(code)) - levels.vfine_at.at(code);
        need(std::abs(miss) < levels_tolerance, "DAC levels",
             "code " + std::to_string(code) + " reads " + fmt(miss * 1e6, 3) + " uV off the operating point's level");
    }
}

// ---- cancel DAC ----

std::string cancel_pwl(const std::vector<int>& levels, double vdd) {
    std::ostringstream pwl;
    pwl << "0 " << fmt(levels.front() * vdd, 4);
    for (std::size_t k = 1; k < levels.size(); ++k) {
        const double t = cancel_t0 + k * t_ref + 0.2e-9;
        pwl << " " << fmt(t, 9) << " " << fmt(levels[k - 1] * vdd, 4) << " " << fmt(t + 50e-12, 9) << " "
            << fmt(levels[k] * vdd, 4);
    }
    return pwl.str();
}

// The charge of each cycle runs from just after its rising clk_ref edge, when the bits change, to
// just after the next, when the window has closed. The second cycle of each pair is measured. Charge
// into vp reads positive, as in the pump fit.
CancelRun cancel_run(const Corner& corner, const std::string& folder, const Levels& levels) {
    const double stop = cancel_t0 + (cancel_signs.size() + 1) * t_ref + 0.5e-9;
    const std::map<std::string, std::string> keys{
        {"ICP_REF", fmt(levels.icp_ref, 8)}, {"VCM", fmt(levels.vcm, 8)}, {"T0", fmt(cancel_t0, 9)},
        {"PERIOD", fmt(t_ref, 9)}, {"SIGN_PWL", cancel_pwl(cancel_signs, corner.vdd)},
        {"TOP_PWL", cancel_pwl(cancel_tops, corner.vdd)}, {"TSTOP", fmt(stop, 9)}};
    const SpiceRun run = simulate(corner, folder, deck(corner, "fit_cancel.sp", keys), "cancel DAC");
    const RawPlot raw = read_raw(run.folder + "/cancel.raw");
    const auto& time = raw.scale();
    const auto rising = crossings(time, raw.get("v(clk_ref)"), 0.5 * corner.vdd, Edge::rising, 0.1 * corner.vdd);
    need(rising.size() >= cancel_signs.size(), "cancel DAC",
         "clk_ref has " + std::to_string(rising.size()) + " rising edges, " + std::to_string(cancel_signs.size()) +
             " are needed");
    // rising edge k - 1 opens the cycle whose bits are entry k of the lists
    auto charge = [&](std::size_t entry) {
        return integral(time, raw.get("i(vvp)"), rising[entry - 1] + 0.3e-9, rising[entry] + 0.3e-9);
    };
    CancelRun out;
    CancelUnits units;
    try {
        units = cancel_units(charge(3), charge(1), charge(7), charge(5), cancel_full);
    } catch (const std::exception& error) {
        fail("cancel DAC", error.what());
    }
    out.source = units.source;
    out.sink = units.sink;
    out.zero = 0.5 * (charge(1) + charge(5));
    const double nominal = 0.5e-3 * t_ref / (32.0 * 28.667);
    for (double unit : {out.source, out.sink})
        need(unit > 0.5 * nominal && unit < 2.0 * nominal, "cancel DAC",
             "a unit reads " + fmt(unit * 1e15, 4) + " fC, the pump's charge for 1/32 period is " +
                 fmt(nominal * 1e15, 4) + " fC");
    // The model carries the code-0 charge; more than a unit means a broken cell rather than an offset.
    need(std::abs(out.zero) < nominal, "cancel DAC",
         "code 0 puts " + fmt(out.zero * 1e15, 4) + " fC a cycle on vp");
    return out;
}

double div_run(const Corner& corner, const std::string& folder, const Levels& levels) {
    const std::map<std::string, std::string> keys{{"VREG", fmt(levels.vreg, 8)}, {"IB_CML", fmt(levels.ib_cml, 8)},
                                                  {"AMPLITUDE", "0.42"}, {"FREQ", "4.3e9"}, {"TSTOP", "11.5n"}};
    const SpiceRun run = simulate(corner, folder, deck(corner, "fit_div.sp", keys), "divider");
    const RawPlot raw = read_raw(run.folder + "/div.raw");
    const auto& time = raw.scale();
    const auto tank = crossings(time, differential(raw, "v(tank_p)", "v(tank_n)"), 0.0, Edge::rising, 0.05);
    const auto state = crossings(time, differential(raw, "v(xdiv1.qan)", "v(xdiv1.qap)"), 0.0, Edge::rising, 0.05);
    const auto div = crossings(time, raw.get("v(clk_div)"), 0.5 * corner.vdd, Edge::rising, 0.1 * corner.vdd);
    need(div.size() >= 2, "divider", "fewer than two clk_div edges in 11.5 ns");

    // The edge is launched by the tank crossing at which the first cell's QA last fell.
    std::vector<double> delays;
    for (double edge : div) {
        double launch_state = -1.0, launch = -1.0;
        for (double t : state)
            if (t < edge) launch_state = t;
        for (double t : tank)
            if (t <= launch_state) launch = t;
        need(launch >= 0.0, "divider", "no tank edge launches the clk_div edge at " + fmt(edge * 1e9, 4) + " ns");
        delays.push_back(edge - launch);
    }
    need(std::abs(delays.back() - delays[delays.size() - 2]) < 10e-12, "divider",
         "the last two clk_div edges differ in delay by 10 ps or more");
    const double delay = 0.5 * (delays.back() + delays[delays.size() - 2]);
    need(delay > 20e-12 && delay < 1e-9, "divider", "delay " + fmt(delay * 1e12, 4) + " ps is outside 20 to 1000 ps");
    return delay;
}

StartRun start_run(const Corner& corner, const std::string& folder) {
    const std::map<std::string, std::string> keys{{"TEN", fmt(start_enable, 6)}, {"TSTOP", "6u"}};
    const SpiceRun run = simulate(corner, folder, deck(corner, "fit_start.sp", keys), "start-up");
    const RawPlot raw = read_raw(run.folder + "/start.raw");
    const auto& time = raw.scale();
    StartRun out;
    try {
        out.bias = std::max(settle_time(time, raw.get("i(vmvco)"), start_enable, 0.01),
                            settle_time(time, raw.get("i(vmcp)"), start_enable, 0.01));
        out.ldo = settle_time(time, raw.get("v(vreg)"), start_enable, 0.01);
        out.vcm = settle_time(time, raw.get("v(vcm)"), start_enable, 0.01);
        out.vrefdac = settle_time(time, raw.get("v(vrefdac)"), start_enable, 0.01);
    } catch (const std::exception& error) {
        fail("start-up", error.what());
    }
    need(out.bias > 0.0 && out.ldo > 0.0, "start-up", "bias or regulator is settled at enable");
    return out;
}

double vco_start_run(const Corner& corner, const std::string& folder, const Levels& levels) {
    std::map<std::string, std::string> keys{
        {"IB_LDO", fmt(levels.ib_ldo, 8)},   {"VVAR", fmt(levels.vvar, 8)},     {"VREFDAC", fmt(levels.vrefdac, 8)},
        {"VCM", fmt(levels.vcm, 8)},         {"IB_VCO", fmt(levels.ib_vco, 8)}, {"IB_BUF", fmt(levels.ib_buf, 8)},
        {"IB_CML", fmt(levels.ib_cml, 8)},   {"VPROP_OFFSET", "0"},             {"VHOLD", fmt(levels.vfine_at.at(mid_code), 8)},
        {"TEN", fmt(vco_enable, 6)},         {"TSTOP", "8n"},
    };
    for (int bit = 0; bit < 4; ++bit) keys["B" + std::to_string(bit)] = std::to_string((kprop_band >> bit) & 1);
    for (int bit = 0; bit < 8; ++bit) keys["D" + std::to_string(bit)] = std::to_string((mid_code >> bit) & 1);
    const SpiceRun run = simulate(corner, folder, deck(corner, "fit_vcostart.sp", keys), "oscillator start");
    const RawPlot raw = read_raw(run.folder + "/start.raw");
    const auto& time = raw.scale();
    const auto swing = differential(raw, "v(tank_p)", "v(tank_n)");

    // envelope: peak magnitude in each 0.25 ns, a little over one period
    const double slot = 0.25e-9;
    std::vector<double> slot_time, envelope;
    for (double t0 = 0.0; t0 + slot <= time.back() + 1e-15; t0 += slot) {
        double peak = 0.0;
        for (std::size_t i = 0; i < time.size(); ++i)
            if (time[i] >= t0 && time[i] < t0 + slot) peak = std::max(peak, std::abs(swing[i]));
        slot_time.push_back(t0 + slot);
        envelope.push_back(peak);
    }
    double final_swing = 0.0;
    for (std::size_t i = envelope.size() - 4; i < envelope.size(); ++i) final_swing += envelope[i] / 4.0;
    need(final_swing > 0.2, "oscillator start", "the swing reaches only " + fmt(final_swing, 3) + " V");
    for (std::size_t i = 0; i < envelope.size(); ++i)
        if (envelope[i] >= 0.9 * final_swing) return slot_time[i] - vco_enable;
    fail("oscillator start", "the swing never reaches 90 % of its final value");
    return 0.0;
}

// ---- the whole fit ----

std::size_t mid_index() {
    return static_cast<std::size_t>(std::find(osc_codes.begin(), osc_codes.end(), mid_code) - osc_codes.begin());
}

void fit_oscillator_table(Fits& fits, const std::vector<OscRun>& table, const std::vector<bool>& full,
                          const OscRun& kprop_low, const OscRun& kprop_high, const OscRun& push_low,
                          const OscRun& push_high) {
    const std::size_t codes = osc_codes.size();
    fits.osc_table.assign(16, std::vector<double>(codes, 0.0));
    for (int band = 0; band < 16; ++band)
        for (std::size_t c = 0; c < codes; ++c) {
            if (!full[band] && c != mid_index()) continue;
            const double f = table[band * codes + c].freq;
            need(f > 3e9 && f < 6e9, "oscillator",
                 "band " + std::to_string(band) + " code " + std::to_string(osc_codes[c]) + " runs at " + fmt(f / 1e9, 5) + " GHz");
            fits.osc_table[band][c] = f;
        }
    // The bands without the full curve take their shape from the nearest full band, scaled by the
    // cube of the frequency ratio, as the fine varactor's share of the tank scales.
    try {
        fill_from_shape(fits.osc_table, full, mid_index());
    } catch (const std::exception& error) {
        fail("oscillator", error.what());
    }
    for (int band = 0; band < 16; ++band)
        for (std::size_t c = 1; c < codes; ++c)
            need(fits.osc_table[band][c] > fits.osc_table[band][c - 1], "oscillator",
                 "frequency does not rise with the code in band " + std::to_string(band));
    for (int band = 1; band < 16; ++band)
        for (std::size_t c = 0; c < codes; ++c)
            need(fits.osc_table[band][c] > fits.osc_table[band - 1][c], "oscillator",
                 "frequency does not rise from band " + std::to_string(band - 1) + " to " + std::to_string(band) +
                     " at code " + std::to_string(osc_codes[c]));

    fits.kprop = (kprop_high.freq - kprop_low.freq) / (kprop_high.vprop - kprop_low.vprop);
    need(fits.kprop > 20e6 && fits.kprop < 1e9, "oscillator K_prop", "reads " + fmt(fits.kprop / 1e6, 4) + " MHz/V");
    need(push_high.vreg - push_low.vreg > 0.02, "oscillator pushing", "the regulator's reference moves vreg by less than 20 mV");
    fits.kpush = (push_high.freq - push_low.freq) / (push_high.vreg - push_low.vreg);
    need(std::abs(fits.kpush) < 300e6, "oscillator pushing", "reads " + fmt(fits.kpush / 1e6, 4) + " MHz/V");
}

void fit_tdc(Fits& fits, const TdcRun& tdc) {
    fits.tdc_cint = tdc.cint;
    fits.tdc_offset = tdc.threshold.mean();
    fits.tdc_hysteresis = tdc.threshold.rising - tdc.threshold.falling;
    need(fits.tdc_cint > 0.3e-12 && fits.tdc_cint < 5e-12, "TDC capacitance", "reads " + fmt(fits.tdc_cint * 1e12, 4) + " pF");
}

// every fit but the oscillator's and the divider's
void fit_blocks(Fits& fits, const PumpRun& pump_high, const PumpRun& pump_low, const PumpRange& range,
                const TdcRun& tdc, const RcFit& rc, const TwoPoles& dac, const std::vector<double>& dac_levels, const DacRefRun& dac_ref,
                const CancelRun& cancel, const StartRun& start, double vco_start) {
    check_levels(fits.levels, dac_levels);
    fits.dac_levels = dac_levels;
    fits.dac_ref = dac_ref;
    fits.cancel = cancel;
    fit_pumps(fits, pump_high, pump_low);
    fits.pump_range = range;
    fit_tdc(fits, tdc);
    fits.rc = rc;
    fits.dac = dac;
    fits.start = start;
    fits.vco_start = vco_start;
}

std::string joined(const std::vector<double>& values) {
    std::ostringstream out;
    for (std::size_t i = 0; i < values.size(); ++i) out << (i ? " " : "") << fmt(values[i], 8);
    return out.str();
}

std::string params_text(const Corner& corner, const Fits& fits, const std::string& source) {
    std::ostringstream out;
    out << "# model parameters at " << corner.name << ", " << source << "\n";
    out << "corner = " << corner.name << "\n";
    out << "f_ref = " << fmt(f_ref, 8) << "\n";
    out << "vdd = " << fmt(corner.vdd, 6) << "\n";
    out << "\n# oscillator with its loads, frequencies at vprop = vcm\n";
    std::vector<double> codes(osc_codes.begin(), osc_codes.end());
    out << "osc_codes = " << joined(codes) << "\n";
    out << "osc_vfine = " << joined(fits.levels.vfine) << "\n";
    for (int band = 0; band < 16; ++band) out << "osc_band_" << band << " = " << joined(fits.osc_table[band]) << "\n";
    out << "osc_kprop = " << fmt(fits.kprop, 6) << "\n";
    out << "osc_kprop_band = " << fits.kprop_band << "\n";
    out << "osc_kpush = " << fmt(fits.kpush, 6) << "\n";
    out << "vreg = " << fmt(fits.levels.vreg, 6) << "\n";
    out << "vcm = " << fmt(fits.levels.vcm, 6) << "\n";
    out << "\n# proportional pump at icp = 4, through the PFD, vp at vcm\n";
    out << "pump_up = " << fmt(fits.pump_up, 6) << "\n";
    out << "pump_dn = " << fmt(fits.pump_dn, 6) << "\n";
    out << "pfd_reset = " << fmt(fits.pfd_reset, 6) << "\n";
    out << "pfd_delay = " << fmt(fits.pfd_delay, 6) << "\n";
    out << "pump_q0 = " << fmt(fits.pump_q0, 6) << "\n";
    out << "pump_vp_high = " << fmt(fits.pump_range.high, 6) << "\n";
    out << "pump_vp_low = " << fmt(fits.pump_range.low, 6) << "\n";
    out << "\n# TDC\n";
    out << "tdc_up = " << fmt(fits.tdc_up, 6) << "\n";
    out << "tdc_dn = " << fmt(fits.tdc_dn, 6) << "\n";
    out << "tdc_cint = " << fmt(fits.tdc_cint, 6) << "\n";
    out << "tdc_qfb = " << fmt(fits.tdc_qfb, 6) << "\n";
    out << "tdc_offset = " << fmt(fits.tdc_offset, 6) << "\n";
    out << "tdc_q0 = " << fmt(fits.tdc_q0, 6) << "\n";
    out << "\n# loop filter with the proportional varactor\n";
    out << "rp = " << fmt(fits.rc.rp, 6) << "\n";
    out << "cp = " << fmt(fits.rc.cp, 6) << "\n";
    out << "rr = " << fmt(fits.rc.rr, 6) << "\n";
    out << "cr = " << fmt(fits.rc.cr, 6) << "\n";
    out << "\n# DAC into the fine varactor\n";
    out << "dac_pole1 = " << fmt(fits.dac.f_low, 6) << "\n";
    out << "dac_pole2 = " << fmt(fits.dac.f_high, 6) << "\n";
    out << "dac_levels = " << joined(fits.dac_levels) << "\n";
    out << "\n# DAC reference with the ladder on it, and the ladder's current at each code\n";
    out << "dac_ref_level = " << fmt(fits.dac_ref.level, 8) << "\n";
    out << "dac_ref_poles = " << joined(fits.dac_ref.impedance.poles) << "\n";
    out << "dac_ref_residues = " << joined(fits.dac_ref.impedance.residues) << "\n";
    out << "dac_ref_current = " << joined(fits.dac_ref.current) << "\n";
    out << "\n# cancel DAC, one unit over half a reference period at icp = 4\n";
    out << "cancel_source = " << fmt(fits.cancel.source, 6) << "\n";
    out << "cancel_sink = " << fmt(fits.cancel.sink, 6) << "\n";
    out << "cancel_zero = " << fmt(fits.cancel.zero, 6) << "\n";
    out << "\n# divider and start-up\n";
    out << "div_delay = " << fmt(fits.div_delay, 6) << "\n";
    out << "bias_start = " << fmt(fits.start.bias, 6) << "\n";
    out << "ldo_start = " << fmt(fits.start.ldo, 6) << "\n";
    out << "vco_start = " << fmt(fits.vco_start, 6) << "\n";
    return out.str();
}

void print_figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

void print_fits(const Fits& fits) {
    const auto& table = fits.osc_table;
    const std::size_t last = osc_codes.size() - 1;
    print_figure("fit_osc_low_ghz", table[0][0] / 1e9);
    print_figure("fit_osc_high_ghz", table[15][last] / 1e9);
    print_figure("fit_osc_band8_mid_ghz", table[8][mid_index()] / 1e9);
    print_figure("fit_osc_kprop_mhz_per_v", fits.kprop / 1e6);
    print_figure("fit_osc_kpush_mhz_per_v", fits.kpush / 1e6);
    print_figure("fit_vreg_v", fits.levels.vreg);
    print_figure("fit_vcm_v", fits.levels.vcm);
    print_figure("fit_pump_up_ua", fits.pump_up * 1e6);
    print_figure("fit_pump_dn_ua", fits.pump_dn * 1e6);
    print_figure("fit_pump_mismatch_pct", 200.0 * (fits.pump_up - fits.pump_dn) / (fits.pump_up + fits.pump_dn));
    print_figure("fit_pump_q0_fc", fits.pump_q0 * 1e15);
    print_figure("fit_pump_zero_offset_ps", fits.pump_offset * 1e12);
    print_figure("fit_pump_vp_high_v", fits.pump_range.high);
    print_figure("fit_pump_vp_low_v", fits.pump_range.low);
    print_figure("fit_pfd_reset_ps", fits.pfd_reset * 1e12);
    print_figure("fit_pfd_delay_ps", fits.pfd_delay * 1e12);
    print_figure("fit_tdc_up_ua", fits.tdc_up * 1e6);
    print_figure("fit_tdc_dn_ua", fits.tdc_dn * 1e6);
    print_figure("fit_tdc_qfb_fc", fits.tdc_qfb * 1e15);
    print_figure("fit_tdc_cint_pf", fits.tdc_cint * 1e12);
    print_figure("fit_tdc_offset_mv", fits.tdc_offset * 1e3);
    print_figure("fit_tdc_hysteresis_mv", fits.tdc_hysteresis * 1e3);
    print_figure("fit_tdc_q0_fc", fits.tdc_q0 * 1e15);
    print_figure("fit_rp_kohm", fits.rc.rp / 1e3);
    print_figure("fit_cp_pf", fits.rc.cp * 1e12);
    print_figure("fit_rr_kohm", fits.rc.rr / 1e3);
    print_figure("fit_cr_pf", fits.rc.cr * 1e12);
    print_figure("fit_dac_pole1_mhz", fits.dac.f_low / 1e6);
    print_figure("fit_dac_pole2_mhz", fits.dac.f_high / 1e6);
    double settled = 0.0;
    for (double residue : fits.dac_ref.impedance.residues) settled += residue;
    print_figure("fit_dacref_low_ohm", settled);
    print_figure("fit_dacref_fit_error_pct", 100.0 * fits.dac_ref.impedance.rms_error);
    print_figure("fit_dacref_current_128_ua", fits.dac_ref.current.at(128) * 1e6);
    print_figure("fit_cancel_source_fc", fits.cancel.source * 1e15);
    print_figure("fit_cancel_sink_fc", fits.cancel.sink * 1e15);
    print_figure("fit_cancel_zero_fc", fits.cancel.zero * 1e15);
    print_figure("fit_div_delay_ps", fits.div_delay * 1e12);
    print_figure("fit_bias_start_us", fits.start.bias * 1e6);
    print_figure("fit_ldo_start_us", fits.start.ldo * 1e6);
    print_figure("fit_vref_start_us", std::max(fits.start.vcm, fits.start.vrefdac) * 1e6);
    print_figure("fit_vco_start_ns", fits.vco_start * 1e9);
}

// Runs the model on the parameters and passes its figures through. Lines that are not figures go to
// stderr, so that sign-off reads figures alone.
int run_model(const std::string& model, const std::string& params) {
    const std::string command = "'" + model + "' '" + params + "'";
    std::fflush(stdout);
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot start " + model);
    char buffer[4096];
    int figures = 0;
    std::string line;
    while (std::fgets(buffer, sizeof buffer, pipe)) {
        line = buffer;
        std::map<std::string, double> parsed;
        try {
            parsed = log_figures(line, "");
        } catch (const std::exception&) {
            parsed.clear();
        }
        if (parsed.empty()) {
            std::fputs(line.c_str(), stderr);
            continue;
        }
        std::fputs(line.c_str(), stdout);
        ++figures;
    }
    const int status = pclose(pipe);
    if (status != 0) {
        std::fprintf(stderr, "model bench: %s failed (status %d)\n", model.c_str(), status);
        return 1;
    }
    if (figures == 0) {
        std::fprintf(stderr, "model bench: %s printed no figures\n", model.c_str());
        return 1;
    }
    return 0;
}

}  // namespace

void loop_model_params(const Corner& corner, const std::string& folder, const LinearOscillator& oscillator,
                       const std::string& path) {
    Fits fits;
    fits.levels = operating_levels(corner, folder + "/ops");
    const Levels& levels = fits.levels;
    PumpRun pump_high, pump_low;
    PumpRange range;
    TdcRun tdc;
    StartRun start;
    RcFit rc;
    TwoPoles dac;
    std::vector<double> dac_levels;
    DacRefRun dac_ref;
    CancelRun cancel;
    double vco_start = 0.0;
    std::vector<std::function<void()>> tasks;
    tasks.push_back([&] { vco_start = vco_start_run(corner, folder + "/vco_start", levels); });
    tasks.push_back([&] { tdc = tdc_run(corner, folder + "/tdc", levels); });
    tasks.push_back([&] { pump_high = pump_run(corner, folder + "/pump_high", levels, levels.vcm + vint_step); });
    tasks.push_back([&] { pump_low = pump_run(corner, folder + "/pump_low", levels, levels.vcm - vint_step); });
    tasks.push_back([&] { range = pump_range_run(corner, folder + "/pump_range", levels); });
    tasks.push_back([&] { start = start_run(corner, folder + "/start"); });
    tasks.push_back([&] { dac = dac_run(corner, folder + "/dac", levels, settling_osc_load); });
    tasks.push_back([&] { dac_levels = dac_levels_run(corner, folder + "/levels"); });
    tasks.push_back([&] { dac_ref = dac_ref_run(corner, folder + "/dacref", levels); });
    tasks.push_back([&] { cancel = cancel_run(corner, folder + "/cancel", levels); });
    tasks.push_back([&] { rc = rc_run(corner, folder + "/rc", levels, settling_osc_load); });
    run_jobs(tasks, job_slots());

    // The table is the settling runs' oscillator, linear in vfine about the level where it was measured,
    // taken at the operating point's levels of the table's codes.
    need(oscillator.k_fine > 0.0 && oscillator.k_prop > 0.0 && oscillator.band_step > 0.0, "linear oscillator",
         "its gains must be positive");
    need(oscillator.vfine > 0.0 && oscillator.vfine < corner.vdd, "linear oscillator", "its vfine is outside 0 V to vdd");
    const std::vector<double> codes(osc_codes.begin(), osc_codes.end());
    fits.osc_table.assign(16, std::vector<double>(codes.size(), 0.0));
    for (int band = 0; band < 16; ++band)
        for (std::size_t c = 0; c < codes.size(); ++c)
            fits.osc_table[band][c] = oscillator.freq + oscillator.k_fine * (levels.vfine[c] - oscillator.vfine) +
                                      (band - oscillator.band) * oscillator.band_step;
    fits.kprop = oscillator.k_prop;
    fits.kprop_band = oscillator.band;
    fits.kpush = 0.0;
    fits.levels.vreg = oscillator.vreg;
    fits.levels.vcm = oscillator.vcm;
    fits.div_delay = oscillator.div_delay;

    fit_blocks(fits, pump_high, pump_low, range, tdc, rc, dac, dac_levels, dac_ref, cancel, start, vco_start);
    write_text(path, params_text(corner, fits,
                                 "fitted by the loop bench to block runs on schematics, with the settling runs' "
                                 "linear oscillator and divider"));
}

int model_bench() {
    const Corner corner = corner_from_env();
    const std::string dir = corner.dir + "/fit";
    const int slots = job_slots();
    Fits fits;

    // bias, regulator and reference levels first: every other run starts from them
    fits.levels = operating_levels(corner, dir + "/ops");
    const Levels& levels = fits.levels;

    std::vector<std::function<void()>> tasks;
    std::vector<OscRun> table(16 * osc_codes.size());
    OscRun kprop_low, kprop_high, push_low, push_high;
    PumpRun pump_high, pump_low;
    PumpRange range;
    TdcRun tdc;
    double div_delay = 0.0, vco_start = 0.0;
    StartRun start;
    RcFit rc;
    TwoPoles dac;
    std::vector<double> dac_levels;
    DacRefRun dac_ref;
    CancelRun cancel;

    // longest runs first, so that the pool ends evenly
    tasks.push_back([&] { div_delay = div_run(corner, dir + "/div", levels); });
    tasks.push_back([&] { vco_start = vco_start_run(corner, dir + "/vco_start", levels); });
    tasks.push_back([&] { tdc = tdc_run(corner, dir + "/tdc", levels); });
    tasks.push_back([&] { pump_high = pump_run(corner, dir + "/pump_high", levels, levels.vcm + vint_step); });
    tasks.push_back([&] { pump_low = pump_run(corner, dir + "/pump_low", levels, levels.vcm - vint_step); });
    tasks.push_back([&] { range = pump_range_run(corner, dir + "/pump_range", levels); });
    // the offset source sits between V_cm and the loop filter, so a positive offset lowers vprop
    const std::vector<int> middle{mid_code};
    tasks.push_back([&] { kprop_low = osc_runs(corner, dir + "/kprop_low", levels, kprop_band, middle, kprop_step, levels.ib_ldo)[0]; });
    tasks.push_back([&] { kprop_high = osc_runs(corner, dir + "/kprop_high", levels, kprop_band, middle, -kprop_step, levels.ib_ldo)[0]; });
    tasks.push_back([&] { push_low = osc_runs(corner, dir + "/push_low", levels, kprop_band, middle, 0.0, levels.ib_ldo * (1.0 - push_share))[0]; });
    tasks.push_back([&] { push_high = osc_runs(corner, dir + "/push_high", levels, kprop_band, middle, 0.0, levels.ib_ldo * (1.0 + push_share))[0]; });
    const std::size_t mid = mid_index();
    for (int band = 0; band < 16; ++band)
        tasks.push_back([&, band] {
            table[band * osc_codes.size() + mid] =
                osc_runs(corner, dir + "/osc_band" + std::to_string(band), levels, band, middle, 0.0, levels.ib_ldo)[0];
        });
    tasks.push_back([&] { start = start_run(corner, dir + "/start"); });
    tasks.push_back([&] { dac = dac_run(corner, dir + "/dac", levels, transistor_osc_load); });
    tasks.push_back([&] { dac_levels = dac_levels_run(corner, dir + "/levels"); });
    tasks.push_back([&] { dac_ref = dac_ref_run(corner, dir + "/dacref", levels); });
    tasks.push_back([&] { cancel = cancel_run(corner, dir + "/cancel", levels); });
    tasks.push_back([&] { rc = rc_run(corner, dir + "/rc", levels, transistor_osc_load); });
    std::size_t run_count = tasks.size() + 1;
    run_jobs(tasks, slots);

    // the rest of the curve in the bands that the loop can lock in
    std::vector<bool> full(16, false);
    std::vector<int> rest;
    for (int code : osc_codes)
        if (code != mid_code) rest.push_back(code);
    tasks.clear();
    for (int band = 0; band < 16; ++band) {
        const double f = table[band * osc_codes.size() + mid].freq;
        if (f < full_band_low || f > full_band_high) continue;
        full[band] = true;
        tasks.push_back([&, band] {
            const std::vector<OscRun> runs =
                osc_runs(corner, dir + "/osc_curve" + std::to_string(band), levels, band, rest, 0.0, levels.ib_ldo);
            for (std::size_t i = 0, c = 0; c < osc_codes.size(); ++c)
                if (c != mid) table[band * osc_codes.size() + c] = runs[i++];
        });
    }
    run_count += tasks.size();
    std::fprintf(stderr, "model bench at %s: %zu block runs, %zu bands with the whole curve, %d at once\n",
                 corner.name.c_str(), run_count, tasks.size(), slots);
    need(tasks.size() >= 4, "oscillator", "fewer than four bands run at code 128 between 4.19 and 4.41 GHz");
    run_jobs(tasks, slots);

    fit_oscillator_table(fits, table, full, kprop_low, kprop_high, push_low, push_high);
    fit_blocks(fits, pump_high, pump_low, range, tdc, rc, dac, dac_levels, dac_ref, cancel, start, vco_start);
    fits.div_delay = div_delay;

    const std::string params = corner.dir + "/params.txt";
    write_text(params, params_text(corner, fits, "fitted by the model bench to block runs on schematics"));
    print_fits(fits);
    for (const auto& kind : cpu_by_kind)
        std::fprintf(stderr, "CPU of the %s runs: %.1f s\n", kind.first.c_str(), kind.second);
    print_figure("fit_cpu_minutes", spice_cpu_seconds() / 60.0);

    const std::string model = corner.root + "/build/bin/jcmodel";
    if (access(model.c_str(), X_OK) != 0) {
        std::fprintf(stderr, "model bench: %s is not built, so the fits in %s were not run through the model\n",
                     model.c_str(), params.c_str());
        return 1;
    }
    const int status = run_model(model, params);

    // the whole bench: this process, the block runs and the model
    rusage self{}, children{};
    getrusage(RUSAGE_SELF, &self);
    getrusage(RUSAGE_CHILDREN, &children);
    auto seconds = [](const rusage& usage) {
        return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    };
    print_figure("cpu_minutes", (seconds(self) + seconds(children)) / 60.0);
    return status;
}

}  // namespace jc
