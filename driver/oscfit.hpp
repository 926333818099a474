// The oscillator at the bench's corner, measured on transistors for the loop's presets and for the
// behavioural oscillator of the settling run.
#pragma once

#include <string>

#include "spice.hpp"

namespace jc {

struct OscPoint {
    int band = 0;
    int code = 0;
    double vprop_offset = 0.0;
    double freq = 0.0;
    double vfine = 0.0;
    double vprop = 0.0;
    double vreg = 0.0;
    double vcm = 0.0;
    double rectified = 0.0;  // A drawn from vfine by the varactors, mean
    double dac_rout = 0.0;   // ohm, the DAC's output resistance at vfine
};

struct OscFit {
    int band = 0;
    int code = 0;            // nearest code to the target at V_cm
    double target = 0.0;     // Hz
    double freq = 0.0;       // at band, code and V_cm
    double vfine = 0.0;      // V at that code
    double vcm = 0.0;
    double vreg = 0.0;
    double k_fine = 0.0;     // Hz/V of vfine
    double k_code = 0.0;     // Hz per DAC code
    double k_prop = 0.0;     // Hz/V of vprop
    double band_step = 0.0;  // Hz, mean over the bands
    double lsb = 0.0;        // V of vfine a DAC code
    double sag = 0.0;        // V that vfine falls in the loop, where no hold supplies the rectified current
    int runs = 0;
};

OscPoint osc_point(const Corner& corner, const std::string& folder, int band, int code,
                   double vprop_offset);

std::string describe(const OscFit& fit);

}  // namespace jc
