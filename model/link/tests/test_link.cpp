// ============================================================================
// test_link.cpp  link model superposition, fit and table tests
// ============================================================================
#define BOOST_TEST_MODULE link
#include <boost/test/included/unit_test.hpp>

#include "code_fit.hpp"
#include "ffe_model.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>

#include <unistd.h>

using namespace hairline;

namespace {

constexpr double kUi = 80e-12;
constexpr double kDt = 1e-12;

// triangle of unit height centred at `centre`, half width 40 ps
TapResponse triangle(double centre, double height, std::size_t points = 1600) {
    TapResponse r;
    r.dt = kDt;
    r.volts.resize(points);
    for (std::size_t i = 0; i < points; ++i) {
        double t = static_cast<double>(i) * kDt;
        r.volts[i] = height * std::max(0.0, 1.0 - std::abs(t - centre) / 40e-12);
    }
    return r;
}

WeightTable linear_table(double full_gain) {
    WeightTable table;
    for (int k = 0; k < kTaps; ++k)
        for (int c = -kMaxCode; c <= kMaxCode; ++c) table.gain[k][c + kMaxCode] = full_gain * c / kMaxCode;
    return table;
}

// channel pulse with cursor 1 and one post-cursor of 0.5 UI later
TapResponse channel_pulse(double delay) {
    TapResponse a = triangle(400e-12 + delay, 1.0);
    TapResponse b = triangle(400e-12 + delay + kUi, 0.5);
    for (std::size_t i = 0; i < a.volts.size(); ++i) a.volts[i] += b.volts[i];
    return a;
}

// The process id keeps parallel runs of the test out of each other's files
std::string scratch_path(const std::string& name) {
    return (std::filesystem::temp_directory_path() / ("hl_link_" + std::to_string(getpid()) + "_" + name)).string();
}

std::string write_file(const std::string& name, const std::string& text) {
    const std::string path = scratch_path(name);
    std::ofstream(path) << text;
    return path;
}

}  // namespace

BOOST_AUTO_TEST_CASE(pulse_is_weighted_sum_of_taps) {
    FfeModel model;
    model.weights = linear_table(0.2);
    for (int k = 0; k < kTaps; ++k) model.taps[k] = triangle(200e-12 + 30e-12 * k, 0.1 * (k + 1));
    Codes codes{15, -6, 3, 0};
    TapResponse sum = model.pulse(codes);
    for (double t : {200e-12, 230e-12, 260e-12, 245e-12}) {
        double expected = 0;
        for (int k = 0; k < kTaps; ++k) expected += codes[k] / 15.0 * model.taps[k].at(t);
        BOOST_TEST(sum.at(t) == expected, boost::test_tools::tolerance(1e-12));
    }
    // a negative code must subtract
    BOOST_TEST(model.pulse({0, -15, 0, 0}).at(230e-12) < 0.0);
}

BOOST_AUTO_TEST_CASE(waveform_of_one_then_zero) {
    FfeModel model;
    model.weights = linear_table(1.0);
    model.taps[0] = triangle(100e-12, 1.0, 400);
    for (int k = 1; k < kTaps; ++k) model.taps[k] = triangle(100e-12, 0.0, 400);
    const auto y = model.waveform({15, 0, 0, 0}, {1, 0}, 50e-12, kDt, 600e-12);
    // bit 0 (+1) peaks at 150 ps, bit 1 (-1) at 230 ps
    BOOST_TEST(y[150] == 1.0 - 0.0, boost::test_tools::tolerance(1e-9));
    BOOST_TEST(y[230] == -1.0, boost::test_tools::tolerance(1e-9));
    BOOST_TEST(y[190] == 0.5 - 0.5, boost::test_tools::tolerance(1e-9));
}

// ----------------------------------------------------------------------------
// Large-signal transfer
// ----------------------------------------------------------------------------
Compression law(double saturation, double knee) {
    Compression c;
    c.saturation = saturation;
    c.knee = knee;
    return c;
}

