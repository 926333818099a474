// Cancel bench figures from the tables that the bench leaves in $SIGNOFF_DIR.
#include "jcmeas.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

std::string signoff_dir(int argc, char** argv) {
    if (argc > 2) throw std::runtime_error("usage: cancel_post [DIR], DIR defaults to $SIGNOFF_DIR");
    if (argc == 2) return argv[1];
    const char* dir = std::getenv("SIGNOFF_DIR");
    if (!dir || !*dir) throw std::runtime_error("SIGNOFF_DIR is not set");
    return dir;
}

struct Figure {
    std::string name;
    double value;
};

}  // namespace

int main(int argc, char** argv) {
    try {
        const std::string dir = signoff_dir(argc, argv);
        // six bits of 1/32 period: code 32 is the pump's charge for a whole period
        jc::CancelSetting setting;
        setting.full_code = 32;
        const jc::CancelFigures result = jc::cancel_figures(jc::read_cancel_cycles(dir + "/cancel_cycles.txt"),
                                                            jc::read_pump_currents(dir + "/cancel_pump.txt"), setting);
        std::vector<Figure> figures{
            {"cancel_lsb_fc", result.lsb * 1e15},
            {"cancel_gain_error_pct", result.gain_error},
            {"cancel_dnl_lsb", result.dnl},
            {"cancel_zero_fc", result.zero * 1e15},
            {"cancel_vp_pct", result.vp_change},
            {"cancel_lsb_source_fc", result.lsb_source * 1e15},
            {"cancel_lsb_sink_fc", result.lsb_sink * 1e15},
        };
        // the worst cycle of each trim and sign
        std::map<std::string, double> gains;
        for (const jc::CancelGain& gain : result.gains) {
            const std::string name =
                std::string("cancel_gain_") + (gain.sign ? "sink" : "source") + std::to_string(gain.icp) + "_pct";
            auto found = gains.find(name);
            if (found == gains.end() || std::abs(gain.percent) > std::abs(found->second)) gains[name] = gain.percent;
        }
        for (const auto& gain : gains) figures.push_back({gain.first, gain.second});

        // nothing is printed unless every figure is good
        for (const Figure& figure : figures)
            if (!std::isfinite(figure.value)) throw std::runtime_error(figure.name + " is not finite");
        for (const Figure& figure : figures) std::printf("%s = %.9g\n", figure.name.c_str(), figure.value);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "cancel_post: %s\n", error.what());
        return 1;
    }
    return 0;
}
