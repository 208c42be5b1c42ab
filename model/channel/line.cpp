// ============================================================================
// line.cpp  uniform RLGC transmission line with skin and dielectric loss
// ============================================================================
#include "line.hpp"

#include <cmath>

namespace hairline {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr Complex j{0.0, 1.0};

Complex sinhc(Complex x)
{
    if (std::abs(x) < 1e-8)
        return 1.0 + x * x / 6.0;
    return std::sinh(x) / x;
}

}  // namespace

// Z = Rdc + jwL + (1 + j) Rs sqrt(f)
// The skin term carries its internal inductance (equal real and imaginary
// parts), which keeps the line causal.
Complex Line::series_impedance(double frequency) const
{
    const double omega = 2.0 * pi * frequency;
    return p_.dc_resistance + j * omega * p_.inductance
         + (1.0 + j) * p_.skin_resistance * std::sqrt(frequency);
}

// C(f) = C(fref) (f / fref)^(-2 delta / pi), delta = atan(tan_delta)
// A loss tangent that is constant over frequency forces this slow fall of
// the permittivity (Kramers-Kronig). Without it the line is not causal and
// its impulse response starts before the bulk delay.
double Line::capacitance(double frequency) const
{
    const double loss_angle = std::atan(p_.tan_delta);
    return p_.capacitance
         * std::pow(frequency / p_.reference_frequency, -2.0 * loss_angle / pi);
}

// Y = G + jwC, G(f) = 2 pi f C(f) tan_delta
Complex Line::shunt_admittance(double frequency) const
{
    if (frequency <= 0.0)
        return 0.0;

    const double omega = 2.0 * pi * frequency;
    const double c = capacitance(frequency);
    const double g = omega * c * p_.tan_delta;
    return g + j * omega * c;
}

Complex Line::propagation(double frequency) const
{
    return std::sqrt(series_impedance(frequency) * shunt_admittance(frequency));
}

Complex Line::characteristic_impedance(double frequency) const
{
    return std::sqrt(series_impedance(frequency) / shunt_admittance(frequency));
}

// Exact ABCD of a uniform line
//   A = D = cosh(gl),  B = Z l sinh(gl)/(gl),  C = Y l sinh(gl)/(gl)
Abcd Line::abcd(double frequency) const
{
    const Complex z = series_impedance(frequency);
    const Complex y = shunt_admittance(frequency);
    const Complex gl = std::sqrt(z * y) * p_.length;
    const Complex shape = sinhc(gl);
    const Complex ch = std::cosh(gl);
    return {ch, z * p_.length * shape, y * p_.length * shape, ch};
}

}  // namespace hairline
