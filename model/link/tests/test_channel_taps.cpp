// ============================================================================
// test_channel_taps.cpp  tap responses through a channel
// ============================================================================
#define BOOST_TEST_MODULE channel_taps
#include <boost/test/included/unit_test.hpp>

#include "channel_taps.hpp"

#include <algorithm>
#include <cmath>

using namespace hairline;

namespace {

constexpr double kUi = 80e-12;
constexpr double kDt = 1e-12;
constexpr double kTxScale = 0.25;

// Direct-bench record whose summing node is the pad itself, so the answer is
// the channel code's own pulse response at full amplitude. The record runs
// 40 ns to hold the coupling capacitor's slow tail.
TapRecord direct_record(double scale = kTxScale) {
    TapRecord record;
    record.start = 0;
    record.dt = kDt;
    record.sum = pulse_response(direct_path(channel_model(Channel::long_trace)), kUi, kTxFullAmplitude * scale, kDt, 40e-9);
    record.pad = record.sum;
    return record;
}

double peak(const std::vector<double>& v) {
    double largest = 0;
    for (double x : v) largest = std::max(largest, std::abs(x));
    return largest;
}

double largest_difference(const std::vector<double>& a, const std::vector<double>& b) {
    double largest = 0;
    for (std::size_t i = 0; i < std::min(a.size(), b.size()); ++i) largest = std::max(largest, std::abs(a[i] - b[i]));
    return largest;
}

}  // namespace

BOOST_AUTO_TEST_CASE(direct_record_through_long_channel_is_the_channel_pulse) {
    const ChannelModel channel = channel_for("long");
    const double length = response_length(channel);
    const TapResponse q = through_channel(direct_record(), channel, kTxScale, length);
    const std::vector<double> expected = pulse_response(channel, kUi, kTxFullAmplitude, kDt, length);

    BOOST_TEST_REQUIRE(q.volts.size() == expected.size());
    const double top = peak(expected);
    BOOST_TEST(top > 0.05);
    BOOST_TEST(largest_difference(q.volts, expected) < 2e-3 * top);

    // the pulse arrives after the bulk delay, and not before
    const auto at_peak = std::max_element(q.volts.begin(), q.volts.end()) - q.volts.begin();
    BOOST_TEST(at_peak * kDt > bulk_delay(channel));
    BOOST_TEST(std::abs(q.volts[static_cast<std::size_t>(0.5 * bulk_delay(channel) / kDt)]) < 1e-4 * top);
}

BOOST_AUTO_TEST_CASE(short_channel_and_sign) {
    const ChannelModel channel = channel_for("short");
    const double length = response_length(channel);
    TapRecord negative = direct_record();
    for (double& v : negative.sum) v = -v;
    const TapResponse q = through_channel(negative, channel, kTxScale, length);
    const std::vector<double> expected = pulse_response(channel, kUi, kTxFullAmplitude, kDt, length);
    BOOST_TEST(*std::min_element(q.volts.begin(), q.volts.end()) < -0.1);
    std::vector<double> flipped = q.volts;
    for (double& v : flipped) v = -v;
    BOOST_TEST(largest_difference(flipped, expected) < 2e-3 * peak(expected));
}

BOOST_AUTO_TEST_CASE(fr4_lengths) {
    // 20 inches of FR-4 is the long trace, and the direct path leaves the record as it is
    const TapRecord record = direct_record();
    const TapResponse as_long = through_channel(record, channel_for("long"), kTxScale, 4e-9);
    const TapResponse as_fr4 = through_channel(record, channel_for("fr4:20"), kTxScale, 4e-9);
    BOOST_TEST(largest_difference(as_long.volts, as_fr4.volts) < 1e-12);

    const TapResponse none = through_channel(record, direct_path(channel_for("long")), kTxScale, 2e-9);
    std::vector<double> scaled(record.sum.begin(), record.sum.begin() + static_cast<long>(none.volts.size()));
    for (double& v : scaled) v /= kTxScale;
    BOOST_TEST(largest_difference(none.volts, scaled) < 2e-3 * peak(scaled));

    // a longer trace arrives lower, and connectors alone change the pulse
    const TapResponse connectors = through_channel(record, channel_for("fr4:0"), kTxScale, 2e-9);
    BOOST_TEST(largest_difference(connectors.volts, scaled) > 1e-3);
    const TapResponse longer = through_channel(record, channel_for("fr4:30"), kTxScale, 8e-9);
    BOOST_TEST(peak(longer.volts) < peak(as_long.volts));
    BOOST_TEST(channel_label("fr4:12.5") == "fr4_12.5");
    BOOST_TEST(channel_label("long") == "long");
}

BOOST_AUTO_TEST_CASE(bad_channel_names_throw) {
    BOOST_CHECK_THROW(channel_for("medium"), std::runtime_error);
    BOOST_CHECK_THROW(channel_for("fr4:"), std::runtime_error);
    BOOST_CHECK_THROW(channel_for("fr4:ten"), std::runtime_error);
    BOOST_CHECK_THROW(channel_for("fr4:-3"), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(pad_check_catches_a_wrong_scale) {
    const ChannelModel channel = channel_for("long");
    BOOST_TEST(pad_peak_ratio(direct_record(), channel, kTxScale, kUi) == 1.0, boost::test_tools::tolerance(1e-3));
    BOOST_TEST(pad_peak_ratio(direct_record(2 * kTxScale), channel, kTxScale, kUi) == 2.0,
               boost::test_tools::tolerance(1e-3));
}

BOOST_AUTO_TEST_CASE(empty_record_throws) {
    TapRecord empty;
    BOOST_CHECK_THROW(through_channel(empty, channel_for("long"), kTxScale, 1e-9), std::runtime_error);
    BOOST_CHECK_THROW(through_channel(direct_record(), channel_for("long"), 0.0, 1e-9), std::runtime_error);
}
