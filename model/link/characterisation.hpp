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

TapRecord read_tap_record(const std::string& raw_path, double t_pulse, double lead, double dt);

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
