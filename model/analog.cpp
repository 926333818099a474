#include "analog.hpp"

#include <algorithm>
#include <cmath>
#include <initializer_list>
#include <stdexcept>
#include <string>

namespace jc::model {

// sums of exponentials

void Exponentials::add(double amplitude, double rate) {
    if (amplitude == 0.0) return;
    for (int i = 0; i < terms_; ++i)
        if (rate_[i] == rate) {
            amplitude_[i] += amplitude;
            return;
        }
    if (terms_ == static_cast<int>(rate_.size())) throw std::logic_error("Exponentials: too many terms");
    amplitude_[terms_] = amplitude;
    rate_[terms_] = rate;
    ++terms_;
}

void Exponentials::add(const Exponentials& other, double scale) {
    constant += scale * other.constant;
    for (int i = 0; i < other.terms_; ++i) add(scale * other.amplitude_[i], other.rate_[i]);
}

double Exponentials::value(double t) const {
    double sum = constant;
    for (int i = 0; i < terms_; ++i) sum += amplitude_[i] * std::exp(rate_[i] * t);
    return sum;
}

double Exponentials::integral(double t) const {
    double sum = constant * t;
    for (int i = 0; i < terms_; ++i) sum += amplitude_[i] * std::expm1(rate_[i] * t) / rate_[i];
    return sum;
}

double time_to_integral(const Exponentials& f, double target, double limit) {
    if (f.integral(limit) < target) return -1.0;

    // Newton from the lower side, bracketed so that it never leaves [low, high]
    double low = 0.0;
    double high = limit;
    double t = std::min(limit, target / std::max(f.value(0.0), 1e-30));
    for (int iteration = 0; iteration < 60; ++iteration) {
        const double miss = f.integral(t) - target;
        if (miss < 0.0)
            low = t;
        else
            high = t;
        const double rate = f.value(t);
        double next = rate > 0.0 ? t - miss / rate : 0.5 * (low + high);
        if (!(next > low && next < high)) next = 0.5 * (low + high);
        if (std::abs(next - t) <= 1e-20 + 1e-15 * t) return next;
        t = next;
    }
    return t;
}

// proportional node

PropFilter::PropFilter(double rp, double cp, double rr, double cr) : rp_(rp) {
    const double a = -(1.0 / rp + 1.0 / rr) / cp;
    const double b = 1.0 / (rr * cp);
    const double c = 1.0 / (rr * cr);
    const double d = -1.0 / (rr * cr);
    const double mean = 0.5 * (a + d);
    const double spread = std::sqrt(0.25 * (a - d) * (a - d) + b * c);
    rate_ = {mean + spread, mean - spread};

    // eigenvector (b, rate - a) for each rate
    for (int i = 0; i < 2; ++i) {
        vectors_[0][i] = b;
        vectors_[1][i] = rate_[i] - a;
    }
    const double det = vectors_[0][0] * vectors_[1][1] - vectors_[0][1] * vectors_[1][0];
    inverse_ = {{{vectors_[1][1] / det, -vectors_[0][1] / det}, {-vectors_[1][0] / det, vectors_[0][0] / det}}};
}

// mode amplitudes of the state's distance from its steady state, where vp = vprop = I R_p
std::array<double, 2> PropFilter::modes(double current) const {
    const double steady = current * rp_;
    const double dvp = vp - steady;
    const double dvprop = vprop - steady;
    return {inverse_[0][0] * dvp + inverse_[0][1] * dvprop, inverse_[1][0] * dvp + inverse_[1][1] * dvprop};
}

Exponentials PropFilter::vprop_curve(double current) const {
    Exponentials curve;
    const auto mode = modes(current);
    curve.constant = current * rp_;
    for (int i = 0; i < 2; ++i) curve.add(vectors_[1][i] * mode[i], rate_[i]);
    return curve;
}

double PropFilter::vp_after(double t, double current) const {
    const auto mode = modes(current);
    return current * rp_ + vectors_[0][0] * mode[0] * std::exp(rate_[0] * t) +
           vectors_[0][1] * mode[1] * std::exp(rate_[1] * t);
}

void PropFilter::advance(double t, double current) {
    const auto mode = modes(current);
    const double steady = current * rp_;
    const double decay0 = mode[0] * std::exp(rate_[0] * t);
    const double decay1 = mode[1] * std::exp(rate_[1] * t);
    vp = vp_after(t, current);
    vprop = steady + vectors_[1][0] * decay0 + vectors_[1][1] * decay1;
}

// DAC filter

namespace {

// Equal time constants would need the t e^(-t/tau) solutions, so a close one is moved by a part in 10^6.
double parted(double tau, std::initializer_list<double> others) {
    for (int pass = 0; pass < 4; ++pass) {
        bool moved = false;
        for (double other : others)
            if (std::abs(tau - other) < 1e-6 * other) {
                tau *= 1.000002;
                moved = true;
            }
        if (!moved) break;
    }
    return tau;
}

}  // namespace

DacFilter::DacFilter(double pole1, double pole2, const DacReference& reference)
    : tau1_(1.0 / (2.0 * M_PI * pole1)), tau2_(1.0 / (2.0 * M_PI * pole2)), reference_level_(reference.level) {
    tau2_ = parted(tau2_, {tau1_});
    if (reference.poles.size() != reference.residues.size())
        throw std::invalid_argument("DacFilter: the reference needs one residue for each pole");
    if (!(reference_level_ > 0.0)) throw std::invalid_argument("DacFilter: the reference level must be positive");
    for (std::size_t k = 0; k < reference.poles.size(); ++k) {
        if (!(reference.poles[k] > 0.0)) throw std::invalid_argument("DacFilter: a reference pole is not positive");
        double tau = parted(1.0 / (2.0 * M_PI * reference.poles[k]), {tau1_, tau2_});
        for (double other : reference_tau_) tau = parted(tau, {other, tau1_, tau2_});
        reference_tau_.push_back(tau);
        residue_.push_back(reference.residues[k]);
    }
    sag_.assign(residue_.size(), 0.0);
}

void DacFilter::settle(double value, double ladder_current) {
    level = first = output = value;
    current = ladder_current;
    for (std::size_t k = 0; k < sag_.size(); ++k) sag_[k] = residue_[k] * current;
}

double DacFilter::reference_sag() const {
    double sag = 0.0;
    for (std::size_t k = 0; k < sag_.size(); ++k) sag += sag_[k] - residue_[k] * current;
    return sag;
}

// The ladder's input is level (1 - sag(t) / reference), each pole's sag decaying to its share of the
// settled drop. Each cascade node is then the level, one term at each of the reference's rates, and
// the filter's own terms.
DacFilter::Terms DacFilter::terms() const {
    Terms out;
    double rest_first = first - level;
    double rest_output = output - level;
    for (std::size_t k = 0; k < sag_.size(); ++k) {
        const double tau = reference_tau_[k];
        const double input = -level * (sag_[k] - residue_[k] * current) / reference_level_;
        const double at_first = input * tau / (tau - tau1_);
        const double at_output = at_first * tau / (tau - tau2_);
        out.first.push_back(at_first);
        out.output.push_back(at_output);
        rest_first -= at_first;
        rest_output -= at_output;
    }
    out.first_own = rest_first;
    out.output_first = rest_first * tau1_ / (tau1_ - tau2_);
    out.output_own = rest_output - out.output_first;
    return out;
}

Exponentials DacFilter::output_curve() const {
    const Terms t = terms();
    Exponentials curve;
    curve.constant = level;
    curve.add(t.output_first, -1.0 / tau1_);
    curve.add(t.output_own, -1.0 / tau2_);
    for (std::size_t k = 0; k < sag_.size(); ++k) curve.add(t.output[k], -1.0 / reference_tau_[k]);
    return curve;
}

void DacFilter::advance(double t) {
    const Terms terms_now = terms();
    const double e1 = std::exp(-t / tau1_);
    const double e2 = std::exp(-t / tau2_);
    first = level + terms_now.first_own * e1;
    output = level + terms_now.output_first * e1 + terms_now.output_own * e2;
    for (std::size_t k = 0; k < sag_.size(); ++k) {
        const double e = std::exp(-t / reference_tau_[k]);
        first += terms_now.first[k] * e;
        output += terms_now.output[k] * e;
        sag_[k] = residue_[k] * current + (sag_[k] - residue_[k] * current) * e;
    }
}

// integrator

void Integrator::advance(double t, double current, double capacitance, double low, double high) {
    v = std::clamp(v + current * t / capacitance, low, high);
}

// monotone cubic (Fritsch and Carlson)

Curve::Curve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
    const std::size_t n = x_.size();
    if (n < 2 || y_.size() != n) throw std::invalid_argument("Curve: needs two or more points of x and y");
    std::vector<double> secant(n - 1);
    for (std::size_t i = 0; i + 1 < n; ++i) {
        if (!(x_[i + 1] > x_[i])) throw std::invalid_argument("Curve: x must ascend");
        secant[i] = (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);
    }
    slope_.assign(n, 0.0);
    slope_[0] = secant[0];
    slope_[n - 1] = secant[n - 2];
    for (std::size_t i = 1; i + 1 < n; ++i) {
        if (secant[i - 1] * secant[i] <= 0.0) continue;
        const double w1 = 2.0 * (x_[i + 1] - x_[i]) + (x_[i] - x_[i - 1]);
        const double w2 = (x_[i + 1] - x_[i]) + 2.0 * (x_[i] - x_[i - 1]);
        slope_[i] = (w1 + w2) / (w1 / secant[i - 1] + w2 / secant[i]);
    }
}

