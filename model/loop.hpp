// Event-driven model of the jurachirp loop around the Verilated jc_logic
#pragma once

#include <cstdint>
#include <memory>
#include <string>
#include <vector>

#include "params.hpp"

namespace jc::model {

// register map of jc_logic
namespace reg {
constexpr unsigned ctrl = 0x00, f0_lo = 0x01, f0_hi = 0x02, man_band = 0x03, man_code = 0x04, man_gain = 0x05,
                   word_lo = 0x06, word_hi = 0x07, jump = 0x08, knom = 0x09, status = 0x10, kfine = 0x11, trim = 0x12,
                   code = 0x13, count = 0x14;
}
namespace ctrl {
constexpr unsigned enable = 1, chirp = 2, manual = 4, no_ff = 8;
}

// manual-mode settings; code in DAC LSB with fraction, word N in 5.16
struct Presets {
    int band = 8;
    double code = 128.0;
    int icp = 4;
    int m = 7;
    int g = 2;
    std::uint32_t word = 1878699;
    unsigned knom = 0;  // KNOM written before manual mode starts, 0 keeps its reset
};

// band, code and gains that the design's rules give for f at the output: the band whose code
// lands nearest 128, icp 4, and m, g for a zero at f_c/8
Presets nominal_presets(const Params& params, double f);
std::uint32_t word_for(double f, double f_ref);
// oscillator frequency of a band at a DAC code with vprop at vcm, from the fitted curves
double band_frequency(const Params& params, int band, double code);

// Timed actions. A write is applied on the first clk_ref rising edge at or after its time, one
// write a cycle. A phase step delays every later reference edge by the given seconds (a 30 ps
// step makes the divider early). A modulation delays the reference edges by amplitude sin(2 pi f
// (t - start)) from its start until the next modulation action; amplitude 0 ends it.
struct Action {
    enum class Kind { write, phase_step, modulate, run };
    Kind kind;
    double time;
    unsigned addr = 0;
    unsigned data = 0;
    double amount = 0.0;     // s of delay, or the modulation amplitude in s
    double frequency = 0.0;  // Hz, modulation only
};

class Scenario {
public:
    Scenario& write(double t, unsigned addr, unsigned data);
    Scenario& phase_step(double t, double delay);
    Scenario& modulate(double t, double amplitude, double frequency);
    Scenario& run_until(double t);
    const std::vector<Action>& actions() const { return actions_; }

private:
    std::vector<Action> actions_;
};

// One reference cycle, taken at its clk_ref rising edge. The phase and frequency fields belong to
// the divider edge nearest that reference edge and stay NaN when none lies within half a period.
struct CycleRecord {
    double t_ref = 0.0;
    double phase_error = 0.0;      // t_div - t_ref at the PFD, positive when the divider is late
    double phase_corrected = 0.0;  // phase_error less the modulator's accumulated quantization
    double freq = 0.0;             // oscillator, mean over the divider period ending at that edge
    double freq_target = 0.0;      // division in force for that period times f_ref
    double code = 0.0;             // accumulator, DAC LSB (CODE register)
    int dac = 0;
    double vp = 0.0;
    double vprop = 0.0;
    double vfine = 0.0;
    double vint = 0.0;
    int bit = 0;
    int p = 0;
    bool locked = false;
};

// one divider period between clk_div rising edges
struct DividerPeriod {
    double t_start;
    double t_end;
    int count;        // oscillator periods, 16 + P
    double division;  // N of the word that set it (the whole part in integer mode)
};

struct Pins {
    bool en_bias, en_ldo, en_vco, en_pump, locked, cal_fail;
    int band, icp, dac, p;
    int cancel;  // sign (0x40, sinking) and units of the cancel DAC
};

class Loop {
public:
    // Cold: every block off and the logic in reset for two reference cycles, then released.
    explicit Loop(const Params& params);
    // Settled at the presets: the blocks run, the DAC filter sits at the preset code, vp, vprop and
    // vint at vcm, and the first divider edge falls on the first reference edge. Before t = 0 the
    // logic is clocked through manual mode with the presets; the blocks then stay on whatever
    // en_bias, en_ldo and en_vco do.
    Loop(const Params& params, const Presets& presets);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    void write(double t, unsigned addr, unsigned data);
    void phase_step(double t, double delay);
    // rst_n low from the first reference rising edge at or after t, released on the falling edge
    // two and a half cycles later, as at a cold start
    void reset(double t);
    void modulate(double t, double amplitude, double frequency);
    // an extra current into vp from t_start to t_end, on top of the pump's, and adding up where they overlap
    void disturb(double t_start, double t_end, double current);
    void run_until(double t);
    void play(const Scenario& scenario);

    double now() const;
    unsigned read(unsigned addr);  // combinational read, no side effect
    Pins pins() const;
    double locked_at() const;      // first rise of the locked pin, negative before
    double reference_period() const;
    double oscillator_frequency() const;
    std::uint64_t events() const;

    const Params& params() const;
    const std::vector<CycleRecord>& records() const;
    const std::vector<DividerPeriod>& periods() const;

private:
    struct State;
    std::unique_ptr<State> state_;
};

}  // namespace jc::model
