// ============================================================================
// pattern_eye.hpp  PRBS7 eye, best grid codes and statistical bathtub
// ============================================================================
#pragma once

#include "ffe_model.hpp"

#include <array>
#include <vector>

namespace hairline {

// Bit n of a periodic pattern is decided at n ui + phase, phase counted from
// the start of its own transmitted pulse.
std::vector<double> pattern_levels(const TapResponse& pulse, double ui, double phase,
                                   const std::vector<int>& pattern);

// Smallest one minus largest zero over one period (V, negative when closed)
double pattern_eye(const TapResponse& pulse, double ui, double phase, const std::vector<int>& pattern);

struct PhaseEye {
    double eye = -1e9;     // V
    double phase = 0;      // s
};

PhaseEye best_phase_eye(const TapResponse& pulse, double ui, double from, double to, double step,
                        const std::vector<int>& pattern);

// The same for the whole FFE at the given codes, each tap compressed before
// its weight. A linear model gives the levels of model.pulse(codes).
std::vector<double> pattern_levels(const FfeModel& model, const Codes& codes, double phase,
                                   const std::vector<int>& pattern);
double pattern_eye(const FfeModel& model, const Codes& codes, double phase, const std::vector<int>& pattern);
PhaseEye best_phase_eye(const FfeModel& model, const Codes& codes, double from, double to, double step,
                        const std::vector<int>& pattern);

// ----------------------------------------------------------------------------
// Best codes on the grid
// ----------------------------------------------------------------------------
// Every code of the used taps (the others at 0) at every phase of a coarse
// grid, then single-code steps at a fine phase grid around the winner.
struct GridEye {
    Codes codes{};
    double eye = -1e9;     // V
    double phase = 0;      // s
};

GridEye best_grid_eye(const std::array<TapResponse, kTaps>& taps, const WeightTable& weights, int used_taps,
                      double ui, double from, double to, double coarse_step, const std::vector<int>& pattern);
GridEye best_grid_eye(const FfeModel& model, int used_taps, double from, double to, double coarse_step,
                      const std::vector<int>& pattern);

// ----------------------------------------------------------------------------
// Statistical bathtub
// ----------------------------------------------------------------------------
// Error rate against phase over the pattern's levels, with Gaussian input
// noise and Gaussian sampling jitter. margin_ui is the width around the best
// phase where the rate stays at or below the target.
struct Bathtub {
    std::vector<double> phase;   // s
    std::vector<double> rate;
    double best_phase = 0;
    double best_rate = 1;
    double margin_ui = 0;
};

Bathtub statistical_bathtub(const TapResponse& pulse, double ui, const std::vector<int>& pattern,
                            double noise_v, double jitter_s, double target, double from, double to,
                            double step);

double gaussian_tail(double x);   // Q(x)

}  // namespace hairline
