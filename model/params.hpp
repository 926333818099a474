// Loop model parameters, fitted per corner from the block benches
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace jc::model {

constexpr int band_count = 16;
constexpr std::size_t dac_codes = 256;
constexpr std::size_t dac_ref_pole_count = 3;

struct Params {
    std::string corner;
    double f_ref = 0.0;
    double vdd = 0.0;

    // oscillator, frequencies at vprop = vcm
    std::vector<double> osc_codes;
    std::vector<double> osc_vfine;
    std::vector<std::vector<double>> osc_band;  // [band][code index], Hz
    double osc_kprop = 0.0;
    int osc_kprop_band = 0;
    double osc_kpush = 0.0;
    double vreg = 0.0;
    double vcm = 0.0;

    // proportional pump at icp = 4, PFD
    double pump_up = 0.0;
    double pump_dn = 0.0;
    double pfd_reset = 0.0;
    double pfd_delay = 0.0;
    double pump_q0 = 0.0;  // charge a cycle at zero phase offset, C
    // output range, V above vcm: beyond it a side's current has fallen to half
    double pump_vp_high = 0.0;
    double pump_vp_low = 0.0;

    // TDC
    double tdc_up = 0.0;
    double tdc_dn = 0.0;
    double tdc_cint = 0.0;
    double tdc_qfb = 0.0;
    double tdc_offset = 0.0;
    double tdc_q0 = 0.0;   // TDC pump's charge a cycle at zero phase offset, C

    // proportional filter and varactor load
    double rp = 0.0;
    double cp = 0.0;
    double rr = 0.0;
    double cr = 0.0;

    // DAC poles, Hz
    double dac_pole1 = 0.0;
    double dac_pole2 = 0.0;
    std::vector<double> dac_levels;  // static vfine at each code, V

    // DAC reference: its level, output impedance as real poles, and the ladder's current at each code
    double dac_ref_level = 0.0;
    std::vector<double> dac_ref_poles;     // Hz
    std::vector<double> dac_ref_residues;  // ohm
    std::vector<double> dac_ref_current;   // A

    // cancel DAC, charge of one unit over its half period at icp = 4
    double cancel_source = 0.0;
    double cancel_sink = 0.0;
    // the cell's own charge over a window at code 0, either sign
    double cancel_zero = 0.0;

    // divider and start-up
    double div_delay = 0.0;
    double bias_start = 0.0;
    double ldo_start = 0.0;
    double vco_start = 0.0;
};

// Both throw std::runtime_error naming the source and line on an unknown, repeated or missing key,
// a value that is not a number, or a wrong count of values.
// the codes 0 to 255 as the abscissa of dac_levels
std::vector<double> dac_code_axis();

Params parse_params(std::istream& in, const std::string& source);
Params read_params(const std::string& path);

}  // namespace jc::model
