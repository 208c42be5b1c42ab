// ============================================================================
// test_channel.cpp  unit tests of the channel model
// ============================================================================
#define BOOST_TEST_MODULE channel
#include <boost/test/included/unit_test.hpp>

#include "channel.hpp"
#include "spice_model.hpp"

#include <algorithm>
#include <cmath>

using namespace hairline;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr Complex j{0.0, 1.0};

double loss_db(const ChannelModel& model)
{
    return -20.0 * std::log10(std::abs(channel_s21(model, loss_frequency)));
}

}  // namespace

// ----------------------------------------------------------------------------
// ABCD cascade
// ----------------------------------------------------------------------------
BOOST_AUTO_TEST_CASE(series_then_shunt_resistor_is_a_divider)
{
    const Abcd divider = Abcd::series(30.0) * Abcd::shunt(1.0 / 70.0);
    BOOST_TEST(std::abs(divider.open_voltage_gain() - 0.7) < 1e-15);

    // Swapped order: the shunt arm sits across the source and divides nothing
    const Abcd swapped = Abcd::shunt(1.0 / 70.0) * Abcd::series(30.0);
    BOOST_TEST(std::abs(swapped.open_voltage_gain() - 1.0) < 1e-15);

    // 50 ohm ports around a series 50 ohm: S21 = 2 * 50 / 150
    BOOST_TEST(std::abs(Abcd::series(50.0).s21(50.0) - 2.0 / 3.0) < 1e-15);
}

// ----------------------------------------------------------------------------
// Line
// ----------------------------------------------------------------------------
BOOST_AUTO_TEST_CASE(lossless_matched_line_is_a_pure_delay)
{
    LineParameters p;
    p.length      = 0.5;
    p.inductance  = 50.0 * 6.67e-9;
    p.capacitance = 6.67e-9 / 50.0;
    const Line line(p);
    const double delay = p.length * std::sqrt(p.inductance * p.capacitance);
    BOOST_TEST(std::abs(delay - 3.335e-9) < 1e-15);

    for (double f : {1e6, 1e9, 6.25e9, 20e9, 40e9}) {
        const Complex s21 = line.abcd(f).s21(50.0);
        BOOST_TEST(std::abs(line.characteristic_impedance(f) - 50.0) < 1e-9);
        BOOST_TEST(std::abs(std::abs(s21) - 1.0) < 1e-12);
        BOOST_TEST(std::abs(s21 * std::exp(j * 2.0 * pi * f * delay) - 1.0) < 1e-9);
    }
}

BOOST_AUTO_TEST_CASE(dielectric_loss_follows_tan_delta)
{
    LineParameters p;
    p.inductance  = 50.0 * 6.67e-9;
    p.capacitance = 6.67e-9 / 50.0;
    p.tan_delta   = 0.02;
    const Line line(p);

    // G / (wC) is tan_delta at every frequency, and C is exact at fref
    for (double f : {1e8, 1e9, 1e10}) {
        const Complex y = line.shunt_admittance(f);
        BOOST_TEST(std::abs(y.real() / y.imag() - 0.02) < 1e-12);
    }
    BOOST_TEST(std::abs(line.capacitance(1e9) / p.capacitance - 1.0) < 1e-12);
    BOOST_TEST(line.capacitance(1e8) > line.capacitance(1e10));
}

// ----------------------------------------------------------------------------
// Fitted channels
// ----------------------------------------------------------------------------
BOOST_AUTO_TEST_CASE(long_channel_loses_16_db_at_6g25)
{
    BOOST_TEST(std::abs(loss_db(channel_model(Channel::long_trace)) - 16.0) <= 0.05);
}

BOOST_AUTO_TEST_CASE(short_channel_loses_7_db_at_6g25)
{
    BOOST_TEST(std::abs(loss_db(channel_model(Channel::short_trace)) - 7.0) <= 0.05);
}

BOOST_AUTO_TEST_CASE(longer_channel_has_more_loss_at_every_frequency)
{
    const ChannelModel longer = channel_model(Channel::long_trace);
    const ChannelModel shorter = channel_model(Channel::short_trace);
    for (double f = 100e6; f <= 20e9; f += 100e6)
        BOOST_TEST(std::abs(channel_s21(longer, f)) < std::abs(channel_s21(shorter, f)));
}

