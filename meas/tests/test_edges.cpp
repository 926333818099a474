#include "check.hpp"
#include "jcmeas.hpp"

#include <cmath>
#include <vector>

namespace {

struct Wave {
    std::vector<double> time;
    std::vector<double> value;
    void add(double t, double v) {
        time.push_back(t);
        value.push_back(v);
    }
};

// Trapezoid of period 1 ns: rises over 0.1-0.2 ns, falls over 0.5-0.7 ns, 0 to 1 V.
Wave trapezoid(int periods) {
    Wave wave;
    for (int k = 0; k < periods; ++k) {
        double t = k * 1e-9;
        wave.add(t, 0.0);
        wave.add(t + 0.1e-9, 0.0);
        wave.add(t + 0.2e-9, 1.0);
        wave.add(t + 0.5e-9, 1.0);
        wave.add(t + 0.7e-9, 0.0);
    }
    return wave;
}

}  // namespace

JC_TEST(crossings_rising_and_falling) {
    Wave wave = trapezoid(4);
    std::vector<double> rising = jc::crossings(wave.time, wave.value, 0.5, jc::Edge::rising);
    std::vector<double> falling = jc::crossings(wave.time, wave.value, 0.5, jc::Edge::falling);
    CHECK(rising.size() == 4);
    CHECK(falling.size() == 4);
    for (std::size_t k = 0; k < rising.size() && k < falling.size(); ++k) {
        CHECK_NEAR(rising[k], k * 1e-9 + 0.15e-9, 1e-18);
        CHECK_NEAR(falling[k], k * 1e-9 + 0.6e-9, 1e-18);
    }
}

JC_TEST(crossings_level_interpolation) {
    Wave wave = trapezoid(2);
    std::vector<double> rising = jc::crossings(wave.time, wave.value, 0.25, jc::Edge::rising);
    std::vector<double> falling = jc::crossings(wave.time, wave.value, 0.25, jc::Edge::falling);
    CHECK(rising.size() == 2 && falling.size() == 2);
    CHECK_NEAR(rising.at(1), 1.125e-9, 1e-18);
    CHECK_NEAR(falling.at(1), 1.65e-9, 1e-18);
}

JC_TEST(crossings_sine) {
    Wave wave;
    const double f = 4.3e9;
    const double pi = std::acos(-1.0);
    for (int i = 0; i <= 2000; ++i) {
        double t = i * 1e-12;
        wave.add(t, 0.6 + 0.4 * std::sin(2 * pi * f * t));
    }
    std::vector<double> rising = jc::crossings(wave.time, wave.value, 0.6, jc::Edge::rising);
    std::vector<double> falling = jc::crossings(wave.time, wave.value, 0.6, jc::Edge::falling);
    // the first sample sits on the level, so the first rising edge is not seen
    CHECK(rising.size() == 8);
    CHECK_NEAR(rising.at(0), 1.0 / f, 0.05e-12);
    CHECK_NEAR(falling.at(0), 0.5 / f, 0.05e-12);
}

JC_TEST(crossings_hysteresis_rejects_ringing) {
    Wave wave;
    wave.add(0.0, 0.0);
    wave.add(1e-9, 1.0);    // rising at 0.5 ns
    wave.add(2e-9, 0.45);   // ringing down through the level
    wave.add(3e-9, 1.0);
    wave.add(4e-9, 1.0);
    wave.add(5e-9, 0.0);    // falling at 4.5 ns
    wave.add(6e-9, 0.55);   // ringing up through the level
    wave.add(7e-9, 0.0);
    std::vector<double> plain = jc::crossings(wave.time, wave.value, 0.5, jc::Edge::rising);
    std::vector<double> rising = jc::crossings(wave.time, wave.value, 0.5, jc::Edge::rising, 0.1);
    std::vector<double> falling = jc::crossings(wave.time, wave.value, 0.5, jc::Edge::falling, 0.1);
    CHECK(plain.size() == 3);
    CHECK(rising.size() == 1 && falling.size() == 1);
    CHECK_NEAR(rising.at(0), 0.5e-9, 1e-18);
    CHECK_NEAR(falling.at(0), 4.5e-9, 1e-18);
}