std::size_t Curve::segment(double x) const {
    auto above = std::upper_bound(x_.begin(), x_.end(), x);
    std::size_t i = above == x_.begin() ? 0 : static_cast<std::size_t>(above - x_.begin()) - 1;
    return std::min(i, x_.size() - 2);
}

double Curve::value(double x) const {
    if (x <= x_.front()) return y_.front() + slope_.front() * (x - x_.front());
    if (x >= x_.back()) return y_.back() + slope_.back() * (x - x_.back());
    const std::size_t i = segment(x);
    const double h = x_[i + 1] - x_[i];
    const double s = (x - x_[i]) / h;
    const double h00 = (1.0 + 2.0 * s) * (1.0 - s) * (1.0 - s);
    const double h10 = s * (1.0 - s) * (1.0 - s);
    const double h01 = s * s * (3.0 - 2.0 * s);
    const double h11 = s * s * (s - 1.0);
    return h00 * y_[i] + h10 * h * slope_[i] + h01 * y_[i + 1] + h11 * h * slope_[i + 1];
}

double Curve::slope(double x) const {
    if (x <= x_.front()) return slope_.front();
    if (x >= x_.back()) return slope_.back();
    const std::size_t i = segment(x);
    const double h = x_[i + 1] - x_[i];
    const double s = (x - x_[i]) / h;
    const double d00 = 6.0 * s * s - 6.0 * s;
    const double d10 = 3.0 * s * s - 4.0 * s + 1.0;
    const double d01 = -d00;
    const double d11 = 3.0 * s * s - 2.0 * s;
    return (d00 * y_[i] + d01 * y_[i + 1]) / h + d10 * slope_[i] + d11 * slope_[i + 1];
}

// A curve that flattens at an end never reaches some values; those are an error after 64 spans.
double Curve::inverse(double y) const {
    const double span = x_.back() - x_.front();
    double low = x_.front() - 1.0;
    double high = x_.back() + 1.0;
    for (int spans = 0; value(low) > y; ++spans, low -= span)
        if (spans == 64) throw std::runtime_error("Curve::inverse: " + std::to_string(y) + " lies below the curve");
    for (int spans = 0; value(high) < y; ++spans, high += span)
        if (spans == 64) throw std::runtime_error("Curve::inverse: " + std::to_string(y) + " lies above the curve");
    for (int i = 0; i < 200 && high - low > 1e-12 * (std::abs(low) + std::abs(high) + 1e-30); ++i) {
        const double middle = 0.5 * (low + high);
        (value(middle) < y ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace jc::model
