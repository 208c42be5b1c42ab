// ============================================================================
// test_waveform.cpp  interpolation and threshold crossings
// ============================================================================
#define BOOST_TEST_MODULE waveform
#include <boost/test/included/unit_test.hpp>

#include "waveform.hpp"

using namespace hairline;
namespace tt = boost::test_tools;

// ============================================================================
// Interpolation
// ============================================================================

BOOST_AUTO_TEST_CASE(linear_between_samples)
{
    const std::vector<double> time = {0.0, 1.0, 3.0};
    const std::vector<double> values = {0.0, 2.0, -2.0};
    BOOST_TEST(interpolate(time, values, 0.5) == 1.0);
    BOOST_TEST(interpolate(time, values, 1.0) == 2.0);
    BOOST_TEST(interpolate(time, values, 2.5) == -1.0);
    BOOST_TEST(interpolate(time, values, 3.0) == -2.0);
    BOOST_CHECK_THROW(interpolate(time, values, -0.1), std::runtime_error);
    BOOST_CHECK_THROW(interpolate(time, values, 3.1), std::runtime_error);
}

// A repeated time point is a step, and the later value holds from it on.
BOOST_AUTO_TEST_CASE(repeated_time_point)
{
    const std::vector<double> time = {0.0, 1.0, 1.0, 2.0};
    const std::vector<double> values = {0.0, 1.0, 5.0, 5.0};
    BOOST_TEST(interpolate(time, values, 1.0) == 5.0);
    BOOST_TEST(interpolate(time, values, 0.5) == 0.5);
}

BOOST_AUTO_TEST_CASE(sampler_in_any_order)
{
    std::vector<double> time, values;
    for (int k = 0; k <= 100; ++k) {
        time.push_back(k * 1e-12);
        values.push_back(k * k * 1e-3);
    }
    Sampler sample(time, values);
    for (double t : {10.5e-12, 70.25e-12, 3.75e-12, 99.5e-12, 0.0, 100e-12, 50e-12})
        BOOST_TEST(sample(t) == interpolate(time, values, t), tt::tolerance(1e-12));
}

BOOST_AUTO_TEST_CASE(bad_waveforms_fail)
{
    BOOST_CHECK_THROW(check_waveform({0.0, 1.0}, {0.0}, "short"), std::runtime_error);
    BOOST_CHECK_THROW(check_waveform({0.0}, {0.0}, "single"), std::runtime_error);
    BOOST_CHECK_THROW(check_waveform({0.0, 2.0, 1.0}, {0.0, 0.0, 0.0}, "backwards"), std::runtime_error);
}

// ============================================================================
// Crossings
// ============================================================================

// Rising edges take 10 ps and falling edges 30 ps, so the two senses cross
// the midpoint at different offsets within each 100 ps period.
BOOST_AUTO_TEST_CASE(rising_and_falling_crossings)
{
    std::vector<double> time, values;
    for (int period = 0; period < 3; ++period) {
        const double start = period * 100e-12;
        for (double t : {0.0, 10e-12, 50e-12, 80e-12}) {
            time.push_back(start + t);
            values.push_back(t == 10e-12 || t == 50e-12 ? 1.0 : 0.0);
        }
    }

    const auto rising = find_crossings(time, values, 0.5, Edge::rising);
    const auto falling = find_crossings(time, values, 0.5, Edge::falling);
    BOOST_REQUIRE(rising.size() == 3u);
    BOOST_REQUIRE(falling.size() == 3u);
    for (int period = 0; period < 3; ++period) {
        BOOST_TEST(rising[period] == period * 100e-12 + 5e-12, tt::tolerance(1e-9));
        BOOST_TEST(falling[period] == period * 100e-12 + 65e-12, tt::tolerance(1e-9));
    }

    // a threshold off the midpoint moves the two senses apart by the edge shapes
    const auto rising_low = find_crossings(time, values, 0.2, Edge::rising);
    const auto falling_low = find_crossings(time, values, 0.2, Edge::falling);
    BOOST_TEST(rising_low.front() == 2e-12, tt::tolerance(1e-9));
    BOOST_TEST(falling_low.front() == 74e-12, tt::tolerance(1e-9));

    const auto windowed = find_crossings(time, values, 0.5, Edge::rising, 50e-12, 250e-12);
    BOOST_REQUIRE(windowed.size() == 2u);
    BOOST_TEST(windowed.front() == 105e-12, tt::tolerance(1e-9));
}

// A sample exactly on the threshold counts as above, so touching it from
// below gives one rising and one falling crossing, not two of each.
BOOST_AUTO_TEST_CASE(sample_on_threshold)
{
    const std::vector<double> time = {0.0, 1.0, 2.0, 3.0};
    const std::vector<double> values = {0.0, 0.5, 0.5, 0.0};
    const auto rising = find_crossings(time, values, 0.5, Edge::rising);
    const auto falling = find_crossings(time, values, 0.5, Edge::falling);
    BOOST_REQUIRE(rising.size() == 1u);
    BOOST_REQUIRE(falling.size() == 1u);
    BOOST_TEST(rising.front() == 1.0);
    BOOST_TEST(falling.front() == 2.0);
}
