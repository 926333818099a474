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
    const SpiceRun run = run_spice(corner, folder, deck, RunPriority::short_run);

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
