// ============================================================================
// test_lane_model.cpp  analog lane model on a hand-made characterisation
// ============================================================================
#define BOOST_TEST_MODULE lane_model
#include <boost/test/included/unit_test.hpp>

#include "lane_model.hpp"

#include <cmath>
#include <set>

using namespace hairline;
namespace tt = boost::test_tools;

namespace {

constexpr double kUi = 80e-12;
constexpr double kCursor = 500e-12;     // after the pulse start
constexpr double kHeight = 0.05;
constexpr int kDly = 10;

// Decision m lands on the cursor of bit m with this data clock
constexpr double kAlignedClockPs = 200 + 500 - 30;

Characterisation hand_made() {
    Characterisation c;
    c.folder = "hand-made";
    c.params.ui_ps = 80;
    c.params.tx_start_ps = 200;
    c.params.tx_scale = 0.25;
    c.params.sampling_instant_ps = 30;
    c.params.trim_lsb_mv = 4;
    c.params.thr_lsb_mv = 5;
    c.params.sofs_lsb_mv = 6;
    c.params.spacings.assign(1, kDly);
    for (int k = 0; k < kTaps; ++k)
        for (int code = -kMaxCode; code <= kMaxCode; ++code) c.weights.gain[k][code + kMaxCode] = code / 15.0;
    for (int ph = 0; ph < kPhases; ++ph)
        for (int fine = 0; fine < kFineCodes; ++fine) c.monitor.instant_ps[ph][fine] = 20 * ph + 30 + 3 * fine;
    c.taps[kDly] = {};
    return c;
}

// Triangle of kHeight, zero one UI either side of the cursor
TapResponse triangle(double height = kHeight) {
    TapResponse r;
    r.dt = 1e-12;
    r.volts.resize(1200);
    for (std::size_t i = 0; i < r.volts.size(); ++i)
        r.volts[i] = height * std::max(0.0, 1.0 - std::abs(static_cast<double>(i) * 1e-12 - kCursor) / kUi);
    return r;
}

ChannelTaps cursor_taps() {
    ChannelTaps taps;
    taps[kDly] = {triangle(), triangle(0.0), triangle(0.0), triangle(0.0)};
    return taps;
}

LaneSettings quiet() {
    LaneSettings s;
    s.noise_mv = 0;
    s.jitter_ui = 0;
    s.slicer_sigma_mv = 0;
    s.ffe_sigma_mv = 0;
    s.timing.data_clock_ps = kAlignedClockPs;
    s.timing.hazard_from_ps = {20, 20};
    s.timing.hazard_to_ps = {20, 20};
    s.timing.random_divider = false;
    return s;
}

LaneCodes codes(int w0 = 15) {
    LaneCodes c;
    c.w = {w0, 0, 0, 0};
    c.dly = kDly;
    return c;
}

}  // namespace

BOOST_AUTO_TEST_CASE(decisions_follow_the_sent_bits) {
    const Characterisation c = hand_made();
    LaneModel lane(c, cursor_taps(), quiet());
    for (long cycle = 0; cycle < 20; ++cycle) {
        const LaneCycle out = lane.cycle(codes());
        for (int i = 0; i < kCycleBits; ++i) BOOST_TEST(out.data[i] == lane.sent(16 * cycle + i));
    }
    BOOST_TEST(lane.level(lane.decision_instant(40)) == (lane.sent(40) ? kHeight : -kHeight), tt::tolerance(1e-9));

    // a UI later each decision lands on the next bit, and a negative cursor inverts
    lane.move_data_clock(80);
    LaneCycle out = lane.cycle(codes());
    for (int i = 0; i < kCycleBits; ++i) BOOST_TEST(out.data[i] == lane.sent(16 * 20 + i + 1));
    out = lane.cycle(codes(-15));
    for (int i = 0; i < kCycleBits; ++i) BOOST_TEST(out.data[i] == 1 - lane.sent(16 * 21 + i + 1));
}

