// ============================================================================
// channel.hpp  backplane channels, receive path and pulse response
// ============================================================================
#pragma once

#include "abcd.hpp"
#include "line.hpp"
#include "rational_fit.hpp"

#include <string>
#include <vector>

namespace hairline {

enum class Channel { long_trace, short_trace };

Channel channel_from_name(const std::string& name);   // "long" or "short"
std::string channel_name(Channel channel);

// ----------------------------------------------------------------------------
// Model parameters (one side of the pair, odd mode)
// ----------------------------------------------------------------------------
struct ConnectorParameters {
    double inductance   = 0.5e-9;    // series, H
    double capacitance  = 0.1e-12;   // each shunt arm of the pi, F
};

struct PathParameters {
    double source_resistance     = 50.0;       // ohm
    double tx_pad                = 200e-15;    // F
    double coupling_capacitance  = 220e-12;    // F
    double rx_termination        = 50.0;       // ohm to AC ground
    double rx_pad                = 200e-15;    // F
    double rx_input              = 20e-15;     // F
};

struct ChannelModel {
    Channel channel = Channel::long_trace;
    LineParameters line;
    ConnectorParameters connector;
    PathParameters path;
    double loss_scale = 1.0;           // fitted factor on skin resistance and tan_delta
};

constexpr double port_impedance  = 50.0;     // ohm
constexpr double loss_frequency  = 6.25e9;   // Hz

// Channel with its line loss fitted to the target insertion loss
ChannelModel channel_model(Channel channel, double rx_input = 20e-15);
double target_loss_db(Channel channel);

// ----------------------------------------------------------------------------
// Frequency responses
// ----------------------------------------------------------------------------
// Connector, line, connector between 50 ohm ports
Complex channel_s21(const ChannelModel& model, double frequency);

// V(rx pad) / V(tx Thevenin) through pads, channel and coupling capacitor
Complex full_path(const ChannelModel& model, double frequency);

std::vector<Complex> channel_s21(Channel channel, const std::vector<double>& frequencies);
std::vector<Complex> full_path(Channel channel, const std::vector<double>& frequencies,
                               double rx_input = 20e-15);

// ----------------------------------------------------------------------------
// Pulse response
// ----------------------------------------------------------------------------
// Differential volts at the rx pads for a tx Thevenin pulse of amplitude_vdiff,
// ui wide at 50% with linear edges. Sample k is at t = k dt, with t = 0 where
// the tx pulse starts to rise, for k < round(length_s / dt).
std::vector<double> pulse_response(const ChannelModel& model, double ui,
                                   double amplitude_vdiff, double dt, double length_s,
                                   double edge = 20e-12);
std::vector<double> pulse_response(Channel channel, double ui, double amplitude_vdiff,
                                   double dt, double length_s, double rx_input = 20e-15,
                                   double edge = 20e-12);

// ----------------------------------------------------------------------------
// Rational fit of the channel S21 for circuit simulation
// ----------------------------------------------------------------------------
struct ChannelFit {
    RationalModel model;        // S21(f) exp(j 2 pi f bulk_delay)
    double bulk_delay  = 0.0;   // s
    double band        = 0.0;   // Hz, upper end of the error check
    double max_error   = 0.0;   // max |fit - S21 exp(jwT)| over 0 to band
    double dc_error    = 0.0;

    Complex s21(double frequency) const;   // fit with the delay put back
};

double bulk_delay(const ChannelModel& model);
ChannelFit fit_channel(const ChannelModel& model);

}  // namespace hairline
