// The model bench: block benches at the corner, fits of the model's parameters, and the model itself.
#pragma once

#include <string>

namespace jc {

struct Corner;

// The settling runs' behavioural oscillator: one band, linear in vfine and vprop, no pushing.
struct LinearOscillator {
    int band = 0;
    double code = 0.0;       // DAC code where freq was measured, vprop at vcm
    double vfine = 0.0;      // V of vfine at which the oscillator runs at freq
    double freq = 0.0;
    double k_fine = 0.0;     // Hz/V
    double k_prop = 0.0;     // Hz/V
    double band_step = 0.0;  // Hz
    double vcm = 0.0;
    double vreg = 0.0;
    double div_delay = 0.0;  // s
};

// The model's block fits at the corner with the oscillator and divider replaced by the settling runs'
// own, for the comparison of the model with those runs. Writes the parameter file.
void loop_model_params(const Corner& corner, const std::string& folder, const LinearOscillator& oscillator,
                       const std::string& path);

// Runs the block benches at the corner of the environment, writes $SIGNOFF_DIR/params.txt and runs
// build/bin/jcmodel on it. Returns the exit status of the bench.
int model_bench();

}  // namespace jc