// ----------------------------------------------------------------------------
// Rational fit
// ----------------------------------------------------------------------------
BOOST_AUTO_TEST_CASE(vector_fit_recovers_a_known_model)
{
    RationalModel known;
    known.poles    = {{-2e9, 0.0}, {-8e9, 0.0}, {-1e9, 2 * pi * 5e9}, {-3e9, 2 * pi * 15e9}};
    known.residues = {{1e9, 0.0}, {-3e9, 0.0}, {3e8, 1e8}, {-2e8, 5e8}};

    std::vector<double> frequencies;
    std::vector<Complex> response;
    for (int k = 0; k <= 300; ++k) {
        frequencies.push_back(k * 100e6);
        response.push_back(known.at_frequency(frequencies.back()));
    }

    VectorFitOptions options;
    options.starting_pairs = 3;
    const RationalModel fitted = vector_fit(frequencies, response, options);
    BOOST_TEST(fitted.order() == 6);

    for (const Complex p : known.poles) {
        double nearest = 1e300;
        for (const Complex q : fitted.poles)
            nearest = std::min(nearest, std::abs(p - q) / std::abs(p));
        BOOST_TEST(nearest < 1e-6);
    }
    for (double f = 55e6; f < 30e9; f += 310e6)
        BOOST_TEST(std::abs(fitted.at_frequency(f) - known.at_frequency(f)) < 1e-8);
}

BOOST_AUTO_TEST_CASE(channel_fit_stays_inside_its_bound)
{
    for (Channel channel : {Channel::long_trace, Channel::short_trace}) {
        const ChannelModel model = channel_model(channel);
        const ChannelFit fit = fit_channel(model);

        BOOST_TEST(fit.max_error < 0.01);
        BOOST_TEST(fit.dc_error < 1e-9);
        for (const Complex p : fit.model.poles)
            BOOST_TEST(p.real() < 0.0);

        // Off the grid that the fit reports on
        double worst = 0.0;
        for (double f = 3.7e6; f <= 40e9; f += 7.3e6)
            worst = std::max(worst, std::abs(fit.s21(f) - channel_s21(model, f)));
        BOOST_TEST(worst < 0.01);

        BOOST_TEST(fit.bulk_delay > 0.0);
        BOOST_TEST(spice_subckt(fit, "x").find("td=") != std::string::npos);
    }
}

// ----------------------------------------------------------------------------
// Pulse response
// ----------------------------------------------------------------------------
BOOST_AUTO_TEST_CASE(bare_divider_returns_the_trapezoid_in_absolute_time)
{
    // No line, connectors or pads: the rx pad sees half the Thevenin pulse
    ChannelModel model;
    model.connector = {0.0, 0.0};
    model.path.tx_pad = 0.0;
    model.path.rx_pad = 0.0;
    model.path.rx_input = 0.0;
    model.path.coupling_capacitance = 2e-9;

    const double dt = 2e-12;
    const std::vector<double> y = pulse_response(model, 80e-12, 0.6, dt, 400e-12, 20e-12);
    BOOST_TEST(y.size() == 200u);

    auto trapezoid = [](double t) {
        if (t <= 0.0 || t >= 100e-12)
            return 0.0;
        if (t < 20e-12)
            return 0.3 * t / 20e-12;
        if (t > 80e-12)
            return 0.3 * (100e-12 - t) / 20e-12;
        return 0.3;
    };
    for (std::size_t k = 0; k < y.size(); ++k)
        BOOST_TEST(std::abs(y[k] - trapezoid(k * dt)) < 6e-3);
    BOOST_TEST(std::abs(y[25] - 0.3) < 1e-3);
}

BOOST_AUTO_TEST_CASE(pulse_response_starts_after_the_bulk_delay)
{
    for (Channel channel : {Channel::long_trace, Channel::short_trace}) {
        const ChannelModel model = channel_model(channel);
        const double delay = bulk_delay(model);
        const double dt = 1e-12;
        const std::vector<double> y = pulse_response(model, 80e-12, 0.6, dt, 10e-9);

        const auto peak = std::max_element(y.begin(), y.end());
        const double peak_time = (peak - y.begin()) * dt;
        BOOST_TEST(peak_time > delay);
        BOOST_TEST(peak_time < delay + 500e-12);

        double early = 0.0;
        for (std::size_t k = 0; k * dt < 0.9 * delay; ++k)
            early = std::max(early, std::abs(y[k]));
        BOOST_TEST(early < 1e-3 * *peak);

        // Linear in the amplitude, sign included
        const std::vector<double> inverted = pulse_response(model, 80e-12, -1.2, dt, 10e-9);
        BOOST_TEST(std::abs(inverted[peak - y.begin()] + 2.0 * *peak) < 1e-9);
    }
}
