// ============================================================================
// abcd.hpp  two-port ABCD matrices and their cascade
// ============================================================================
#pragma once

#include <complex>

namespace hairline {

using Complex = std::complex<double>;

struct Abcd {
    Complex a{1.0};
    Complex b{0.0};
    Complex c{0.0};
    Complex d{1.0};

    static Abcd series(Complex impedance) { return {1.0, impedance, 0.0, 1.0}; }
    static Abcd shunt(Complex admittance) { return {1.0, 0.0, admittance, 1.0}; }

    Abcd operator*(const Abcd& next) const
    {
        return {a * next.a + b * next.c, a * next.b + b * next.d,
                c * next.a + d * next.c, c * next.b + d * next.d};
    }

    // Transmission between matched ports of reference impedance z0
    Complex s21(double z0) const { return 2.0 / (a + b / z0 + c * z0 + d); }

    // V2 / V1 with the output port open
    Complex open_voltage_gain() const { return 1.0 / a; }
};

}  // namespace hairline
