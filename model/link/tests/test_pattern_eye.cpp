// ============================================================================
// test_pattern_eye.cpp  PRBS7 eye, best grid codes and bathtub
// ============================================================================
#define BOOST_TEST_MODULE pattern_eye
#include <boost/test/included/unit_test.hpp>

#include "bit_sequence.hpp"
#include "pattern_eye.hpp"

#include <cmath>

using namespace hairline;
namespace tt = boost::test_tools;

namespace {

constexpr double kUi = 80e-12;
constexpr double kDt = 1e-12;
constexpr double kCentre = 200e-12;

const std::vector<int> kPattern = prbs7_bits(127);

// Triangle of the given height, zero one UI either side of its centre
TapResponse triangle(double centre, double height, std::size_t points = 1200) {
    TapResponse r;
    r.dt = kDt;
    r.volts.resize(points);
    for (std::size_t i = 0; i < points; ++i) {
        const double t = static_cast<double>(i) * kDt;
        r.volts[i] = height * std::max(0.0, 1.0 - std::abs(t - centre) / kUi);
    }
    return r;
}

TapResponse add(TapResponse a, const TapResponse& b) {
    for (std::size_t i = 0; i < a.volts.size(); ++i) a.volts[i] += b.volts[i];
    return a;
}

WeightTable linear_table() {
    WeightTable table;
    for (int k = 0; k < kTaps; ++k)
        for (int c = -kMaxCode; c <= kMaxCode; ++c) table.gain[k][c + kMaxCode] = c / 15.0;
    return table;
}

// Q^-1 by bisection
double inverse_tail(double rate) {
    double low = 0, high = 40;
    for (int i = 0; i < 200; ++i) {
        const double middle = 0.5 * (low + high);
        (gaussian_tail(middle) > rate ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace

BOOST_AUTO_TEST_CASE(eye_with_post_and_pre_cursors) {
    // cursor 1, post-cursor 0.25: opening 2 (1 - 0.25)
    const TapResponse post = add(triangle(kCentre, 1.0), triangle(kCentre + kUi, 0.25));
    BOOST_TEST(pattern_eye(post, kUi, kCentre, kPattern) == 1.5, tt::tolerance(1e-9));

    // larger pre-cursor and a negative post-cursor, in the other order
    const TapResponse both = add(add(triangle(kCentre, 1.0), triangle(kCentre - kUi, -0.3)), triangle(kCentre + kUi, 0.1));
    BOOST_TEST(pattern_eye(both, kUi, kCentre, kPattern) == 2 * (1.0 - 0.3 - 0.1), tt::tolerance(1e-9));

    // half a UI late the neighbours weigh as much as the cursor
    BOOST_TEST(pattern_eye(triangle(kCentre, 1.0), kUi, kCentre + 0.5 * kUi, kPattern) == 0.0, tt::tolerance(1e-9));

    const PhaseEye best = best_phase_eye(post, kUi, kCentre - 30e-12, kCentre + 30e-12, 1e-12, kPattern);
    BOOST_TEST(best.phase == kCentre, tt::tolerance(1e-3));
}

BOOST_AUTO_TEST_CASE(levels_follow_the_sent_bits) {
    const auto levels = pattern_levels(triangle(kCentre, 0.2), kUi, kCentre, kPattern);
    for (std::size_t n = 0; n < kPattern.size(); ++n) BOOST_TEST(levels[n] == (kPattern[n] ? 0.2 : -0.2), tt::tolerance(1e-12));
}

BOOST_AUTO_TEST_CASE(grid_search_finds_the_known_two_tap_optimum) {
    // Taps one UI apart on a channel with a 0.5 post-cursor. With w0 = +15
    // the opening is 2 (1 - |0.5 + g1| - 0.5 |g1|), largest at code -7.
    std::array<TapResponse, kTaps> taps;
    taps[0] = add(triangle(kCentre, 1.0), triangle(kCentre + kUi, 0.5));
    taps[1] = add(triangle(kCentre + kUi, 1.0), triangle(kCentre + 2 * kUi, 0.5));
    taps[2] = triangle(kCentre, 0.0);
    taps[3] = triangle(kCentre, 0.0);
    const GridEye best = best_grid_eye(taps, linear_table(), 2, kUi, kCentre - 20e-12, kCentre + 20e-12, 4e-12, kPattern);
    BOOST_TEST(best.codes[0] == 15);
    BOOST_TEST(best.codes[1] == -7);
    BOOST_TEST(best.codes[2] == 0);
    BOOST_TEST(best.eye == 2 * (1 - (0.5 - 7 / 15.0) - 0.5 * 7 / 15.0), tt::tolerance(1e-9));
    BOOST_TEST(best.phase == kCentre, tt::tolerance(1e-3));
}

BOOST_AUTO_TEST_CASE(grid_search_with_four_taps_beats_two) {
    std::array<TapResponse, kTaps> taps;
    for (int k = 0; k < kTaps; ++k)
        taps[k] = add(triangle(kCentre + k * kUi, 1.0), triangle(kCentre + (k + 1) * kUi, 0.5));
    const GridEye two = best_grid_eye(taps, linear_table(), 2, kUi, kCentre - 8e-12, kCentre + 8e-12, 4e-12, kPattern);
    const GridEye four = best_grid_eye(taps, linear_table(), 4, kUi, kCentre - 8e-12, kCentre + 8e-12, 4e-12, kPattern);
    BOOST_TEST(four.eye > two.eye);
    BOOST_TEST(four.codes[1] < 0);
    BOOST_TEST(four.codes[2] > 0);
}

BOOST_AUTO_TEST_CASE(grid_search_matches_brute_force) {
    // uneven taps and an uneven table, three taps searched at one phase
    std::array<TapResponse, kTaps> taps;
    const double heights[kTaps][3] = {{0.2, 1.0, 0.45}, {0.05, 0.3, 0.9}, {-0.1, 0.6, 0.5}, {0, 0, 0}};
    for (int k = 0; k < kTaps; ++k)
        taps[k] = add(add(triangle(kCentre - kUi, heights[k][0]), triangle(kCentre, heights[k][1])),
                      triangle(kCentre + kUi, heights[k][2]));
    WeightTable table = linear_table();
    for (int k = 0; k < kTaps; ++k)
        for (int c = -kMaxCode; c <= kMaxCode; ++c) table.gain[k][c + kMaxCode] *= 1.0 - 0.01 * (c % 4);

    FfeModel model;
    model.taps = taps;
    model.weights = table;
    model.ui = kUi;
    double brute = -1e9;
    for (int a = -kMaxCode; a <= kMaxCode; ++a)
        for (int b = -kMaxCode; b <= kMaxCode; ++b)
            for (int c = -kMaxCode; c <= kMaxCode; ++c)
                brute = std::max(brute, pattern_eye(model.pulse({a, b, c, 0}), kUi, kCentre, kPattern));

    const GridEye best = best_grid_eye(taps, table, 3, kUi, kCentre, kCentre, 4e-12, kPattern);
    BOOST_TEST(best.eye >= brute - 1e-12);
    BOOST_TEST(best.eye == pattern_eye(model.pulse(best.codes), kUi, best.phase, kPattern), tt::tolerance(1e-9));
    if (best.phase == kCentre) BOOST_TEST(best.eye == brute, tt::tolerance(1e-9));
}

BOOST_AUTO_TEST_CASE(compressed_levels_and_grid_search) {
    std::array<TapResponse, kTaps> taps;
    for (int k = 0; k < kTaps; ++k)
        taps[k] = add(triangle(kCentre + k * kUi, 0.1), triangle(kCentre + (k + 1) * kUi, 0.05));
    FfeModel model;
    model.taps = taps;
    model.weights = linear_table();
    model.ui = kUi;
    const Codes codes{15, -7, 3, -1};

    // linear: the levels of the summed pulse
    const auto summed = pattern_levels(model.pulse(codes), kUi, kCentre, kPattern);
    const auto linear = pattern_levels(model, codes, kCentre, kPattern);
    for (std::size_t n = 0; n < kPattern.size(); ++n) BOOST_TEST(linear[n] == summed[n]);
    const GridEye plain = best_grid_eye(taps, linear_table(), 4, kUi, kCentre - 8e-12, kCentre + 8e-12, 4e-12, kPattern);
    const GridEye same = best_grid_eye(model, 4, kCentre - 8e-12, kCentre + 8e-12, 4e-12, kPattern);
    BOOST_TEST(same.eye == plain.eye);
    BOOST_TEST(same.codes == plain.codes);

    // compressed: each tap's levels pass its compression before the weight
    const double saturation[kTaps] = {kLinear, 0.08, 0.06, 0.04};
    for (int k = 0; k < kTaps; ++k) {
        model.compression[k].saturation = saturation[k];
        model.compression[k].knee = 2 + k;
    }
    const auto levels = pattern_levels(model, codes, kCentre, kPattern);
    std::vector<double> expected(kPattern.size(), 0.0);
    for (int k = 0; k < kTaps; ++k) {
        const auto tap = pattern_levels(taps[k], kUi, kCentre, kPattern);
        for (std::size_t n = 0; n < expected.size(); ++n)
            expected[n] += codes[k] / 15.0 * model.compression[k](tap[n]);
    }
    for (std::size_t n = 0; n < kPattern.size(); ++n) BOOST_TEST(levels[n] == expected[n], tt::tolerance(1e-12));

    // the search reports the eye that its codes give on the compressed model
    const GridEye best = best_grid_eye(model, 4, kCentre - 8e-12, kCentre + 8e-12, 4e-12, kPattern);
    BOOST_TEST(best.eye == pattern_eye(model, best.codes, best.phase, kPattern), tt::tolerance(1e-9));
    BOOST_TEST(best.eye >= pattern_eye(model, plain.codes, plain.phase, kPattern) - 1e-12);
}

BOOST_AUTO_TEST_CASE(bathtub_of_a_triangle_pulse) {
    // For a triangle the opposite neighbour gives A (1 - 2|x|/ui), and 64 of
    // the 127 bits of PRBS7 have one on each side, so the rate is about
    // (64/127) Q(A (1 - 2|x|/ui) / sigma) and the margin 1 - z sigma / A.
    const double amplitude = 0.05, noise = 0.002, target = 1e-12;
    const TapResponse pulse = triangle(kCentre, amplitude);
    const double z = inverse_tail(target * 127.0 / 64.0);

    const Bathtub quiet = statistical_bathtub(pulse, kUi, kPattern, noise, 0.0, target, kCentre - kUi, kCentre + kUi, 0.25e-12);
    BOOST_TEST(quiet.best_phase == kCentre, tt::tolerance(1e-3));
    BOOST_TEST(quiet.best_rate == gaussian_tail(amplitude / noise), tt::tolerance(1e-6));
    BOOST_TEST(quiet.margin_ui == 1 - z * noise / amplitude, tt::tolerance(0.005));

    // jitter on the linear edge adds (2 A / ui) sigma_j of voltage noise
    const double jitter = 0.01 * kUi;
    const double combined = std::hypot(noise, 2 * amplitude / kUi * jitter);
    const Bathtub jittered = statistical_bathtub(pulse, kUi, kPattern, noise, jitter, target, kCentre - kUi, kCentre + kUi, 0.25e-12);
    BOOST_TEST(jittered.margin_ui == 1 - z * combined / amplitude, tt::tolerance(0.005));

    // closed: no phase reaches the target
    const Bathtub closed = statistical_bathtub(triangle(kCentre, 0.005), kUi, kPattern, noise, jitter, target, kCentre - kUi, kCentre + kUi, 1e-12);
    BOOST_TEST(closed.margin_ui == 0.0);
}

BOOST_AUTO_TEST_CASE(bad_inputs_throw) {
    BOOST_CHECK_THROW(pattern_eye(triangle(kCentre, 1), kUi, kCentre, {}), std::runtime_error);
    BOOST_CHECK_THROW(pattern_eye(triangle(kCentre, 1), kUi, kCentre, std::vector<int>(127, 1)), std::runtime_error);
    BOOST_CHECK_THROW(pattern_eye(triangle(kCentre, 1), kUi, kCentre, {0, 2, 1}), std::runtime_error);
    BOOST_CHECK_THROW(statistical_bathtub(triangle(kCentre, 1), kUi, kPattern, 0.0, 0.0, 1e-12, 0, 1e-10, 1e-12),
                      std::runtime_error);
}
