// ============================================================================
// spice_model.cpp  ngspice subcircuit of a fitted channel
// ============================================================================
#include "spice_model.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>

namespace hairline {

namespace {

constexpr double state_capacitance = 1e-12;   // F

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.10e", value);
    return text;
}

std::string element(const std::string& name, const std::string& nodes, double value)
{
    char text[160];
    std::snprintf(text, sizeof text, "%-8s %-22s %s", name.c_str(), nodes.c_str(),
                  number(value).c_str());
    return text;
}

}  // namespace

std::string subckt_name(Channel channel) { return "channel_" + channel_name(channel); }

// Each real pole p is one RC state x = -p / (s - p) u with unity DC gain.
// Each pair p = a + jb is the state z = |p| u / (s - p) held as x1 = Re z and
// x2 = Im z, so x1' = a x1 - b x2 + |p| u and x2' = b x1 + a x2.
std::string spice_subckt(const ChannelFit& fit, const std::string& name)
{
    const RationalModel& model = fit.model;
    const double c = state_capacitance;
    std::ostringstream out;
    std::ostringstream output_terms;

    char summary[200];
    std::snprintf(summary, sizeof summary,
                  "* Order %d, bulk delay %.4e s, fit error %.2e up to %.0f GHz.\n",
                  model.order(), fit.bulk_delay, fit.max_error, fit.band / 1e9);

    out << "* " << std::string(76, '=') << "\n"
        << "* " << name << "  rational channel model with bulk delay\n"
        << "* " << std::string(76, '=') << "\n"
        << "* Written by hl_channel. Linear sources carry the fitted S21, and the\n"
        << "* ideal line behind them carries the bulk delay.\n"
        << summary << "\n"
        << ".subckt " << name << " in out\n"
        << element("rin", "in 0", port_impedance) << "\n";

    int state = 0;
    int term = 0;
    for (std::size_t k = 0; k < model.poles.size(); ++k) {
        const Complex p = model.poles[k];
        const Complex r = model.residues[k];
        const double g = -p.real() * c;

        if (p.imag() == 0.0) {
            const std::string x = "s" + std::to_string(++state);
            out << "\n* real pole " << number(p.real()) << " rad/s\n"
                << element("g" + x, "0 " + x + " in 0", g) << "\n"
                << element("r" + x, x + " 0", 1.0 / g) << "\n"
                << element("c" + x, x + " 0", c) << "\n";
            output_terms << element("go" + std::to_string(++term), "0 sum " + x + " 0",
                                    -r.real() / p.real())
                         << "\n";
            continue;
        }

        const double magnitude = std::abs(p);
        const double coupling = p.imag() * c;
        const std::string x1 = "s" + std::to_string(++state);
        const std::string x2 = "s" + std::to_string(++state);
        out << "\n* pole pair " << number(p.real()) << " +/- j" << number(p.imag())
            << " rad/s\n"
            << element("g" + x1, "0 " + x1 + " in 0", magnitude * c) << "\n"
            << element("gk" + x1, "0 " + x1 + " " + x2 + " 0", -coupling) << "\n"
            << element("r" + x1, x1 + " 0", 1.0 / g) << "\n"
            << element("c" + x1, x1 + " 0", c) << "\n"
            << element("gk" + x2, "0 " + x2 + " " + x1 + " 0", coupling) << "\n"
            << element("r" + x2, x2 + " 0", 1.0 / g) << "\n"
            << element("c" + x2, x2 + " 0", c) << "\n";
        const std::string real_term = "go" + std::to_string(++term);
        const std::string imaginary_term = "go" + std::to_string(++term);
        output_terms << element(real_term, "0 sum " + x1 + " 0", 2.0 * r.real() / magnitude)
                     << "\n"
                     << element(imaginary_term, "0 sum " + x2 + " 0",
                                -2.0 * r.imag() / magnitude)
                     << "\n";
    }
    if (model.direct != 0.0)
        output_terms << element("go" + std::to_string(++term), "0 sum in 0", model.direct)
                     << "\n";

    out << "\n* Output, 2 H(s) v(in) behind 50 ohm, then the bulk delay\n"
        << output_terms.str()
        << element("rsum", "sum 0", 1.0) << "\n"
        << element("eth", "th 0 sum 0", 2.0) << "\n"
        << element("rth", "th a", port_impedance) << "\n"
        << "t1       a 0 out 0              z0=" << port_impedance
        << " td=" << number(fit.bulk_delay) << " rel=10\n"
        << ".ends " << name << "\n";
    return out.str();
}

std::string spice_subckt(Channel channel)
{
    return spice_subckt(fit_channel(channel_model(channel)), subckt_name(channel));
}

}  // namespace hairline
