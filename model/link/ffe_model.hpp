// ============================================================================
// ffe_model.hpp  FFE output from characterised tap responses
// ============================================================================
#pragma once

#include <array>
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

// ----------------------------------------------------------------------------
// y(t) = sum_n b_n * sum_k a_k(w_k) * q_k(t - t_start - n*ui)
// ----------------------------------------------------------------------------
struct FfeModel {
    std::array<TapResponse, kTaps> taps;
    WeightTable weights;
    double ui = 80e-12;

    // Response of the whole FFE to one pulse at the given codes.
    TapResponse pulse(const Codes& codes) const;

    // Waveform for an NRZ sequence (bits 0/1 map to -1/+1) starting at t_start.
    std::vector<double> waveform(const Codes& codes, const std::vector<int>& bits,
                                 double t_start, double dt, double t_end) const;
};

WeightTable read_weight_table(const std::string& path);
TapResponse read_tap_response(const std::string& raw_path, double t_pulse, double dt,
                              double length);

}  // namespace hairline
