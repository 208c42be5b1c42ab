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

#include <unistd.h>

using namespace hairline;
namespace fs = std::filesystem;
namespace tt = boost::test_tools;

namespace {

const std::string kCase = HAIRLINE_CHAR_CASE;
constexpr double kPi = 3.14159265358979323846;

// The process id keeps parallel runs of the test out of each other's copies
fs::path scratch_folder(const std::string& name) {
    return fs::temp_directory_path() / ("hl_char_" + std::to_string(getpid()) + "_" + name);
}

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// Copy of a folder with one file edited, read back; it must throw naming `expected`
void expect_damage_in(const fs::path& source, const std::string& name, const std::string& file,
                      const std::function<std::string(const std::string&)>& edit, const std::string& expected) {
    const fs::path copy = scratch_folder(name);
    fs::remove_all(copy);
    fs::copy(source, copy);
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

void expect_damage(const std::string& name, const std::string& file,
                   const std::function<std::string(const std::string&)>& edit, const std::string& expected) {
    expect_damage_in(kCase, name, file, edit, expected);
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

// ----------------------------------------------------------------------------
// Large-signal runs
// ----------------------------------------------------------------------------
namespace {

constexpr double kSaturation[kTaps] = {0.30, 0.12, 0.09, 0.07};
constexpr double kKnee[kTaps] = {2.0, 3.0, 4.0, 5.0};
constexpr double kScales[] = {0.5, 0.75, 1.0};
constexpr int kLargeSpacing = 22;
constexpr int kRunBits = 7;

Compression law(int k) {
    Compression c;
    c.saturation = kSaturation[k];
    c.knee = kKnee[k];
    return c;
}

// Summing node as a differential around 0.55 V, pads at zero, 1 ps steps
void write_run(const std::string& path, double t_first, const std::vector<double>& sum) {
    std::ofstream out(path);
    out << "Title: large-signal run\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        << "No. Variables: 5\nNo. Points: " << sum.size() + 1 << "\nVariables:\n"
        << "\t0\ttime\ttime\n\t1\tv(sum_p)\tvoltage\n\t2\tv(sum_n)\tvoltage\n"
        << "\t3\tv(pad_p)\tvoltage\n\t4\tv(pad_n)\tvoltage\nValues:\n";
    out.precision(12);
    out << " 0\t0\n\t0.55\n\t0.55\n\t0\n\t0\n";
    for (std::size_t i = 0; i < sum.size(); ++i)
        out << ' ' << i + 1 << '\t' << t_first + static_cast<double>(i) * 1e-12 << "\n\t" << 0.55 + 0.5 * sum[i]
            << "\n\t" << 0.55 - 0.5 * sum[i] << "\n\t0\n\t0\n";
}

// The case with runs at three amplitudes, each tap compressed by law(k) and
// cut 250 ps after the run as the bench does
fs::path large_case(const std::string& name) {
    const fs::path copy = scratch_folder(name);
    fs::remove_all(copy);
    fs::copy(kCase, copy);
    const Characterisation c = read_characterisation(kCase);
    const std::size_t kept = static_cast<std::size_t>(40 + kRunBits * 80 + 250);
    for (int k = 0; k < kTaps; ++k)
        for (double scale : kScales) {
            const TapRecord& small = c.records(kLargeSpacing)[k];
            std::vector<double> run = run_prediction(small, scale / c.params.tx_scale, kRunBits, c.ui());
            run.resize(kept);
            for (double& v : run) v = law(k)(v);
            write_run((copy / ("large_a" + std::to_string(std::lround(100 * scale)) + "_k" + std::to_string(k) + ".raw")).string(),
                      c.params.tx_start_ps * 1e-12 + small.start, run);
        }
    std::ofstream(copy / "params.txt", std::ios::app)
        << "large_spacing = " << kLargeSpacing << "\nlarge_tx_scales = 0.5, 0.75, 1\nlarge_run_bits = " << kRunBits << "\n";
    return copy;
}

}  // namespace

BOOST_AUTO_TEST_CASE(run_prediction_adds_shifted_records) {
    TapRecord record;
    record.start = -40e-12;
    record.sum.assign(400, 0.0);
    record.sum[50] = 1.0;
    record.sum[60] = -0.5;
    const auto run = run_prediction(record, 4.0, 3, 80e-12);
    BOOST_TEST(run.size() == record.sum.size());
    for (std::size_t i : {50u, 130u, 210u}) BOOST_TEST(run[i] == 4.0);
    for (std::size_t i : {60u, 140u, 220u}) BOOST_TEST(run[i] == -2.0);
    BOOST_TEST(run[290] == 0.0);
    BOOST_CHECK_THROW(run_prediction(record, 4.0, 0, 80e-12), std::runtime_error);
    BOOST_CHECK_THROW(run_prediction(record, 4.0, 3, 80.5e-12), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(settled_levels_skip_the_edges) {
    // trapezoid: 100 samples up, 300 flat at 0.2, 100 down; the run at 0.8 of it
    std::vector<double> prediction;
    for (int i = 0; i < 100; ++i) prediction.push_back(0.002 * i);
    prediction.insert(prediction.end(), 300, 0.2);
    for (int i = 100; i > 0; --i) prediction.push_back(0.002 * i);
    std::vector<double> recorded(prediction);
    for (double& v : recorded) v *= 0.8;
    const auto levels = settled_levels(prediction, recorded);
    BOOST_TEST(levels[0] == 0.2, tt::tolerance(0.01));
    BOOST_TEST(levels[1] == 0.8 * levels[0], tt::tolerance(1e-12));

    // a record that stops early is read only as far as it goes
    recorded.resize(300);
    const auto short_levels = settled_levels(prediction, recorded);
    BOOST_TEST(short_levels[1] == 0.8 * short_levels[0], tt::tolerance(1e-12));
}

BOOST_AUTO_TEST_CASE(fit_recovers_a_known_law) {
    for (double knee : {1.5, 3.0, 6.0}) {
        Compression truth;
        truth.saturation = 0.08;
        truth.knee = knee;
        const std::vector<double> linear{0.04, 0.06, 0.08, 0.1};
        std::vector<double> recorded;
        for (double v : linear) recorded.push_back(truth(v));
        const CompressionFit fit = fit_compression(linear, recorded);
        BOOST_TEST_INFO("knee " << knee);
        BOOST_TEST(fit.law.saturation == 0.08, tt::tolerance(0.01));
        BOOST_TEST(fit.law.knee == knee, tt::tolerance(0.02));
        BOOST_TEST(fit.rms < 1e-5);
    }

    // levels that do not compress give a linear law
    const CompressionFit flat = fit_compression({0.04, 0.08}, {0.04, 0.08});
    BOOST_TEST(flat.law.linear());
    BOOST_CHECK_THROW(fit_compression({0.04}, {0.04}), std::runtime_error);
    BOOST_CHECK_THROW(fit_compression({0.04, -0.08}, {0.04, 0.08}), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(reads_the_large_signal_runs) {
    const Characterisation linear = read_characterisation(kCase);
    BOOST_TEST(linear.large.spacing == -1);
    for (int k = 0; k < kTaps; ++k) BOOST_TEST(linear.compression[k].linear());

    const fs::path folder = large_case("large");
    const Characterisation c = read_characterisation(folder.string());
    BOOST_TEST(c.large.spacing == kLargeSpacing);
    BOOST_TEST(c.large.run_bits == kRunBits);
    BOOST_TEST(c.large.tx_scales == std::vector<double>({0.5, 0.75, 1.0}));
    for (int k = 0; k < kTaps; ++k) {
        BOOST_TEST_INFO("tap " << k);
        BOOST_TEST(c.large.records[k].size() == 3u);
        BOOST_TEST(c.compression[k].saturation == kSaturation[k], tt::tolerance(0.03));
        BOOST_TEST(c.compression[k].knee == kKnee[k], tt::tolerance(0.1));
        // the law reproduces the settled level at full amplitude
        const CompressionFit& fit = c.large.fits[k];
        BOOST_TEST(c.compression[k](fit.linear[2]) == fit.recorded[2], tt::tolerance(0.005));
        BOOST_TEST(fit.recorded[2] < fit.linear[2]);
    }
    fs::remove_all(folder);
}

BOOST_AUTO_TEST_CASE(damaged_large_signal_runs_fail) {
    const fs::path folder = large_case("large_source");
    auto damaged = [&](const std::string& name, const std::string& file,
                       const std::function<std::string(const std::string&)>& edit, const std::string& expected) {
        expect_damage_in(folder, name, file, edit, expected);
    };
    damaged("large_line_missing", "params.txt",
            [](const std::string& t) { return replace(t, "large_run_bits = 7\n", ""); }, "go together");
    damaged("large_spacing_unknown", "params.txt",
            [](const std::string& t) { return replace(t, "large_spacing = 22", "large_spacing = 23"); }, "not a characterised spacing");
    damaged("large_scale_small", "params.txt",
            [](const std::string& t) { return replace(t, "0.5, 0.75", "0.2, 0.75"); }, "large_tx_scales");
    damaged("large_one_scale", "params.txt",
            [](const std::string& t) { return replace(t, "0.5, 0.75, 1", "1"); }, "two or more");
    damaged("large_raw_missing", "large_a75_k2.raw", [](const std::string&) { return std::string(); }, "large_a75_k2.raw");
    fs::remove_all(folder);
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
