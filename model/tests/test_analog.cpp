#include <cmath>
#include <vector>

#include "analog.hpp"
#include "check.hpp"

using namespace jc::model;

namespace {

// vp and vprop of the proportional node by RK4 with a step far below every time constant
void integrate_prop(double rp, double cp, double rr, double cr, double current, double t, double& vp, double& vprop) {
    const int steps = 200000;
    const double h = t / steps;
    auto slope = [&](double u, double w, double& du, double& dw) {
        du = (current - u / rp - (u - w) / rr) / cp;
        dw = (u - w) / (rr * cr);
    };
    for (int i = 0; i < steps; ++i) {
        double k1u, k1w, k2u, k2w, k3u, k3w, k4u, k4w;
        slope(vp, vprop, k1u, k1w);
        slope(vp + 0.5 * h * k1u, vprop + 0.5 * h * k1w, k2u, k2w);
        slope(vp + 0.5 * h * k2u, vprop + 0.5 * h * k2w, k3u, k3w);
        slope(vp + h * k3u, vprop + h * k3w, k4u, k4w);
        vp += h / 6.0 * (k1u + 2 * k2u + 2 * k3u + k4u);
        vprop += h / 6.0 * (k1w + 2 * k2w + 2 * k3w + k4w);
    }
}

}  // namespace

JC_TEST(rc_step_single_pole) {
    // R_r far below R_p joins C_r to C_p: one pole at R_p (C_p + C_r)
    PropFilter filter(2500, 16e-12, 1e-3, 4e-12);
    const double tau = 2500 * 20e-12;
    filter.advance(tau, 0.5e-3);
    CHECK_NEAR(filter.vp, 1.25 * (1.0 - std::exp(-1.0)), 1e-6);
    CHECK_NEAR(filter.vprop, filter.vp, 1e-6);
}

JC_TEST(rc_two_node_against_rk4) {
    const double rp = 2500, cp = 16e-12, rr = 5000, cr = 1.15e-12, current = 0.5e-3;
    PropFilter filter(rp, cp, rr, cr);
    filter.vp = 0.02;
    filter.vprop = -0.01;
    const Exponentials curve = filter.vprop_curve(current);
    double vp = 0.02, vprop = -0.01;
    integrate_prop(rp, cp, rr, cr, current, 7e-9, vp, vprop);
    CHECK_NEAR(curve.value(7e-9), vprop, 1e-9);
    filter.advance(7e-9, current);
    CHECK_NEAR(filter.vp, vp, 1e-9);
    CHECK_NEAR(filter.vprop, vprop, 1e-9);
    // a pump pulse moves vp at once by I t / C_p, vprop lags
    PropFilter pulse(rp, cp, rr, cr);
    pulse.advance(100e-12, current);
    CHECK_NEAR(pulse.vp, current * 100e-12 / cp, 0.02 * current * 100e-12 / cp);
    CHECK(pulse.vprop < 0.1 * pulse.vp);
}

JC_TEST(dac_two_pole_step) {
    const double f1 = 5.8e6, f2 = 25e6;
    const double tau1 = 1.0 / (2 * M_PI * f1), tau2 = 1.0 / (2 * M_PI * f2);
    DacFilter dac(f1, f2);
    dac.settle(0.0);
    dac.level = 1.0;
    const Exponentials curve = dac.output_curve();
    for (double t : {1e-9, 10e-9, 30e-9, 100e-9}) {
        const double expected = 1.0 - (tau1 * std::exp(-t / tau1) - tau2 * std::exp(-t / tau2)) / (tau1 - tau2);
        CHECK_NEAR(curve.value(t), expected, 1e-12);
    }
    // integral of the step response: t - (tau1 + tau2) plus the decaying terms
    const double t = 200e-9;
    const double expected_area = t - (tau1 + tau2) + (tau1 * tau1 * std::exp(-t / tau1) - tau2 * tau2 * std::exp(-t / tau2)) / (tau1 - tau2);
    CHECK_NEAR(curve.integral(t), expected_area, 1e-15);
    dac.advance(30e-9);
    CHECK_NEAR(dac.output, curve.value(30e-9), 1e-12);
    CHECK_NEAR(dac.first, 1.0 - std::exp(-30e-9 / tau1), 1e-12);
}

