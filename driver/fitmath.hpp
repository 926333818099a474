// Arithmetic of the model bench's block fits, apart from the simulations so that it can be tested.
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace jc {

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// Two columns, time and value, '#' comments. Throws on a garbled line, a time that does not rise or
// fewer than 3 points.
Waveform read_waveform(const std::string& path);

double sample_at(const std::vector<double>& time, const std::vector<double>& value, double t);

// Trapezoidal integral from t0 to t1, with the ends interpolated.
double integral(const std::vector<double>& time, const std::vector<double>& value, double t0, double t1);

struct TwoPoles {
    double tau_slow = 0.0;  // s
    double tau_fast = 0.0;
    double f_low = 0.0;     // Hz, 1 / (2 pi tau_slow)
    double f_high = 0.0;
    double start = 0.0;     // value at the step
    double end = 0.0;       // settled value
};

// Two real poles from a step at t_step, by the first two moments of the error: its area is
// tau1 + tau2 and its time-weighted area (tau1 + tau2)^2 - tau1 tau2. The trace must settle
// within its last 5 %.
TwoPoles two_poles_from_step(const std::vector<double>& time, const std::vector<double>& value, double t_step);

// Time after t_start at which value last stood outside tolerance (relative) of its final value. The
// last 5 % of the trace must hold within a quarter of the tolerance.
double settle_time(const std::vector<double>& time, const std::vector<double>& value, double t_start,
                   double tolerance);

struct PumpCurrents {
    double up = 0.0;  // A
    double dn = 0.0;
};

// Pump currents from the charge a cycle against the divider's offset (positive when the divider is
// late): up is the slope over offsets from 0 up and dn the slope over offsets from 0 down, as an early
// divider lengthens the down pulse. Each side needs two offsets at least, one of them 0.
PumpCurrents currents_from_charge(const std::vector<std::pair<double, double>>& offset_charge);

// Where a pump's output current, swept against its output voltage, falls to half its magnitude at
// v_ref: the nearest such voltage on the side given by upward, interpolated. Throws on unequal or
// short sweeps, a voltage that does not rise, v_ref outside the sweep, no current at v_ref, or a
// current that stays above half on that side.
double half_current_voltage(const std::vector<double>& volts, const std::vector<double>& current, double v_ref,
                            bool upward);

// Charge a cycle from an integrator of current: capacitance times the change of its voltage plus
// what its resistance carried, over cycles periods from t_first. Throws when a cycle leaves the trace.
std::vector<double> integrator_charges(const std::vector<double>& time, const std::vector<double>& volts,
                                       double capacitance, double resistance, double t_first, double period,
                                       std::size_t cycles);

struct CancelUnits {
    double source = 0.0;  // C a unit a cycle, positive
    double sink = 0.0;
};

// Charge a unit of each sign from the charges into vp at codes full and 0, (Q_full - Q_0) / full.
// The source's full code must add charge and the sink's take it; throws otherwise.
CancelUnits cancel_units(double source_full, double source_zero, double sink_full, double sink_zero, int full);

// Time within [t0, t1] during which both a and b are above level.
double overlap(const std::vector<double>& time, const std::vector<double>& a, const std::vector<double>& b,
               double level, double t0, double t1);

struct Threshold {
    double rising = 0.0;   // midpoint of the last 0 and the first 1 on the way up
    double falling = 0.0;  // midpoint of the last 1 and the first 0 on the way down
    double mean() const { return 0.5 * (rising + falling); }
};

// Comparator threshold from a staircase that rises and then falls. Each pass must hold its bits in one
// change, and must change.
Threshold staircase_threshold(const std::vector<double>& up_levels, const std::vector<int>& up_bits,
                              const std::vector<double>& down_levels, const std::vector<int>& down_bits);

struct RealPoles {
    std::vector<double> poles;     // Hz, ascending
    std::vector<double> residues;  // ohm, Z(s) = sum of residue / (1 + s / (2 pi pole))
    double rms_error = 0.0;        // relative to |Z|, over the points
};

// An impedance as count real poles, from its values at the frequencies. The poles are chosen from a
// grid of 24 a decade between the lowest and highest frequency, with the residues by least squares
// on the error relative to |Z|. Throws on unequal lengths, a value that is not finite, a frequency
// that does not rise, fewer points than twice the unknowns, or a fit worse than max_error.
RealPoles real_poles_from_impedance(const std::vector<double>& frequency, const std::vector<double>& real,
                                    const std::vector<double>& imaginary, std::size_t count, double max_error);

// Fills the bands of table ([band][code]) that full marks false with the nearest full band's offsets
// from column mid, scaled by the cube of the ratio of the two bands' values at mid. Throws when no
// band is full, a row has the wrong length or mid is out of range.
void fill_from_shape(std::vector<std::vector<double>>& table, const std::vector<bool>& full, std::size_t mid);

// "name = number" lines of an ngspice log whose name starts with prefix.
std::map<std::string, double> log_figures(const std::string& text, const std::string& prefix);
double figure(const std::map<std::string, double>& figures, const std::string& name, const std::string& where);

}  // namespace jc