JC_TEST(crossings_bad_input_fails) {
    Wave wave = trapezoid(2);
    std::vector<double> short_value(wave.value.begin(), wave.value.end() - 1);
    CHECK_THROWS(jc::crossings(wave.time, short_value, 0.5, jc::Edge::rising), "differ in length");
    std::vector<double> backwards = wave.time;
    std::swap(backwards[3], backwards[4]);
    CHECK_THROWS(jc::crossings(backwards, wave.value, 0.5, jc::Edge::rising), "backwards");
    std::vector<double> nan_value = wave.value;
    nan_value[2] = std::nan("");
    CHECK_THROWS(jc::crossings(wave.time, nan_value, 0.5, jc::Edge::rising), "non-finite");
    CHECK_THROWS(jc::crossings(wave.time, wave.value, 0.5, jc::Edge::rising, -0.1), "hysteresis");
}

JC_TEST(mean_frequency_window) {
    // 1 GHz edges up to 10 ns, then 2 GHz
    std::vector<double> edges;
    for (int k = 0; k <= 10; ++k) edges.push_back(k * 1e-9 + 0.3e-9);
    for (int k = 1; k <= 20; ++k) edges.push_back(10.3e-9 + k * 0.5e-9);
    CHECK_NEAR(jc::mean_frequency(edges, 0.0, 10.3e-9), 1e9, 1e-3);
    CHECK_NEAR(jc::mean_frequency(edges, 10.3e-9, 30e-9), 2e9, 1e-3);
    // 3 periods of 1 ns and 2 of 0.5 ns
    CHECK_NEAR(jc::mean_frequency(edges, 7.3e-9, 11.3e-9), 5.0 / 4e-9, 1e-3);
}

JC_TEST(mean_frequency_too_few_edges_fails) {
    std::vector<double> edges{1e-9, 2e-9, 3e-9, 4e-9};
    CHECK_THROWS(jc::mean_frequency(edges, 1.5e-9, 3.5e-9), "2 edges in the window");
    CHECK_THROWS(jc::mean_frequency({}, 0.0, 1.0), "0 edges");
    CHECK_NEAR(jc::mean_frequency(edges, 1.5e-9, 4e-9), 1e9, 1e-3);
}

JC_TEST(mean_over_window) {
    // ramp from 0 to 10 V over 10 ns, coarse and uneven samples
    std::vector<double> time{0.0, 1e-9, 4e-9, 4e-9, 7.5e-9, 10e-9};
    std::vector<double> value{0.0, 1.0, 4.0, 4.0, 7.5, 10.0};
    CHECK_NEAR(jc::mean_over(time, value, 0.0, 10e-9), 5.0, 1e-12);
    CHECK_NEAR(jc::mean_over(time, value, 2.5e-9, 3.5e-9), 3.0, 1e-12);
    CHECK_NEAR(jc::mean_over(time, value, 0.5e-9, 8e-9), 4.25, 1e-12);
    // a pulse: 2 V for the first quarter of the window
    std::vector<double> pulse_time{0.0, 1e-9, 1e-9, 4e-9};
    std::vector<double> pulse_value{2.0, 2.0, 0.0, 0.0};
    CHECK_NEAR(jc::mean_over(pulse_time, pulse_value, 0.0, 4e-9), 0.5, 1e-12);
}

JC_TEST(mean_over_bad_window_fails) {
    std::vector<double> time{0.0, 1e-9, 2e-9};
    std::vector<double> value{1.0, 1.0, 1.0};
    CHECK_THROWS(jc::mean_over(time, value, 1e-9, 3e-9), "outside");
    CHECK_THROWS(jc::mean_over(time, value, -1e-9, 1e-9), "outside");
    CHECK_THROWS(jc::mean_over(time, value, 1e-9, 1e-9), "empty window");
}