BOOST_AUTO_TEST_CASE(trim_sofs_and_threshold_signs) {
    const Characterisation c = hand_made();
    LaneSettings settings = quiet();
    settings.faults.ffe_offset_mv = 45;
    LaneModel lane(c, cursor_taps(), settings);

    // cal: slicer 0 trimmed up, slicer 1 down
    LaneCodes trim = codes(0);
    trim.cal = true;
    trim.ofs = {2, -2};
    LaneCycle out = lane.cycle(trim);
    for (int i = 0; i < kCycleBits; ++i) BOOST_TEST(out.data[i] == (i % 2 == 0 ? 1 : 0));

    // 45 mV at the summing node against 6 mV a code of sofs
    LaneCodes sofs = codes(0);
    sofs.sofs = -7;
    out = lane.cycle(sofs);
    BOOST_TEST(lane.static_level() == 0.003, tt::tolerance(1e-9));
    for (int bit : out.data) BOOST_TEST(bit == 1);
    sofs.sofs = -8;
    out = lane.cycle(sofs);
    for (int bit : out.data) BOOST_TEST(bit == 0);

    // monitor at weight 0 sees +3 mV: thr +1 (5 mV) gives 0, thr -1 gives 1
    sofs.sofs = -7;
    sofs.thr = 1;
    for (int i = 0; i < 4; ++i) out = lane.cycle(sofs);
    BOOST_TEST(out.monitor[0] == 0);
    BOOST_TEST(out.monitor[1] == 0);
    sofs.thr = -1;
    for (int i = 0; i < 4; ++i) out = lane.cycle(sofs);
    BOOST_TEST(out.monitor[0] == 1);
    BOOST_TEST(out.monitor[1] == 1);
}

BOOST_AUTO_TEST_CASE(negative_trim_lsb_reverses_the_trim) {
    Characterisation c = hand_made();
    c.params.trim_lsb_mv = -4;
    LaneModel lane(c, cursor_taps(), quiet());
    LaneCodes trim = codes(0);
    trim.cal = true;
    trim.ofs = {2, -2};
    const LaneCycle out = lane.cycle(trim);
    for (int i = 0; i < kCycleBits; ++i) BOOST_TEST(out.data[i] == (i % 2 == 0 ? 0 : 1));
}

BOOST_AUTO_TEST_CASE(vtga_offset_appears_with_the_weight) {
    const Characterisation c = hand_made();
    LaneSettings settings = quiet();
    settings.faults.vtga_offset_mv = {0, 10, 0, 0};
    ChannelTaps taps = cursor_taps();
    LaneModel lane(c, taps, settings);
    LaneCodes at = codes(15);
    lane.cycle(at);
    BOOST_TEST(lane.static_level() == 0.0, tt::tolerance(1e-12));
    at.w[1] = 15;
    lane.cycle(at);
    BOOST_TEST(lane.static_level() == 0.010, tt::tolerance(1e-9));
    at.w[1] = -6;
    lane.cycle(at);
    BOOST_TEST(lane.static_level() == -0.004, tt::tolerance(1e-9));
    at.tap_en = 0x1;
    lane.cycle(at);
    BOOST_TEST(lane.static_level() == 0.0, tt::tolerance(1e-12));
}

BOOST_AUTO_TEST_CASE(noise_sets_the_decision_statistics) {
    // cal with a 2 mV offset on slicer 0 against 2 mV rms: P(1) = Phi(1)
    const Characterisation c = hand_made();
    LaneSettings settings = quiet();
    settings.noise_mv = 2;
    settings.faults.slicer_offset_mv = {2, 0, 0};
    LaneModel lane(c, cursor_taps(), settings);
    LaneCodes cal = codes(0);
    cal.cal = true;
    long ones[2] = {0, 0}, count = 0;
    for (int cycle = 0; cycle < 2000; ++cycle) {
        const LaneCycle out = lane.cycle(cal);
        for (int i = 0; i < kCycleBits; ++i) ones[i % 2] += out.data[i];
        count += kCycleBits / 2;
    }
    BOOST_TEST(static_cast<double>(ones[0]) / count == 0.8413, tt::tolerance(0.02));
    BOOST_TEST(static_cast<double>(ones[1]) / count == 0.5, tt::tolerance(0.03));
}

