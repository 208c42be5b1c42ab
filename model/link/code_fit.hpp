// ============================================================================
// code_fit.hpp  least-squares tap codes and sampling phase
// ============================================================================
#pragma once

#include "ffe_model.hpp"

#include <vector>

namespace hairline {

struct FitResult {
    int spacing = 0;         // dly code
    Codes codes{};           // w0..w3, sign-magnitude as signed integers
    double sample_time = 0;  // cursor sampling instant after the pulse start (s)
    double cursor = 0;       // y at the sampling instant (V)
    double peak_eye = 0;     // cursor minus the sum of |ISI| (V, half opening)
    std::array<double, kTaps> continuous{};  // least-squares weights before rounding
};

// Peak-distortion half opening of a pulse response sampled at t (worst pattern).
double peak_distortion_eye(const TapResponse& pulse, double t, double ui, double* cursor = nullptr);

// Least-squares weights for one spacing: minimise sum_n (sum_k w_k q_k(t + n ui) - delta_n)^2,
// scaled so the largest weight is a full code, rounded on the code grid and polished
// by single-code steps that widen the peak-distortion eye.
FitResult fit_codes(const FfeModel& model, double t_from, double t_to, double t_step);

}  // namespace hairline
