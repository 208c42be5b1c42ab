// ============================================================================
// ffe_model.hpp  FFE output from characterised tap responses
// ============================================================================
#pragma once

#include <array>
#include <cmath>
#include <limits>
#include <string>
#include <vector>

namespace hairline {

constexpr int kTaps = 4;
constexpr int kMaxCode = 15;

// ----------------------------------------------------------------------------
// Characterised data of one corner
// ----------------------------------------------------------------------------

// Differential summing-node response to one isolated 1-UI transmitter pulse,
// tap k alone at code +15, on a uniform grid starting at the pulse start.
struct TapResponse {
    double dt = 1e-12;
    std::vector<double> volts;

    double at(double t) const;
};

// Gain from pad to summing node of tap k at every code from -15 to +15.
struct WeightTable {
    std::array<std::array<double, 2 * kMaxCode + 1>, kTaps> gain{};

    double relative(int tap, int code) const;  // g_k(code) / g_k(+15)
    int nearest_code(int tap, double relative_weight) const;
};

using Codes = std::array<int, kTaps>;

constexpr double kLinear = std::numeric_limits<double>::infinity();

// Static compression of one tap path, y = s / (1 + |s / S|^p)^(1/p). It is
// linear well below S and tends to S far above it, and p sets the sharpness
// of the knee. S infinite leaves s unchanged.
struct Compression {
    double saturation = kLinear;   // S, V
    double knee = 2;               // p

    bool linear() const { return !std::isfinite(saturation); }
    double operator()(double s) const {
        if (linear()) return s;
        return s / std::pow(1 + std::pow(std::abs(s / saturation), knee), 1 / knee);
    }
};

// ----------------------------------------------------------------------------
// y(t) = sum_k a_k(w_k) C_k(s_k(t))
// s_k(t) = sum_n b_n q_k(t - t_start - n*ui)
// ----------------------------------------------------------------------------
// s_k is tap k's summing-node signal at code +15 before its path compresses,
// and C_k maps it to the compressed signal in the same volts. A tap with S_k
// infinite adds a_k s_k, so a model with every S_k infinite is the linear
// superposition.
struct FfeModel {
    std::array<TapResponse, kTaps> taps;
    WeightTable weights;
    std::array<Compression, kTaps> compression{};
    double ui = 80e-12;

    bool linear() const;

    // Small-signal response of the whole FFE to one pulse at the given codes
    TapResponse pulse(const Codes& codes) const;

    // Waveform for an NRZ sequence (bits 0/1 map to -1/+1) starting at t_start
    std::vector<double> waveform(const Codes& codes, const std::vector<int>& bits,
                                 double t_start, double dt, double t_end) const;

private:
    TapResponse weighted_sum(const Codes& codes, bool compressed_taps) const;
};

WeightTable read_weight_table(const std::string& path);
TapResponse read_tap_response(const std::string& raw_path, double t_pulse, double dt,
                              double length);

}  // namespace hairline
