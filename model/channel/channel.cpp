// ============================================================================
// channel.cpp  backplane channels, receive path and pulse response
// ============================================================================
#include "channel.hpp"

#include <unsupported/Eigen/FFT>

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace hairline {

namespace {

constexpr double pi              = 3.14159265358979323846;
constexpr double speed_of_light  = 299792458.0;
constexpr double metres_per_inch = 0.0254;
constexpr Complex j{0.0, 1.0};

// ----------------------------------------------------------------------------
// FR-4 stripline, one side of a 100 ohm pair
// ----------------------------------------------------------------------------
constexpr double effective_permittivity = 4.0;       // at 1 GHz
constexpr double dc_resistance_per_inch = 0.20;      // ohm/in
constexpr double skin_resistance_per_inch = 30e-6;   // ohm/(in sqrt(Hz)) at scale 1
constexpr double base_tan_delta = 0.02;              // at scale 1

constexpr double long_length_inch  = 20.0;
constexpr double short_length_inch = 8.0;
constexpr double long_loss_db      = 16.0;
constexpr double short_loss_db     = 7.0;

// Above this line attenuation (about 2600 dB) the response is zero
constexpr double opaque_nepers = 300.0;

LineParameters fr4_line(double length_inch, double loss_scale)
{
    const double delay_per_metre = std::sqrt(effective_permittivity) / speed_of_light;

    LineParameters line;
    line.length              = length_inch * metres_per_inch;
    line.dc_resistance       = dc_resistance_per_inch / metres_per_inch;
    line.skin_resistance     = loss_scale * skin_resistance_per_inch / metres_per_inch;
    line.inductance          = port_impedance * delay_per_metre;
    line.capacitance         = delay_per_metre / port_impedance;
    line.tan_delta           = loss_scale * base_tan_delta;
    line.reference_frequency = 1e9;
    return line;
}

// The connector is a matched pi section. The circuit model of the channel is
// one-way, so an impedance step here would leave echoes that it cannot show.
Abcd connector_abcd(const ConnectorParameters& connector, double frequency)
{
    const double omega = 2.0 * pi * frequency;
    const Abcd arm = Abcd::shunt(j * omega * connector.capacitance);
    return arm * Abcd::series(j * omega * connector.inductance) * arm;
}

bool opaque(const ChannelModel& model, double frequency)
{
    const Line line(model.line);
    return line.propagation(frequency).real() * model.line.length > opaque_nepers;
}

Abcd channel_abcd(const ChannelModel& model, double frequency)
{
    const Abcd connector = connector_abcd(model.connector, frequency);
    return connector * Line(model.line).abcd(frequency) * connector;
}

double loss_db(const ChannelModel& model)
{
    return -20.0 * std::log10(std::abs(channel_s21(model, loss_frequency)));
}

double sinc(double x)
{
    return x == 0.0 ? 1.0 : std::sin(pi * x) / (pi * x);
}

// Spectrum of a trapezoid that starts at t = 0 (volt seconds)
Complex pulse_spectrum(double frequency, double ui, double amplitude, double edge)
{
    return amplitude * ui * sinc(frequency * ui) * sinc(frequency * edge)
         * std::exp(-j * pi * frequency * (ui + edge));
}

}  // namespace

Channel channel_from_name(const std::string& name)
{
    if (name == "long")
        return Channel::long_trace;
    if (name == "short")
        return Channel::short_trace;
    throw std::invalid_argument("unknown channel '" + name + "' (long or short)");
}

std::string channel_name(Channel channel)
{
    return channel == Channel::long_trace ? "long" : "short";
}

double target_loss_db(Channel channel)
{
    return channel == Channel::long_trace ? long_loss_db : short_loss_db;
}

// ----------------------------------------------------------------------------
// Loss fit
// ----------------------------------------------------------------------------
// Skin resistance and tan_delta keep their ratio and share one scale, found by
// bisection on the insertion loss at 6.25 GHz.
ChannelModel channel_model(Channel channel, double rx_input)
{
    const double length_inch =
        channel == Channel::long_trace ? long_length_inch : short_length_inch;
    const double target = target_loss_db(channel);

    ChannelModel model;
    model.channel = channel;
    model.path.rx_input = rx_input;

    double low = 0.01;
    double high = 10.0;
    for (int step = 0; step < 100 && high - low > 1e-10; ++step) {
        model.loss_scale = 0.5 * (low + high);
        model.line = fr4_line(length_inch, model.loss_scale);
        if (loss_db(model) < target)
            low = model.loss_scale;
        else
            high = model.loss_scale;
    }
    model.loss_scale = 0.5 * (low + high);
    model.line = fr4_line(length_inch, model.loss_scale);
    return model;
}

// ----------------------------------------------------------------------------
// Frequency responses
// ----------------------------------------------------------------------------
Complex channel_s21(const ChannelModel& model, double frequency)
{
    if (opaque(model, frequency))
        return 0.0;
    return channel_abcd(model, frequency).s21(port_impedance);
}

Complex full_path(const ChannelModel& model, double frequency)
{
    if (frequency <= 0.0 || opaque(model, frequency))
        return 0.0;

    const PathParameters& path = model.path;
    const double omega = 2.0 * pi * frequency;

    const Abcd source     = Abcd::series(path.source_resistance);
    const Abcd tx_pad     = Abcd::shunt(j * omega * path.tx_pad);
    const Abcd coupling   = Abcd::series(1.0 / (j * omega * path.coupling_capacitance));
    const Abcd rx_load    = Abcd::shunt(1.0 / path.rx_termination
                                        + j * omega * (path.rx_pad + path.rx_input));

    const Abcd chain = source * tx_pad * channel_abcd(model, frequency) * coupling * rx_load;
    return chain.open_voltage_gain();
}

std::vector<Complex> channel_s21(Channel channel, const std::vector<double>& frequencies)
{
    const ChannelModel model = channel_model(channel);
    std::vector<Complex> response;
    response.reserve(frequencies.size());
    for (double f : frequencies)
        response.push_back(channel_s21(model, f));
    return response;
}

std::vector<Complex> full_path(Channel channel, const std::vector<double>& frequencies,
                               double rx_input)
{
    const ChannelModel model = channel_model(channel, rx_input);
    std::vector<Complex> response;
    response.reserve(frequencies.size());
    for (double f : frequencies)
        response.push_back(full_path(model, f));
    return response;
}

// ----------------------------------------------------------------------------
// Pulse response
// ----------------------------------------------------------------------------
std::vector<double> pulse_response(const ChannelModel& model, double ui,
                                   double amplitude_vdiff, double dt, double length_s,
                                   double edge)
{
    if (ui <= 0.0 || dt <= 0.0 || length_s < dt || edge < 0.0 || edge > ui)
        throw std::invalid_argument("pulse_response: bad ui, edge, dt or length");

    // The record runs 20 coupling time constants or more, so the slow tail
    // has died out before it wraps round.
    const PathParameters& path = model.path;
    const double coupling_tau =
        path.coupling_capacitance * (path.source_resistance + path.rx_termination);
    const double record = std::max(length_s, 20.0 * coupling_tau);
    std::size_t n = 1024;
    while (static_cast<double>(n) * dt < record)
        n *= 2;

    const double df = 1.0 / (static_cast<double>(n) * dt);
    std::vector<Complex> spectrum(n / 2 + 1);
    for (std::size_t k = 0; k < spectrum.size(); ++k) {
        const double f = static_cast<double>(k) * df;
        spectrum[k] = full_path(model, f) * pulse_spectrum(f, ui, amplitude_vdiff, edge);
    }
    spectrum.back() = spectrum.back().real();

    Eigen::FFT<double> fft;
    fft.SetFlag(Eigen::FFT<double>::HalfSpectrum);
    std::vector<double> samples;
    fft.inv(samples, spectrum, static_cast<Eigen::Index>(n));

    const auto count = static_cast<std::size_t>(std::llround(length_s / dt));
    samples.resize(count);
    for (double& v : samples)
        v /= dt;
    return samples;
}

std::vector<double> pulse_response(Channel channel, double ui, double amplitude_vdiff,
                                   double dt, double length_s, double rx_input,
                                   double edge)
{
    return pulse_response(channel_model(channel, rx_input), ui, amplitude_vdiff, dt,
                          length_s, edge);
}

// ----------------------------------------------------------------------------
// Rational fit
// ----------------------------------------------------------------------------
// T is 2% short of the smallest group delay up to 40 GHz. Taking out the whole
// group delay leaves a response that starts slightly before t = 0, which no
// stable rational model can follow.
double bulk_delay(const ChannelModel& model)
{
    constexpr double step = 10e6;
    constexpr double top = 40e9;

    double smallest = 1.0;
    Complex previous = channel_s21(model, step);
    for (double f = 2.0 * step; f <= top + 0.5 * step; f += step) {
        const Complex current = channel_s21(model, f);
        const double group_delay = -std::arg(current / previous) / (2.0 * pi * step);
        smallest = std::min(smallest, group_delay);
        previous = current;
    }
    return 0.98 * smallest;
}

Complex ChannelFit::s21(double frequency) const
{
    return model.at_frequency(frequency) * std::exp(-j * 2.0 * pi * frequency * bulk_delay);
}

ChannelFit fit_channel(const ChannelModel& model)
{
    ChannelFit fit;
    fit.bulk_delay = bulk_delay(model);
    fit.band = 40e9;

    auto delay_free = [&](double f) {
        return channel_s21(model, f) * std::exp(j * 2.0 * pi * f * fit.bulk_delay);
    };

    // Samples: DC, log spaced to 100 MHz, linear to 60 GHz
    std::vector<double> frequencies{0.0};
    for (int k = 0; k < 40; ++k)
        frequencies.push_back(1e5 * std::pow(1e3, k / 40.0));
    for (int k = 0; k < 600; ++k)
        frequencies.push_back(100e6 + k * (60e9 - 100e6) / 599.0);

    std::vector<Complex> response;
    for (double f : frequencies)
        response.push_back(delay_free(f));

    fit.model = vector_fit(frequencies, response);

    for (double f = 0.0; f <= fit.band + 1.0; f += 10e6)
        fit.max_error = std::max(fit.max_error, std::abs(fit.model.at_frequency(f) - delay_free(f)));
    fit.dc_error = std::abs(fit.model.at_frequency(0.0) - response.front());
    return fit;
}

}  // namespace hairline
