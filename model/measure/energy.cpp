// ============================================================================
// energy.cpp  energy per bit from supply and bias currents
// ============================================================================
#include "energy.hpp"

#include "raw_file.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdlib>
#include <stdexcept>

namespace hairline {

double energy_per_bit_pj(const std::vector<double>& time, const std::vector<SupplyTerm>& supplies,
                         double from, double to, double unit_interval)
{
    if (supplies.empty())
        throw std::runtime_error("energy needs at least one supply");
    if (!(unit_interval > 0.0) || !(to > from))
        throw std::runtime_error("energy needs a positive unit interval and a non-empty window");
    if (from < time.front() || to > time.back())
        throw std::runtime_error("energy window " + std::to_string(from) + " to " + std::to_string(to) +
                                 " s is outside the simulation");

    const double bits = (to - from) / unit_interval;
    const double whole_bits = std::round(bits);
    if (whole_bits < 1.0 || std::abs(bits - whole_bits) > 1e-6 * whole_bits)
        throw std::runtime_error("energy window of " + std::to_string(bits) + " bits is not a whole number of bits");

    std::vector<Sampler> volts, amps;
    for (const auto& supply : supplies) {
        check_waveform(time, supply.volts, "supply voltage");
        check_waveform(time, supply.amps, "supply current");
        volts.emplace_back(time, supply.volts);
        amps.emplace_back(time, supply.amps);
    }
    auto power = [&](double t) {
        double total = 0.0;
        for (std::size_t index = 0; index < supplies.size(); ++index)
            total += -volts[index](t) * amps[index](t);
        return total;
    };

    // trapezoids over the samples inside the window and its two ends
    double energy = 0.0;
    double previous_time = from, previous_power = power(from);
    for (double t : time) {
        if (t <= from || t >= to)
            continue;
        const double p = power(t);
        energy += 0.5 * (p + previous_power) * (t - previous_time);
        previous_time = t;
        previous_power = p;
    }
    energy += 0.5 * (power(to) + previous_power) * (to - previous_time);

    return energy / whole_bits * 1e12;
}

SupplyTerm supply_from_raw(const RawFile& raw, const std::string& spec)
{
    const auto colon = spec.find(':');
    if (colon == std::string::npos || colon == 0 || colon + 1 == spec.size())
        throw std::runtime_error("supply '" + spec + "' is not VOLTAGE:CURRENT");
    const std::string voltage = spec.substr(0, colon);
    const std::string current = spec.substr(colon + 1);

    SupplyTerm term;
    term.amps = raw.vector(current);
    char* end = nullptr;
    const double constant = std::strtod(voltage.c_str(), &end);
    if (end == voltage.c_str() + voltage.size()) {
        if (!std::isfinite(constant))
            throw std::runtime_error("supply voltage '" + voltage + "' is not finite");
        term.volts.assign(raw.points(), constant);
    } else {
        term.volts = raw.vector(voltage);
    }
    return term;
}

}  // namespace hairline
