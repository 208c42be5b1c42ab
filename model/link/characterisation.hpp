// ============================================================================
// characterisation.hpp  one corner's characterisation folder
// ============================================================================
#pragma once

#include "ffe_model.hpp"

#include <array>
#include <map>
#include <string>
#include <vector>

namespace hairline {

constexpr int kPhases = 8;
constexpr int kFineCodes = 16;

// ----------------------------------------------------------------------------
// params.txt
// ----------------------------------------------------------------------------
struct CharParameters {
    double ui_ps = 0;
    double tx_start_ps = 0;
    double tx_scale = 0;
    double sampling_instant_ps = 0;
    double trim_lsb_mv = 0;      // signed, effective slicer input per code of ofs
    double thr_lsb_mv = 0;       // signed, monitor threshold per code of thr
    double sofs_lsb_mv = 0;      // signed, summing-node differential per code of sofs
    std::vector<int> spacings;
    std::string corner;
    std::map<std::string, std::string> lines;   // every line, the named ones included
};

// ----------------------------------------------------------------------------
// Recorded tap response
// ----------------------------------------------------------------------------
// Differential summing node and pads on a uniform grid, sample i at
// start + i dt after the transmitter pulse start, with the level before the
// pulse taken off.
struct TapRecord {
    double start = 0;
    double dt = 1e-12;
    std::vector<double> sum;
    std::vector<double> pad;

    double span() const { return start + dt * static_cast<double>(sum.size()); }
};

// A run record may end soon after its run, so its span and tail are not checked.
TapRecord read_tap_record(const std::string& raw_path, double t_pulse, double lead, double dt,
                          bool whole_response = true);

// ----------------------------------------------------------------------------
// Large-signal runs
// ----------------------------------------------------------------------------
// Tap k alone at +15 driven by a run of run_bits ones at several fractions of
// the line amplitude (large_a<percent>_k<k>.raw, at dly large_spacing). The
// linear prediction of a run is the small-signal record at the same spacing,
// shifted by whole UIs, summed and scaled. Where the prediction lies within
// 10 % of its peak the run has settled, and the mean prediction and the mean
// recorded level there give one point of the static transfer per amplitude.
struct CompressionFit {
    Compression law;
    std::vector<double> linear;     // V, settled level of the prediction at each amplitude
    std::vector<double> recorded;   // V, settled level of the run
    double rms = 0;                 // V, law against the recorded levels
};

std::vector<double> run_prediction(const TapRecord& small, double ratio, int run_bits, double ui);
// mean prediction and mean record where the prediction is within 10 % of its peak
std::array<double, 2> settled_levels(const std::vector<double>& prediction, const std::vector<double>& recorded);
CompressionFit fit_compression(const std::vector<double>& linear, const std::vector<double>& recorded);

struct LargeSignal {
    int spacing = -1;                               // -1 when the folder has no large-signal runs
    std::vector<double> tx_scales;
    int run_bits = 0;
    std::array<std::vector<TapRecord>, kTaps> records;   // by amplitude
    std::array<CompressionFit, kTaps> fits;
};

// ----------------------------------------------------------------------------
// monitor.txt
// ----------------------------------------------------------------------------
// Sampling instant of the monitor at each (ph, fine), relative to the
// phase-0 reference edge.
struct MonitorTable {
    std::array<std::array<double, kFineCodes>, kPhases> instant_ps{};

    double at(int ph, int fine) const;
};

// ----------------------------------------------------------------------------
// Whole folder
// ----------------------------------------------------------------------------
struct Characterisation {
    std::string folder;
    CharParameters params;
    WeightTable weights;
    std::map<int, double> spacing_ps;
    MonitorTable monitor;
    std::map<std::string, double> monitor_params;       // optional monitor_params.txt
    std::map<int, std::array<TapRecord, kTaps>> taps;   // by dly code
    LargeSignal large;
    std::array<Compression, kTaps> compression{};

    double ui() const { return params.ui_ps * 1e-12; }
    const std::array<TapRecord, kTaps>& records(int dly) const;
};

// `name = value` lines; blank lines and # comments are skipped, anything
// else throws.
std::map<std::string, std::string> read_name_values(const std::string& path);
double parse_number(const std::string& text, const std::string& what);

CharParameters read_char_parameters(const std::string& path);
std::map<int, double> read_spacing_table(const std::string& path);
MonitorTable read_monitor_table(const std::string& path);

Characterisation read_characterisation(const std::string& folder);

}  // namespace hairline
