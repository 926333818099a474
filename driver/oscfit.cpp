#include "oscfit.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>
#include <stdexcept>

#include "jcmeas.hpp"

namespace jc {

namespace {

constexpr double settle_time = 6e-9;
constexpr double stop_time = 10e-9;

std::vector<double> difference(const std::vector<double>& a, const std::vector<double>& b) {
    std::vector<double> out(a.size());
    for (std::size_t i = 0; i < a.size(); ++i) out[i] = a[i] - b[i];
    return out;
}

}  // namespace

OscPoint osc_point(const Corner& corner, const std::string& folder, int band, int code,
                   double vprop_offset) {
    if (band < 0 || band > 15 || code < 0 || code > 255)
        throw std::runtime_error("oscillator point out of range: band " + std::to_string(band) +
                                 ", code " + std::to_string(code));
    std::map<std::string, std::string> keys{
        {"HEADER", corner.header},
        {"NETLIST", corner.netlist},
        {"ROOT", corner.root},
        {"VPROP_OFFSET", fmt(vprop_offset)},
        {"TSTOP", fmt(stop_time)},
    };
    for (int bit = 0; bit < 4; ++bit) keys["B" + std::to_string(bit)] = std::to_string((band >> bit) & 1);
    for (int bit = 0; bit < 8; ++bit) keys["D" + std::to_string(bit)] = std::to_string((code >> bit) & 1);
    const std::string deck = fill_template(read_text(corner.root + "/benches/loop_osc.sp"), keys);
    const SpiceRun run = run_spice(corner, folder, deck);

    const RawPlot raw = read_raw(run.folder + "/osc.raw");
    const auto& time = raw.scale();
    const auto tank = difference(raw.get("v(tank_p)"), raw.get("v(tank_n)"));
    const auto edges = crossings(time, tank, 0.0, Edge::rising, 0.05);

    OscPoint point;
    point.band = band;
    point.code = code;
    point.vprop_offset = vprop_offset;
    point.freq = mean_frequency(edges, settle_time, stop_time);
    point.vfine = mean_over(time, raw.get("v(vfine)"), settle_time, stop_time);
    point.vprop = mean_over(time, raw.get("v(vprop)"), settle_time, stop_time);
    point.vreg = mean_over(time, raw.get("v(vreg)"), settle_time, stop_time);
    point.vcm = mean_over(time, raw.get("v(vcm)"), settle_time, stop_time);
    point.rectified = -mean_over(time, raw.get("i(vhold)"), settle_time, stop_time);

    const std::string log = read_text(run.log);
    const std::string key = "dac_rout_ohm ";
    const auto found = log.find(key);
    if (found == std::string::npos) throw std::runtime_error("no DAC output resistance in " + run.log);
    point.dac_rout = std::stod(log.substr(found + key.size()));
    if (!(point.dac_rout > 0.0)) throw std::runtime_error("the DAC's output resistance reads " + fmt(point.dac_rout));
    return point;
}

OscFit fit_oscillator(const Corner& corner, const std::string& folder, double target) {
    OscFit fit;
    fit.target = target;
    int count = 0;
    auto measure = [&](int band, int code, double offset) {
        ++count;
        return osc_point(corner, folder + "/point" + std::to_string(count), band, code, offset);
    };

    // band from the two ends of the bank at mid code
    const OscPoint low = measure(0, 128, 0.0);
    const OscPoint high = measure(15, 128, 0.0);
    fit.band_step = (high.freq - low.freq) / 15.0;
    if (fit.band_step <= 0.0)
        throw std::runtime_error("band code 15 is not above band code 0 at mid code");
    int band = static_cast<int>(std::lround((target - low.freq) / fit.band_step));
    band = std::max(0, std::min(15, band));
    OscPoint mid = band == 0 ? low : band == 15 ? high : measure(band, 128, 0.0);
    for (int tries = 0; tries < 2; ++tries) {
        const int shift = static_cast<int>(std::lround((target - mid.freq) / fit.band_step));
        const int next = std::max(0, std::min(15, band + shift));
        if (next == band) break;
        band = next;
        mid = measure(band, 128, 0.0);
    }

    // fine gain and code in that band
    const OscPoint below = measure(band, 96, 0.0);
    const OscPoint above = measure(band, 160, 0.0);
    fit.k_code = (above.freq - below.freq) / 64.0;
    fit.k_fine = (above.freq - below.freq) / (above.vfine - below.vfine);
    if (fit.k_code <= 0.0) throw std::runtime_error("frequency does not rise with the DAC code");
    const double exact = 128.0 + (target - mid.freq) / fit.k_code;
    if (exact < 16.0 || exact > 239.0)
        throw std::runtime_error("band " + std::to_string(band) + " needs code " + fmt(exact, 4) +
                                 " for the target, outside 16..239");
    fit.band = band;
    fit.code = static_cast<int>(std::lround(exact));

    // proportional gain around V_cm
    const OscPoint minus = measure(band, fit.code, -0.05);
    const OscPoint plus = measure(band, fit.code, 0.05);
    fit.k_prop = (plus.freq - minus.freq) / (plus.vprop - minus.vprop);
    if (fit.k_prop <= 0.0) throw std::runtime_error("frequency does not rise with vprop");
    fit.freq = 0.5 * (plus.freq + minus.freq);
    fit.vfine = 0.5 * (plus.vfine + minus.vfine);
    fit.vcm = 0.5 * (plus.vcm + minus.vcm);
    fit.vreg = 0.5 * (plus.vreg + minus.vreg);
    fit.lsb = (above.vfine - below.vfine) / 64.0;
    fit.sag = 0.5 * (plus.rectified + minus.rectified) * plus.dac_rout;
    fit.runs = count;
    return fit;
}

std::string describe(const OscFit& fit) {
    std::ostringstream out;
    out << "oscillator at the corner: band " << fit.band << ", code " << fit.code << ", "
        << fmt(fit.freq / 1e9, 7) << " GHz for " << fmt(fit.target / 1e9, 7) << " GHz; K_fine "
        << fmt(fit.k_fine / 1e6, 4) << " MHz/V (" << fmt(fit.k_code / 1e6, 4) << " MHz/code), K_prop "
        << fmt(fit.k_prop / 1e6, 4) << " MHz/V, band step " << fmt(fit.band_step / 1e6, 4)
        << " MHz, vreg " << fmt(fit.vreg, 4) << " V, vcm " << fmt(fit.vcm, 4) << " V, vfine sag in the loop "
        << fmt(fit.sag * 1e3, 4) << " mV; " << fit.runs
        << " transistor runs";
    return out.str();
}

}  // namespace jc