BOOST_AUTO_TEST_CASE(compression_is_odd_and_linear_when_small) {
    BOOST_TEST(Compression{}(0.37) == 0.37);
    BOOST_TEST(Compression{}.linear());
    const Compression c = law(0.05, 4);
    BOOST_TEST(!c.linear());
    BOOST_TEST(c(-0.2) == -c(0.2), boost::test_tools::tolerance(1e-15));
    BOOST_TEST(c(1e-4) == 1e-4, boost::test_tools::tolerance(1e-9));
    BOOST_TEST(c(100.0) == 0.05, boost::test_tools::tolerance(1e-6));
    // at s = S the output is S / 2^(1/p)
    BOOST_TEST(c(0.05) == 0.05 / std::pow(2.0, 0.25), boost::test_tools::tolerance(1e-12));
    // a sharper knee stays linear further up
    BOOST_TEST(law(0.05, 8)(0.025) > law(0.05, 2)(0.025));
}

BOOST_AUTO_TEST_CASE(infinite_saturation_keeps_the_linear_waveform) {
    FfeModel model;
    model.weights = linear_table(0.9);
    for (int k = 0; k < kTaps; ++k) model.taps[k] = triangle(150e-12 + 35e-12 * k, 0.08 - 0.01 * k, 600);
    const Codes codes{15, 9, -4, -13};
    const std::vector<int> bits{1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 0, 1};
    BOOST_TEST(model.linear());

    // the superposition written out, bit by bit
    const TapResponse p = model.pulse(codes);
    const double t_start = 30e-12, t_end = 2e-9;
    const auto y = model.waveform(codes, bits, t_start, kDt, t_end);
    for (std::size_t i = 0; i < y.size(); i += 7) {
        double expected = 0;
        for (std::size_t n = 0; n < bits.size(); ++n)
            expected += (bits[n] ? 1.0 : -1.0) * p.at(static_cast<double>(i) * kDt - t_start - static_cast<double>(n) * kUi);
        BOOST_TEST(y[i] == expected, boost::test_tools::tolerance(1e-12));
    }

    // a saturation far above the signal changes nothing that matters
    FfeModel wide = model;
    for (Compression& c : wide.compression) c = law(1e6, 2);
    BOOST_TEST(!wide.linear());
    const auto y_wide = wide.waveform(codes, bits, t_start, kDt, t_end);
    for (std::size_t i = 0; i < y.size(); ++i) BOOST_TEST(std::abs(y_wide[i] - y[i]) < 1e-12);
}

// One-UI boxes do not overlap, so over a run of ones each tap holds its box
// height h and gives a C(h).
BOOST_AUTO_TEST_CASE(compression_at_a_known_level) {
    FfeModel model;
    model.weights = linear_table(1.0);
    const double heights[kTaps] = {0.10, 0.06, 0.04, 0.02};
    for (int k = 0; k < kTaps; ++k) {
        model.taps[k].dt = kDt;
        model.taps[k].volts.assign(400, 0.0);
        for (std::size_t i = 0; i < 80; ++i) model.taps[k].volts[i] = heights[k];
    }
    for (int k = 1; k < kTaps; ++k) model.compression[k] = law(0.05, 3);
    const Codes codes{15, -15, 15, -6};
    const auto y = model.waveform(codes, {0, 0, 1, 1, 1, 1, 1, 1, 1, 0}, 0.0, kDt, 1e-9);

    double one = heights[0];
    for (int k = 1; k < kTaps; ++k) one += codes[k] / 15.0 * heights[k] / std::cbrt(1 + std::pow(heights[k] / 0.05, 3));
    for (int n = 2; n <= 8; ++n) BOOST_TEST(y[static_cast<std::size_t>(n * 80 + 40)] == one, boost::test_tools::tolerance(1e-12));
    BOOST_TEST(y[40] == -one, boost::test_tools::tolerance(1e-12));
    BOOST_TEST(y[9 * 80 + 40] == -one, boost::test_tools::tolerance(1e-12));

    // the compressed sum rises above the linear one, since the negative tap loses more
    FfeModel linear = model;
    linear.compression = {};
    BOOST_TEST(y[400] > linear.waveform(codes, {0, 0, 1, 1, 1, 1, 1, 1, 1, 0}, 0.0, kDt, 1e-9)[400]);
}