JC_TEST(dac_reference_transient_against_rk4) {
    // A code step changes the ladder's current, so its reference sags through the three-pole impedance
    // while the level it scales passes the two DAC poles. RK4 on the five states gives the same vfine.
    const double f1 = 3.2e6, f2 = 10e6, vref = 1.0;
    const std::vector<double> poles{0.44e6, 4.3e6, 31e6}, residues{-7.6, -136.0, 150.0};
    DacFilter dac(f1, f2, DacReference{vref, poles, residues});
    dac.settle(0.40, 50e-6);
    CHECK_NEAR(dac.reference_sag(), 0.0, 1e-15);
    dac.level = 0.41;
    dac.current = 90e-6;
    const Exponentials curve = dac.output_curve();

    const double tau1 = 1.0 / (2 * M_PI * f1), tau2 = 1.0 / (2 * M_PI * f2);
    std::vector<double> sag(3);
    for (int k = 0; k < 3; ++k) sag[k] = residues[k] * 50e-6;
    double first = 0.40, output = 0.40;
    const int steps = 400000;
    const double h = 200e-9 / steps;
    auto derivative = [&](const std::vector<double>& x, double y1, double y2, std::vector<double>& dx, double& dy1,
                          double& dy2) {
        double drop = 0.0;
        for (int k = 0; k < 3; ++k) {
            dx[k] = (residues[k] * 90e-6 - x[k]) * 2 * M_PI * poles[k];
            drop += x[k] - residues[k] * 90e-6;
        }
        const double input = 0.41 * (1.0 - drop / vref);
        dy1 = (input - y1) / tau1;
        dy2 = (y1 - y2) / tau2;
    };
    std::vector<double> k1(3), k2(3), k3(3), k4(3), tmp(3);
    for (int i = 1; i <= steps; ++i) {
        double a1, a2, b1, b2, c1, c2, d1, d2;
        derivative(sag, first, output, k1, a1, a2);
        for (int k = 0; k < 3; ++k) tmp[k] = sag[k] + 0.5 * h * k1[k];
        derivative(tmp, first + 0.5 * h * a1, output + 0.5 * h * a2, k2, b1, b2);
        for (int k = 0; k < 3; ++k) tmp[k] = sag[k] + 0.5 * h * k2[k];
        derivative(tmp, first + 0.5 * h * b1, output + 0.5 * h * b2, k3, c1, c2);
        for (int k = 0; k < 3; ++k) tmp[k] = sag[k] + h * k3[k];
        derivative(tmp, first + h * c1, output + h * c2, k4, d1, d2);
        for (int k = 0; k < 3; ++k) sag[k] += h / 6.0 * (k1[k] + 2 * k2[k] + 2 * k3[k] + k4[k]);
        first += h / 6.0 * (a1 + 2 * b1 + 2 * c1 + d1);
        output += h / 6.0 * (a2 + 2 * b2 + 2 * c2 + d2);
        if (i % 50000 == 0) CHECK_NEAR(curve.value(i * h), output, 1e-9);
    }
    dac.advance(200e-9);
    CHECK_NEAR(dac.output, output, 1e-9);
    CHECK_NEAR(dac.first, first, 1e-9);

    // without the reference's poles the same step is the bare two-pole answer
    DacFilter stiff(f1, f2, DacReference{vref, poles, {0.0, 0.0, 0.0}});
    stiff.settle(0.40, 50e-6);
    stiff.level = 0.41;
    stiff.current = 90e-6;
    DacFilter bare(f1, f2);
    bare.settle(0.40);
    bare.level = 0.41;
    for (double t : {5e-9, 50e-9}) CHECK_NEAR(stiff.output_curve().value(t), bare.output_curve().value(t), 1e-15);
    // and the sag is far above the check's tolerance: 40 uA through about 100 ohm, scaled by the level
    CHECK(std::abs(curve.value(50e-9) - stiff.output_curve().value(50e-9)) > 0.3e-3);
}

