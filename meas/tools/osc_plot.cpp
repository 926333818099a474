// Tuning curves of the oscillator bench as a gnuplot data file and script.
#include "jcmeas.hpp"

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

// gnuplot's single-quoted strings double a quote and know no other escape.
std::string quoted(const std::string& text) {
    std::string result = "'";
    for (char c : text) result += c == '\'' ? std::string("''") : std::string(1, c);
    return result + "'";
}

std::string from_signoff(const char* name) {
    const char* dir = std::getenv("SIGNOFF_DIR");
    if (!dir || !*dir) throw std::runtime_error("SIGNOFF_DIR is not set");
    return std::string(dir) + "/" + name;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc > 3)
            throw std::runtime_error("usage: osc_plot [TABLE [PREFIX]], by default "
                                     "$SIGNOFF_DIR/osc_table.txt and $SIGNOFF_DIR/osc_tuning");
        std::string table_path = argc > 1 ? argv[1] : from_signoff("osc_table.txt");
        std::string prefix = argc > 2 ? argv[2] : from_signoff("osc_tuning");

        std::map<int, std::map<int, double>> curves;
        for (const jc::TuningPoint& point : jc::read_tuning_table(table_path))
            curves[point.band][point.code] = point.freq;

        std::ofstream data(prefix + ".dat");
        if (!data) throw std::runtime_error("cannot write " + prefix + ".dat");
        data.precision(10);
        data << "# band code freq_ghz, one block a band\n";
        for (const auto& [band, curve] : curves) {
            for (const auto& [code, freq] : curve)
                data << band << ' ' << code << ' ' << freq / 1e9 << '\n';
            data << "\n\n";
        }
        data.close();
        if (!data) throw std::runtime_error("cannot write " + prefix + ".dat");

        std::ofstream script(prefix + ".gp");
        if (!script) throw std::runtime_error("cannot write " + prefix + ".gp");
        script << "set terminal pngcairo size 1100,750\n"
               << "set output " << quoted(prefix + ".png") << "\n"
               << "set title 'oscillator tuning, one curve a band'\n"
               << "set xlabel 'fine DAC code'\n"
               << "set ylabel 'frequency (GHz)'\n"
               << "set xrange [0:255]\n"
               << "set grid\n"
               << "set key outside right\n"
               << "set arrow from 16, graph 0 to 16, graph 1 nohead dashtype 2\n"
               << "set arrow from 239, graph 0 to 239, graph 1 nohead dashtype 2\n"
               << "plot 4.20 with lines dashtype 3 lc 'black' title '4.20 GHz', \\\n"
               << "     4.40 with lines dashtype 3 lc 'black' title '4.40 GHz'";
        // Colours repeat after eight curves, so the upper bands are dashed.
        std::size_t index = 0;
        for (const auto& entry : curves) {
            script << ", \\\n     " << quoted(prefix + ".dat") << " index " << index
                   << " using 2:3 with linespoints pointtype 7 pointsize 0.5 dashtype "
                   << (index < 8 ? 1 : 2) << " title 'band " << entry.first << "'";
            ++index;
        }
        script << "\n";
        script.close();
        if (!script) throw std::runtime_error("cannot write " + prefix + ".gp");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "osc_plot: %s\n", error.what());
        return 1;
    }
    return 0;
}
