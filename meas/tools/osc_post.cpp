// Oscillator bench figures from the tables that the bench leaves in $SIGNOFF_DIR.
#include "jcmeas.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <stdexcept>
#include <string>

namespace {

const std::size_t min_bands = 16;

std::string signoff_dir(int argc, char** argv) {
    if (argc > 2) throw std::runtime_error("usage: osc_post [DIR], DIR defaults to $SIGNOFF_DIR");
    if (argc == 2) return argv[1];
    const char* dir = std::getenv("SIGNOFF_DIR");
    if (!dir || !*dir) throw std::runtime_error("SIGNOFF_DIR is not set");
    return dir;
}

struct Figure {
    const char* name;
    double value;
};

}  // namespace

int main(int argc, char** argv) {
    try {
        std::string dir = signoff_dir(argc, argv);
        jc::TuningFigures tuning = jc::tuning_figures(jc::read_tuning_table(dir + "/osc_table.txt"));
        if (tuning.bands.size() < min_bands)
            throw std::runtime_error("osc_table.txt holds " + std::to_string(tuning.bands.size()) +
                                     " bands, at least " + std::to_string(min_bands) + " expected");
        double pushing = jc::slope(jc::read_xy_table(dir + "/osc_push.txt"));
        double k_prop = jc::slope(jc::read_xy_table(dir + "/osc_kprop.txt"));

        const Figure figures[] = {
            {"f_low_ghz", tuning.f_low / 1e9},
            {"f_high_ghz", tuning.f_high / 1e9},
            {"span_mhz", tuning.span / 1e6},
            {"pushing_mhz_per_v", std::abs(pushing) / 1e6},
            {"kprop_mhz_per_v", k_prop / 1e6},
            {"kfine_min_mhz_per_v", tuning.k_fine_min / 1e6},
            {"kfine_max_mhz_per_v", tuning.k_fine_max / 1e6},
            {"fine_range_min_mhz", tuning.fine_range_min / 1e6},
            {"band_step_min_mhz", tuning.band_step_min / 1e6},
            {"band_step_max_mhz", tuning.band_step_max / 1e6},
        };

        // nothing is printed unless every figure is good
        for (const Figure& figure : figures)
            if (!std::isfinite(figure.value))
                throw std::runtime_error(std::string(figure.name) + " is not finite");
        for (const Figure& figure : figures) std::printf("%s = %.9g\n", figure.name, figure.value);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "osc_post: %s\n", error.what());
        return 1;
    }
    return 0;
}
