// ============================================================================
// channel_taps.hpp  tap responses carried through a channel
// ============================================================================
#pragma once

#include "channel.hpp"
#include "characterisation.hpp"
#include "ffe_model.hpp"

#include <array>
#include <map>
#include <string>

namespace hairline {

constexpr double kTxFullAmplitude = 0.6;   // V differential, Thevenin

// "long", "short" or "fr4:INCHES" (the long trace's line per inch, same connectors)
ChannelModel channel_for(const std::string& spec);
std::string channel_label(const std::string& spec);   // long, short, fr4_12.5

// The same path with the line and both connectors taken out
ChannelModel direct_path(const ChannelModel& model);

// q = IFFT[R(f) F_ch(f) / F_0(f)] / tx_scale for 0 <= t < length after the
// pulse start, F_0 being the direct path of the characterisation bench.
TapResponse through_channel(const TapRecord& record, const ChannelModel& channel, double tx_scale,
                            double length);

// Pad voltage that the direct bench should show for its pulse, on the
// record's grid, and the ratio of the recorded peak to it.
double pad_peak_ratio(const TapRecord& record, const ChannelModel& channel, double tx_scale, double ui);

// Every tap at every characterised spacing, through one channel
using ChannelTaps = std::map<int, std::array<TapResponse, kTaps>>;
ChannelTaps channel_taps(const Characterisation& characterisation, const ChannelModel& channel,
                         double length);

// Span kept after the pulse start: the channel's bulk delay plus 3 ns
double response_length(const ChannelModel& channel);

}  // namespace hairline
