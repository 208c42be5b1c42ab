// ============================================================================
// channel_taps.cpp  tap responses carried through a channel
// ============================================================================
#include "channel_taps.hpp"

#include <unsupported/Eigen/FFT>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace hairline {

namespace {

constexpr double kMetresPerInch = 0.0254;
constexpr double kBand = 100e9;          // the ratio is cut here
constexpr double kWrapGuard = 4e-9;      // dispersion tail kept clear of the wrap
constexpr double kDcProbe = 1e3;         // both paths block DC, so the ratio is taken here
constexpr double kKeptAfterDelay = 3e-9;

std::size_t fft_size(double span, double dt) {
    std::size_t n = 1024;
    while (static_cast<double>(n) * dt < span) n *= 2;
    return n;
}

}  // namespace

ChannelModel channel_for(const std::string& spec) {
    if (spec == "long") return channel_model(Channel::long_trace);
    if (spec == "short") return channel_model(Channel::short_trace);
    if (spec.rfind("fr4:", 0) == 0) {
        const double inches = parse_number(spec.substr(4), "channel " + spec);
        if (!(inches >= 0 && inches <= 60)) throw std::runtime_error("channel " + spec + ": length must lie in 0 to 60 inches");
        ChannelModel model = channel_model(Channel::long_trace);
        model.line.length = inches * kMetresPerInch;
        return model;
    }
    throw std::runtime_error("unknown channel '" + spec + "' (long, short or fr4:INCHES)");
}

std::string channel_label(const std::string& spec) {
    if (spec.rfind("fr4:", 0) != 0) return spec;
    char text[32];
    std::snprintf(text, sizeof text, "fr4_%g", parse_number(spec.substr(4), "channel " + spec));
    return text;
}

ChannelModel direct_path(const ChannelModel& model) {
    ChannelModel direct = model;
    direct.line.length = 0;
    direct.connector.inductance = 0;
    direct.connector.capacitance = 0;
    return direct;
}

double response_length(const ChannelModel& channel) {
    return bulk_delay(channel) + kKeptAfterDelay;
}

// ----------------------------------------------------------------------------
// Channel applied to a recorded response
// ----------------------------------------------------------------------------
TapResponse through_channel(const TapRecord& record, const ChannelModel& channel, double tx_scale,
                            double length) {
    if (record.sum.empty() || !(record.dt > 0) || record.start > 0)
        throw std::runtime_error("through_channel: empty record or record starting after the pulse");
    if (!(tx_scale > 0) || !(length > 0)) throw std::runtime_error("through_channel: bad tx_scale or length");

    const double dt = record.dt;
    const auto lead = static_cast<std::size_t>(std::llround(-record.start / dt));
    const double recorded = dt * static_cast<double>(record.sum.size());
    const std::size_t n = fft_size(recorded + length - record.start + kWrapGuard, dt);
    const ChannelModel direct = direct_path(channel);

    std::vector<double> samples(n, 0.0);
    std::copy(record.sum.begin(), record.sum.end(), samples.begin());

    Eigen::FFT<double> fft;
    fft.SetFlag(Eigen::FFT<double>::HalfSpectrum);
    std::vector<Complex> spectrum;
    fft.fwd(spectrum, samples);

    const double df = 1.0 / (static_cast<double>(n) * dt);
    for (std::size_t k = 0; k < spectrum.size(); ++k) {
        const double f = k == 0 ? kDcProbe : static_cast<double>(k) * df;
        if (f > kBand) {
            spectrum[k] = 0.0;
            continue;
        }
        const Complex ratio = full_path(channel, f) / full_path(direct, f);
        spectrum[k] *= k == 0 ? Complex(ratio.real()) : ratio;
    }
    spectrum.back() = spectrum.back().real();

    std::vector<double> filtered;
    fft.inv(filtered, spectrum, static_cast<Eigen::Index>(n));

    TapResponse response;
    response.dt = dt;
    const auto points = static_cast<std::size_t>(std::floor(length / dt));
    response.volts.resize(points);
    for (std::size_t i = 0; i < points; ++i) response.volts[i] = filtered[lead + i] / tx_scale;
    return response;
}

double pad_peak_ratio(const TapRecord& record, const ChannelModel& channel, double tx_scale, double ui) {
    const double length = record.span();
    const auto expected =
        pulse_response(direct_path(channel), ui, kTxFullAmplitude * tx_scale, record.dt, length);
    double recorded_peak = 0, expected_peak = 0;
    for (double v : record.pad) recorded_peak = std::max(recorded_peak, std::abs(v));
    for (double v : expected) expected_peak = std::max(expected_peak, std::abs(v));
    if (!(expected_peak > 0)) throw std::runtime_error("pad_peak_ratio: no expected pad response");
    return recorded_peak / expected_peak;
}

ChannelTaps channel_taps(const Characterisation& characterisation, const ChannelModel& channel,
                         double length) {
    ChannelTaps taps;
    for (const auto& [dly, records] : characterisation.taps)
        for (int k = 0; k < kTaps; ++k)
            taps[dly][k] = through_channel(records[k], channel, characterisation.params.tx_scale, length);
    return taps;
}

}  // namespace hairline
