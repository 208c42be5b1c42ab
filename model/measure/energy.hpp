// ============================================================================
// energy.hpp  energy per bit from supply and bias currents
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace hairline {

class RawFile;

// ngspice gives a voltage source's current flowing into its positive
// terminal, so a source that delivers power reads negative. The power drawn
// from a term is therefore -V * I, with V the voltage the chip sees and I the
// current of the source that feeds it.
struct SupplyTerm {
    std::vector<double> volts;
    std::vector<double> amps;
};

// E = (1 / N) * integral from `from` to `to` of sum_i -V_i(t) * I_i(t) dt,
// with N = (to - from) / ui a whole number of bits. Returns pJ per bit.
double energy_per_bit_pj(const std::vector<double>& time, const std::vector<SupplyTerm>& supplies,
                         double from, double to, double unit_interval);

// "VOLTAGE:CURRENT", each a vector name in the raw file, or a number in volts
// for the voltage (for example v(vdd):i(vdd) or 0.7:i(vbsup)).
SupplyTerm supply_from_raw(const RawFile& raw, const std::string& spec);

}  // namespace hairline