BOOST_AUTO_TEST_CASE(peak_distortion_in_both_orders) {
    TapResponse pre_large = triangle(200e-12, 1.0);
    TapResponse post = triangle(280e-12, 0.2);
    TapResponse pre = triangle(120e-12, -0.1);
    for (std::size_t i = 0; i < pre_large.volts.size(); ++i) pre_large.volts[i] += post.volts[i] + pre.volts[i];
    double cursor = 0;
    BOOST_TEST(peak_distortion_eye(pre_large, 200e-12, kUi, &cursor) == 0.7, boost::test_tools::tolerance(1e-9));
    BOOST_TEST(cursor == 1.0, boost::test_tools::tolerance(1e-9));

    TapResponse swapped = triangle(200e-12, 1.0);
    TapResponse post2 = triangle(280e-12, -0.1);
    TapResponse pre2 = triangle(120e-12, 0.2);
    for (std::size_t i = 0; i < swapped.volts.size(); ++i) swapped.volts[i] += post2.volts[i] + pre2.volts[i];
    BOOST_TEST(peak_distortion_eye(swapped, 200e-12, kUi) == 0.7, boost::test_tools::tolerance(1e-9));
}

BOOST_AUTO_TEST_CASE(fit_cancels_a_known_post_cursor) {
    // taps spaced one UI see the same channel pulse, so w = [1, -0.5, 0.25, -0.125]
    // leaves only the residual 0.0625 post-cursor
    FfeModel model;
    model.weights = linear_table(1.0);
    for (int k = 0; k < kTaps; ++k) model.taps[k] = channel_pulse(k * kUi);
    FitResult fit = fit_codes(model, 300e-12, 500e-12, 2e-12);
    BOOST_TEST(fit.codes[0] == 15);
    BOOST_TEST(fit.codes[1] < 0);
    BOOST_TEST(fit.codes[2] > 0);
    BOOST_TEST(fit.codes[3] < 0);
    BOOST_TEST(std::abs(fit.sample_time - 400e-12) <= 2e-12);
    BOOST_TEST(fit.continuous[1] == -0.5, boost::test_tools::tolerance(0.05));
    double unequalised = peak_distortion_eye(model.taps[0], 400e-12, kUi);
    BOOST_TEST(unequalised == 0.5, boost::test_tools::tolerance(1e-9));
    BOOST_TEST(fit.peak_eye > 0.85);
}

BOOST_AUTO_TEST_CASE(nearest_code_on_uneven_table) {
    WeightTable table = linear_table(1.0);
    table.gain[1][kMaxCode + 7] = 0.30;  // code 7 sits below its linear value
    table.gain[1][kMaxCode + 6] = 0.41;  // and code 6 above it
    BOOST_TEST(table.nearest_code(1, 0.40) == 6);
    BOOST_TEST(table.nearest_code(1, 0.31) == 7);
    BOOST_TEST(table.nearest_code(1, -1.0) == -15);
}

BOOST_AUTO_TEST_CASE(weight_table_damage_throws) {
    std::string good;
    for (int k = 0; k < kTaps; ++k)
        for (int c = -kMaxCode; c <= kMaxCode; ++c) good += std::to_string(k) + " " + std::to_string(c) + " 0.1\n";
    BOOST_CHECK_NO_THROW(read_weight_table(write_file("hl_weights_good.txt", good)));

    std::string missing = good.substr(0, good.rfind("3 15"));
    BOOST_CHECK_THROW(read_weight_table(write_file("hl_weights_missing.txt", missing)), std::runtime_error);
    BOOST_CHECK_THROW(read_weight_table(write_file("hl_weights_garbled.txt", good + "2 x 0.1\n")), std::runtime_error);
    BOOST_CHECK_THROW(read_weight_table("/nonexistent/weights.txt"), std::runtime_error);
    for (const char* name : {"hl_weights_good.txt", "hl_weights_missing.txt", "hl_weights_garbled.txt"})
        std::filesystem::remove(scratch_path(name));
}