JC_TEST(dac_reference_needs_matching_residues) {
    CHECK_THROWS(DacFilter(3e6, 10e6, DacReference{1.0, {1e6, 2e6}, {1.0}}), "one residue for each pole");
    CHECK_THROWS(DacFilter(3e6, 10e6, DacReference{1.0, {-1e6}, {1.0}}), "not positive");
}

JC_TEST(phase_integral) {
    // 4.3 GHz falling by 2 MHz with a 50 ns time constant
    Exponentials f;
    f.constant = 4.298e9;
    f.add(2e6, -1.0 / 50e-9);
    const double t = 20e-9;
    const double expected = 4.298e9 * t + 2e6 * 50e-9 * (1.0 - std::exp(-t / 50e-9));
    CHECK_NEAR(f.integral(t), expected, 1e-9);
    CHECK_NEAR(f.value(t), 4.298e9 + 2e6 * std::exp(-t / 50e-9), 1e-3);
}

JC_TEST(edge_time) {
    Exponentials flat;
    flat.constant = 4.3e9;
    CHECK_NEAR(time_to_integral(flat, 28.0, 10e-9), 28.0 / 4.3e9, 1e-18);
    CHECK(time_to_integral(flat, 28.0, 6e-9) < 0.0);

    // a frequency settling from 4.31 GHz: bisection on the closed-form phase gives the same edge
    Exponentials settling;
    settling.constant = 4.3e9;
    settling.add(10e6, -1.0 / 20e-9);
    settling.add(-3e6, -1.0 / 3e-9);
    const double edge = time_to_integral(settling, 29.0, 10e-9);
    double low = 0.0, high = 10e-9;
    for (int i = 0; i < 200; ++i) {
        const double middle = 0.5 * (low + high);
        (settling.integral(middle) < 29.0 ? low : high) = middle;
    }
    CHECK_NEAR(edge, 0.5 * (low + high), 1e-17);
    CHECK(std::abs(edge - 29.0 / 4.3e9) > 1e-12);
}

JC_TEST(tuning_curve) {
    const Curve line({0.0, 0.5, 1.0}, {4.1e9, 4.3e9, 4.5e9});
    CHECK_NEAR(line.value(0.25), 4.2e9, 1.0);
    CHECK_NEAR(line.slope(0.8), 4e8, 1.0);
    CHECK_NEAR(line.value(1.2), 4.58e9, 1.0);
    CHECK_NEAR(line.inverse(4.35e9), 0.625, 1e-9);

    // a bent curve passes through its points and never overshoots between them
    const Curve bent({0.0, 0.3, 0.6, 1.0}, {4.10e9, 4.12e9, 4.30e9, 4.32e9});
    CHECK_NEAR(bent.value(0.3), 4.12e9, 1.0);
    double last = bent.value(0.0);
    for (double v = 0.01; v <= 1.0; v += 0.01) {
        const double now = bent.value(v);
        CHECK(now >= last);
        last = now;
    }
}

JC_TEST(tuning_curve_out_of_reach) {
    // flat beyond its last point, so no code reaches a higher frequency
    const Curve flat({0.0, 0.5, 1.0}, {4.1e9, 4.3e9, 4.3e9});
    CHECK_NEAR(flat.inverse(4.2e9), 0.25, 0.05);
    CHECK_THROWS(flat.inverse(4.4e9), "lies above the curve");
    const Curve low_flat({0.0, 0.5, 1.0}, {4.1e9, 4.1e9, 4.3e9});
    CHECK_THROWS(low_flat.inverse(4.0e9), "lies below the curve");
}
