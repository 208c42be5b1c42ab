// ============================================================================
// spice_model.hpp  ngspice subcircuit of a fitted channel
// ============================================================================
#pragma once

#include "channel.hpp"

#include <string>

namespace hairline {

// Subcircuit NAME with ports in and out, one side of the pair
std::string spice_subckt(const ChannelFit& fit, const std::string& name);

// channel_long or channel_short, fitted from the channel's own model
std::string spice_subckt(Channel channel);
std::string subckt_name(Channel channel);

}  // namespace hairline
