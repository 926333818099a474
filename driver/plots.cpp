#include <cstdlib>
#include <fstream>
#include <stdexcept>
#include <string>

#include "spice.hpp"

// lock.dat columns: time (us), PFD phase error with the modulator's quantization removed and its
// level set to the raw PFD offset at the end (ps), frequency error over the last 64 reference cycles
// (kHz). Its first lines are comments that name the run.
int plot_loop(const std::string& folder, const std::string& png) {
    const std::string data = folder + "/lock.dat";
    std::ifstream probe(data);
    if (!probe) throw std::runtime_error("no " + data + "; run the loop bench first");
    std::string first;
    std::getline(probe, first);
    const std::string title = first.size() > 2 ? first.substr(2) : "closed loop";

    const std::string script = folder + "/lock.gp";
    std::ofstream out(script);
    out << "set terminal pngcairo size 900,640 font 'sans,10'\n"
        << "set output '" << png << "'\n"
        << "set multiplot layout 2,1 title '" << title << "'\n"
        << "set grid\n"
        << "set datafile missing '?'\n"
        << "set xlabel 'time (us)'\n"
        << "set ylabel 'PFD phase error (ps)'\n"
        << "plot '" << data << "' using 1:2 with lines lw 1 title 'per reference cycle, quantization removed'\n"
        << "set ylabel 'frequency error, 64-cycle mean (kHz)'\n"
        << "plot '" << data << "' using 1:3 with lines lw 1 title 'output against N x 150 MHz'\n"
        << "unset multiplot\n";
    out.close();
    if (!out) throw std::runtime_error("cannot write " + script);
    const std::string command = "gnuplot '" + script + "'";
    if (std::system(command.c_str()) != 0) throw std::runtime_error("gnuplot failed on " + script);
    return 0;
}
