// ============================================================================
// test_characterisation.cpp  folder reader on the synthetic case
// ============================================================================
#define BOOST_TEST_MODULE characterisation
#include <boost/test/included/unit_test.hpp>

#include "channel_taps.hpp"
#include "characterisation.hpp"

#include <unsupported/Eigen/FFT>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

using namespace hairline;
namespace fs = std::filesystem;
namespace tt = boost::test_tools;

namespace {

const std::string kCase = HAIRLINE_CHAR_CASE;
constexpr double kPi = 3.14159265358979323846;

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// Copy of the case with one file edited, read back; it must throw naming `expected`
void expect_damage(const std::string& name, const std::string& file,
                   const std::function<std::string(const std::string&)>& edit, const std::string& expected) {
    const fs::path copy = fs::temp_directory_path() / ("hl_char_" + name);
    fs::remove_all(copy);
    fs::copy(kCase, copy);
    const std::string path = (copy / file).string();
    const std::string edited = edit(read_text(path));
    if (edited.empty()) fs::remove(path);
    else std::ofstream(path, std::ios::trunc) << edited;
    try {
        read_characterisation(copy.string());
        BOOST_ERROR(name + ": no error");
    } catch (const std::runtime_error& error) {
        BOOST_TEST_INFO(name + ": " + error.what());
        BOOST_TEST(std::string(error.what()).find(expected) != std::string::npos);
    }
    fs::remove_all(copy);
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    BOOST_TEST_REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

double peak_time(const TapResponse& r) {
    return static_cast<double>(std::max_element(r.volts.begin(), r.volts.end()) - r.volts.begin()) * r.dt;
}

}  // namespace

BOOST_AUTO_TEST_CASE(reads_the_synthetic_folder) {
    const Characterisation c = read_characterisation(kCase);
    BOOST_TEST(c.params.ui_ps == 80.0);
    BOOST_TEST(c.params.tx_scale == 0.25);
    BOOST_TEST(c.params.trim_lsb_mv == 3.9);
    BOOST_TEST(c.params.corner == "synthetic");
    BOOST_TEST(c.params.spacings == std::vector<int>({6, 22, 38, 54, 63}));
    BOOST_TEST(c.params.lines.at("thr_range_mv") == "148.8");
    BOOST_TEST(c.spacing_ps.at(38) == 29.0);
    BOOST_TEST(c.monitor.at(3, 5) == 107.9, tt::tolerance(1e-9));
    BOOST_TEST(c.weights.relative(2, -15) == -1.0, tt::tolerance(1e-12));
    BOOST_TEST(c.monitor_params.empty());
    BOOST_CHECK_THROW(c.records(16), std::runtime_error);

    const TapRecord& record = c.records(38)[0];
    BOOST_TEST(record.start == -40e-12, tt::tolerance(1e-9));
    BOOST_TEST(record.sum.front() == 0.0);
    BOOST_TEST(pad_peak_ratio(record, channel_for("long"), c.params.tx_scale, c.ui()) == 1.0, tt::tolerance(0.01));
}

// The synthetic tap k is the pad through two 15 GHz poles, delayed by
// 12 ps + k * spacing and scaled, so through the long channel it is the
// channel code's pulse through the same filter.
BOOST_AUTO_TEST_CASE(tap_through_channel_matches_the_known_filter) {
    const Characterisation c = read_characterisation(kCase);
    const ChannelModel channel = channel_for("long");
    const double length = response_length(channel);
    const ChannelTaps taps = channel_taps(c, channel, length);

    const double dt = 1e-12;
    const std::size_t n = 16384;
    std::vector<double> pulse = pulse_response(channel, c.ui(), kTxFullAmplitude, dt, static_cast<double>(n) * dt);
    Eigen::FFT<double> fft;
    fft.SetFlag(Eigen::FFT<double>::HalfSpectrum);
    std::vector<Complex> spectrum;
    fft.fwd(spectrum, pulse);

    const double gains[kTaps] = {0.36, 0.34, 0.33, 0.32};
    for (int k = 0; k < kTaps; ++k) {
        std::vector<Complex> filtered = spectrum;
        const double delay = 12e-12 + k * 29e-12;
        for (std::size_t i = 0; i < filtered.size(); ++i) {
            const double f = static_cast<double>(i) / (static_cast<double>(n) * dt);
            const Complex pole = 1.0 / (1.0 + Complex(0, f / 15e9));
            filtered[i] *= gains[k] * pole * pole * std::exp(Complex(0, -2 * kPi * f * delay));
        }
        filtered.back() = filtered.back().real();
        std::vector<double> expected;
        fft.inv(expected, filtered, static_cast<Eigen::Index>(n));

        // channel code time starts half an edge (10 ps) before the record's zero
        const TapResponse& q = taps.at(38)[k];
        double top = 0, error = 0;
        for (std::size_t i = 0; i < q.volts.size(); ++i) {
            const double want = expected[i + 10];
            top = std::max(top, std::abs(want));
            error = std::max(error, std::abs(q.volts[i] - want));
        }
        BOOST_TEST_INFO("tap " << k);
        BOOST_TEST(error < 0.01 * top);
    }
    BOOST_TEST(peak_time(taps.at(38)[1]) - peak_time(taps.at(38)[0]) == 29e-12, tt::tolerance(0.05));
    BOOST_TEST(peak_time(taps.at(6)[3]) - peak_time(taps.at(6)[0]) == 3 * 19.5e-12, tt::tolerance(0.05));
}

BOOST_AUTO_TEST_CASE(damaged_folders_fail) {
    expect_damage("no_scale", "params.txt",
                  [](const std::string& t) { return replace(t, "tx_scale            = 0.25\n", ""); }, "tx_scale");
    expect_damage("garbled_params", "params.txt",
                  [](const std::string& t) { return replace(t, "tx_scale            = 0.25", "tx_scale 0.25"); }, "unparsed line");
    expect_damage("bad_number", "params.txt",
                  [](const std::string& t) { return replace(t, "= 3.9", "= 3,9"); }, "trim_lsb_mv");
    expect_damage("monitor_line_missing", "monitor.txt",
                  [](const std::string& t) { return replace(t, "\n5 7 ", "\n# 5 7 "); }, "ph 5 fine 7");
    expect_damage("spacing_missing", "spacing.txt",
                  [](const std::string& t) { return replace(t, "54  35.5\n", ""); }, "spacing code 54");
    expect_damage("weights_missing", "weights.txt",
                  [](const std::string& t) { return replace(t, "3 15 0.36000\n", ""); }, "tap 3 code 15 missing");
    expect_damage("raw_missing", "tap_s22_k3.raw", [](const std::string&) { return std::string(); }, "tap_s22_k3.raw");
    expect_damage("raw_truncated", "tap_s54_k1.raw",
                  [](const std::string& t) { return t.substr(0, t.size() / 2); }, "tap_s54_k1.raw");
    expect_damage("raw_without_pad", "tap_s6_k0.raw",
                  [](const std::string& t) { return replace(t, "v(pad_p)", "v(pad_x)"); }, "pad_p");
}
