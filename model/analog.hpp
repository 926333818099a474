// Closed-form solutions of the analog nodes between events
#pragma once

#include <array>
#include <vector>

namespace jc::model {

// y(t) = constant + sum of amplitude_i e^(rate_i t), with every rate negative
class Exponentials {
public:
    double constant = 0.0;

    void add(double amplitude, double rate);
    void add(const Exponentials& other, double scale);
    double value(double t) const;
    double integral(double t) const;  // from 0 to t

private:
    std::array<double, 12> amplitude_{};
    std::array<double, 12> rate_{};
    int terms_ = 0;
};

// Earliest t in (0, limit] where the integral of f from 0 reaches target, or a negative number when
// it does not get there by limit. f must stay positive.
double time_to_integral(const Exponentials& f, double target, double limit);

// R_p from vp to vcm, C_p at vp, and the ripple section R_r, C_r to vprop. The states are the
// voltages above vcm. The pump current is constant between events.
class PropFilter {
public:
    PropFilter(double rp, double cp, double rr, double cr);

    double vp = 0.0;
    double vprop = 0.0;

    Exponentials vprop_curve(double current) const;
    double vp_after(double t, double current) const;
    void advance(double t, double current);

private:
    double rp_;
    std::array<double, 2> rate_{};
    std::array<std::array<double, 2>, 2> vectors_{};   // columns are eigenvectors
    std::array<std::array<double, 2>, 2> inverse_{};

    std::array<double, 2> modes(double current) const;
};

// The ladder's reference sags by its output impedance times the current that the ladder draws at
// each code. The impedance is a sum of real poles, residues in ohm. The static levels already hold the
// settled sag, so only its transient is added to them.
struct DacReference {
    double level = 1.0;             // V
    std::vector<double> poles;      // Hz
    std::vector<double> residues;   // ohm
};

// Two real poles in cascade after the ladder's level, which follows its reference's transient
class DacFilter {
public:
    DacFilter(double pole1, double pole2, const DacReference& reference = {});

    double level = 0.0;    // static output of the ladder at the code
    double current = 0.0;  // current the ladder draws from its reference at the code
    double first = 0.0;    // after the first pole
    double output = 0.0;   // vfine

    void settle(double value, double ladder_current = 0.0);
    Exponentials output_curve() const;
    void advance(double t);
    double reference_sag() const;  // reference below its settled level at the present code, V

private:
    struct Terms {
        std::vector<double> first, output;  // amplitudes at the reference's rates
        double first_own = 0.0, output_first = 0.0, output_own = 0.0;
    };
    Terms terms() const;

    double tau1_, tau2_;
    double reference_level_;
    std::vector<double> reference_tau_, residue_, sag_;  // sag_ holds each pole's share of the drop
};

// Integrator on Cint with a constant current, held between the rails
struct Integrator {
    double v = 0.0;
    void advance(double t, double current, double capacitance, double low, double high);
};

// Monotone piecewise cubic through the points, straight lines beyond the ends
class Curve {
public:
    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y);
    double value(double x) const;
    double slope(double x) const;
    double inverse(double y) const;  // for an ascending curve

private:
    std::vector<double> x_, y_, slope_;
    std::size_t segment(double x) const;
};

}  // namespace jc::model