BOOST_AUTO_TEST_CASE(jitter_sets_the_error_rate_near_a_crossing) {
    // Sampled 1 ps of jitter sigma before the crossing of a transition, a bit
    // followed by the opposite bit is wrong with probability Q(1).
    const Characterisation c = hand_made();
    LaneSettings settings = quiet();
    settings.jitter_ui = 0.0125;    // 1 ps
    settings.timing.data_clock_ps = kAlignedClockPs + 40 - 1;
    LaneModel lane(c, cursor_taps(), settings);
    long transitions = 0, errors = 0;
    for (long cycle = 0; cycle < 2000; ++cycle) {
        const LaneCycle out = lane.cycle(codes());
        for (int i = 0; i < kCycleBits; ++i) {
            const long m = 16 * cycle + i;
            if (lane.sent(m) == lane.sent(m + 1)) {
                BOOST_TEST_REQUIRE(out.data[i] == lane.sent(m));
                continue;
            }
            ++transitions;
            errors += out.data[i] != lane.sent(m);
        }
    }
    BOOST_TEST(static_cast<double>(errors) / transitions == 0.1587, tt::tolerance(0.03));
}

BOOST_AUTO_TEST_CASE(monitor_fires_once_a_word_on_its_phase_grid) {
    const Characterisation c = hand_made();
    LaneSettings settings = quiet();
    settings.timing.monitor_reference_ps = 7;
    LaneModel lane(c, cursor_taps(), settings);
    LaneCodes at = codes();
    at.ph = 2;
    at.fine = 3;
    for (int i = 0; i < 10; ++i) lane.cycle(at);

    const auto& firings = lane.firings();
    BOOST_TEST_REQUIRE(firings.size() >= 8u);
    for (std::size_t i = 1; i < firings.size(); ++i)
        BOOST_TEST((firings[i].instant - firings[i - 1].instant) * 1e12 == 640.0, tt::tolerance(1e-6));
    const double lap = std::fmod((firings.back().instant * 1e12) - 7 - (20 * 2 + 30 + 9), 160.0);
    BOOST_TEST(std::min(lap, 160 - lap) < 1e-6);

    // the monitor decides on the summing node at its instant
    for (const MonitorFiring& firing : firings) BOOST_TEST(firing.bit == (lane.level(firing.instant) > 0 ? 1 : 0));
}

BOOST_AUTO_TEST_CASE(monitor_keeps_its_rate_a_millisecond_in) {
    // about a million clk_div cycles into a run, where a time divided by the
    // period no longer rounds to a whole number of laps
    const Characterisation c = hand_made();
    LaneSettings settings = quiet();
    settings.timing.monitor_reference_ps = 1.28e9 + 7;
    settings.timing.data_clock_ps = 1.28e9 + kAlignedClockPs;
    LaneModel lane(c, cursor_taps(), settings);
    LaneCodes at = codes();
    for (int i = 0; i < 40; ++i) {
        at.ph = i % 8;
        lane.cycle(at);
    }
    const auto& firings = lane.firings();
    BOOST_TEST_REQUIRE(firings.size() == 16u);
    for (std::size_t i = 1; i < firings.size(); ++i) {
        const double interval = (firings[i].instant - firings[i - 1].instant) * 1e12;
        BOOST_TEST(interval > 400.0);
        BOOST_TEST(interval < 820.0);
    }
}

BOOST_AUTO_TEST_CASE(phase_change_moves_the_divider) {
    // An edge of the old phase counted just before the change can still fire
    // after it. From the last firing on the old phase's grid to the first on
    // the new one the divider moves by ((b - a) mod 8) 20 ps, or a lap less
    // when an edge of b is counted at once.
    const Characterisation c = hand_made();
    auto on_grid = [](double instant, int ph) {
        const double lap = std::fmod(instant * 1e12 - kAlignedClockPs - (20 * ph + 30) + 16000.0, 160.0);
        return std::min(lap, 160 - lap) < 1e-6;
    };
    for (auto [from, to] : {std::pair{2, 5}, std::pair{7, 0}, std::pair{5, 1}}) {
        LaneSettings settings = quiet();
        settings.timing.monitor_reference_ps = kAlignedClockPs;
        LaneModel lane(c, cursor_taps(), settings);
        LaneCodes at = codes();
        at.ph = from;
        for (int i = 0; i < 6; ++i) lane.cycle(at);
        at.ph = to;
        for (int i = 0; i < 6; ++i) lane.cycle(at);

        double last_old = 0, first_new = 0, next_new = 0;
        for (const auto& firing : lane.firings()) {
            if (on_grid(firing.instant, from) && first_new == 0) last_old = firing.instant;
            if (on_grid(firing.instant, to)) {
                if (first_new == 0) first_new = firing.instant;
                else if (next_new == 0) next_new = firing.instant;
            }
        }
        BOOST_TEST_REQUIRE(last_old > 0);
        BOOST_TEST_REQUIRE(next_new > 0);
        const double step = 20.0 * (((to - from) % 8 + 8) % 8);
        const double moved = (first_new - last_old) * 1e12 - 640.0;
        BOOST_TEST_INFO(from << " to " << to << ": moved " << moved << " ps");
        BOOST_TEST((std::abs(moved - step) < 1e-6 || std::abs(moved - (step - 160)) < 1e-6));
        BOOST_TEST((next_new - first_new) * 1e12 == 640.0, tt::tolerance(1e-6));
    }
}

