// ============================================================================
// line.hpp  uniform RLGC transmission line with skin and dielectric loss
// ============================================================================
#pragma once

#include "abcd.hpp"

namespace hairline {

// Per-unit-length values are per metre, one side of the differential pair
struct LineParameters {
    double length               = 0.0;    // m
    double dc_resistance        = 0.0;    // ohm/m
    double skin_resistance      = 0.0;    // ohm/(m sqrt(Hz))
    double inductance           = 0.0;    // H/m
    double capacitance          = 0.0;    // F/m at reference_frequency
    double tan_delta            = 0.0;
    double reference_frequency  = 1e9;    // Hz
};

class Line {
public:
    explicit Line(const LineParameters& parameters) : p_(parameters) {}

    const LineParameters& parameters() const { return p_; }

    Complex series_impedance(double frequency) const;
    Complex shunt_admittance(double frequency) const;
    double capacitance(double frequency) const;

    Complex propagation(double frequency) const;
    Complex characteristic_impedance(double frequency) const;
    Abcd abcd(double frequency) const;

private:
    LineParameters p_;
};

}  // namespace hairline
