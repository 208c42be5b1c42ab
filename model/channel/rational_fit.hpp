// ============================================================================
// rational_fit.hpp  vector fitting of a sampled frequency response
// ============================================================================
#pragma once

#include <complex>
#include <vector>

namespace hairline {

// H(s) = direct + sum over poles of r / (s - p), where a pole with a positive
// imaginary part stands for its conjugate pair and adds conj(r) / (s - conj(p))
struct RationalModel {
    std::vector<std::complex<double>> poles;
    std::vector<std::complex<double>> residues;
    double direct = 0.0;

    std::complex<double> operator()(std::complex<double> s) const;
    std::complex<double> at_frequency(double frequency) const;
    int order() const;
};

struct VectorFitOptions {
    int starting_pairs = 10;
    int iterations     = 20;
    bool match_dc      = true;   // exact at the sample with frequency 0
};

// Strictly proper fit with stable poles, relocated by relaxed vector fitting
RationalModel vector_fit(const std::vector<double>& frequencies,
                         const std::vector<std::complex<double>>& response,
                         const VectorFitOptions& options = {});

}  // namespace hairline