BOOST_AUTO_TEST_CASE(capture_hazard_gives_random_bits) {
    const Characterisation c = hand_made();
    LaneSettings settings = quiet();
    settings.timing.hazard_from_ps = {19, 19};
    settings.timing.hazard_to_ps = {31, 31};
    LaneCodes at = codes(0);
    at.thr = -2;    // the monitor decides 1 on every firing

    // find where the latch output changes, then place the capture edge on it
    LaneModel probe(c, cursor_taps(), settings);
    for (int i = 0; i < 4; ++i) probe.cycle(at);
    const double change_ps = probe.firings().back().instant * 1e12 + 25;
    const double edge_ps = probe.capture_instant(7) * 1e12;
    const double shift = std::fmod(change_ps - edge_ps + 6400.0, 640.0);

    for (double offset : {0.0, 100.0}) {
        LaneSettings placed = settings;
        placed.timing.word_delay_ps += shift + offset;
        LaneModel lane(c, cursor_taps(), placed);
        std::set<int> seen;
        for (int i = 0; i < 200; ++i) {
            const LaneCycle out = lane.cycle(at);
            if (i > 4) seen.insert({out.monitor[0], out.monitor[1]});
        }
        BOOST_TEST_INFO("capture " << offset << " ps after the change");
        BOOST_TEST(seen.size() == (offset == 0.0 ? 2u : 1u));
    }
}

BOOST_AUTO_TEST_CASE(stuck_monitor_and_seeds) {
    const Characterisation c = hand_made();
    LaneSettings settings = quiet();
    settings.faults.stuck_monitor = 1;
    LaneModel stuck(c, cursor_taps(), settings);
    LaneCodes at = codes();
    at.thr = 31;
    for (int i = 0; i < 6; ++i) {
        const LaneCycle out = stuck.cycle(at);
        BOOST_TEST(out.monitor[1] == 1);
    }

    // sampled on the crossing, where noise and jitter decide
    LaneSettings noisy;
    noisy.timing.data_clock_ps = kAlignedClockPs + 40;
    noisy.seed = 4;
    LaneModel a(c, cursor_taps(), noisy), b(c, cursor_taps(), noisy);
    noisy.seed = 5;
    LaneModel other(c, cursor_taps(), noisy);
    BOOST_TEST(a.slicer_offsets_mv()[0] == b.slicer_offsets_mv()[0]);
    BOOST_TEST(a.slicer_offsets_mv()[0] != other.slicer_offsets_mv()[0]);
    bool differ = false;
    for (int i = 0; i < 50; ++i) {
        const LaneCycle x = a.cycle(codes()), y = b.cycle(codes()), z = other.cycle(codes());
        BOOST_TEST((x.data == y.data && x.monitor == y.monitor));
        differ = differ || x.data != z.data;
    }
    BOOST_TEST(differ);
}

BOOST_AUTO_TEST_CASE(uncharacterised_spacing) {
    const Characterisation c = hand_made();
    LaneModel lane(c, cursor_taps(), quiet());
    LaneCodes at = codes();
    at.dly = 20;
    BOOST_CHECK_NO_THROW(lane.cycle(at));
    at.w[2] = 3;
    BOOST_CHECK_THROW(lane.cycle(at), std::runtime_error);
}
