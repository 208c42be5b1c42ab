// ============================================================================
// lane_model.hpp  analog lane around the training logic
// ============================================================================
#pragma once

#include "channel_taps.hpp"
#include "characterisation.hpp"

#include <array>
#include <deque>
#include <random>
#include <vector>

namespace hairline {

constexpr int kCycleBits = 16;
constexpr int kWordsPerCycle = 2;

// Codes as the lane sees them, signed where the bus is sign-magnitude
struct LaneCodes {
    std::array<int, kTaps> w{};
    int tap_en = 0xf;
    int dly = 0;
    int sofs = 0;
    bool cal = false;
    std::array<int, 2> ofs{};
    int thr = 0;
    int ph = 0;
    int fine = 0;
    int edge = 0;
};

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------
// Times are in the lane deck's frame, where the transmitter's bit 0 starts at
// tx_start_ps.
struct LaneTiming {
    double data_clock_ps = 200;        // clk_d0 rising edge
    double monitor_reference_ps = 0;   // ph0 reference rising edge
    double word_delay_ps = 100;        // clk_word rising edge after its word's last decision
    // clk_word edge after a monitor instant that captures a random bit, for
    // the rising edge [0] and the falling edge [1]
    std::array<double, 2> hazard_from_ps{120, 110};
    std::array<double, 2> hazard_to_ps{124, 114};
    bool random_divider = true;        // divide-by-four state at power-up drawn from the seed
};

struct LaneFaults {
    std::array<double, 3> slicer_offset_mv{};       // extra: data slicer 0, 1, monitor
    double ffe_offset_mv = 0;                       // summing node, at every weight (R19)
    std::array<double, kTaps> vtga_offset_mv{};     // input pair, seen through the tap gain (R15)
    int stuck_monitor = -1;                         // -1 none, else the stuck level
    double amplitude = 1.0;                         // of the line signal
};

// Hazard windows of monitor_params.txt, given as clk_word edge times after the
// phase-0 edge at ph 0, fine 0, taken relative to that position's instant
void read_hazard_windows(const Characterisation& characterisation, LaneTiming& timing);

struct LaneSettings {
    LaneTiming timing;
    LaneFaults faults;
    double noise_mv = 2.0;
    double jitter_ui = 0.01;
    double slicer_sigma_mv = 10.0;     // drawn once per seed for each slicer
    double ffe_sigma_mv = 20.0;        // drawn once per seed for the summing node
    unsigned seed = 1;
};

// ----------------------------------------------------------------------------
// Lane
// ----------------------------------------------------------------------------
struct MonitorFiring {
    double instant = 0;   // s, sampling instant
    int bit = 0;
};

struct LaneCycle {
    std::array<int, kCycleBits> data{};          // decision 16 c + i, oldest first
    std::array<int, kWordsPerCycle> monitor{};   // mon_bit of word 2 c and 2 c + 1
};

class LaneModel {
public:
    LaneModel(const Characterisation& characterisation, ChannelTaps taps, const LaneSettings& settings);

    // One clk_div cycle with the codes that the logic holds before its edge
    LaneCycle cycle(const LaneCodes& codes);

    // Host CDR step: later data clock for a positive shift
    void move_data_clock(double shift_ps);

    // Sent bit n (PRBS7, bit 0 at tx_start_ps, continued backwards)
    int sent(long n) const;

    // Noise-free summing node (V) at t (s) with the codes of the last cycle
    double level(double t) const;
    double static_level() const;

    double decision_instant(long m) const;   // s, without jitter
    double word_edge(long word) const;       // s, clk_word rising edge after the word
    double capture_instant(long word) const; // s, edge that captures its monitor bit
    long cycles() const { return cycle_; }
    const LaneSettings& settings() const { return settings_; }
    const std::array<double, 3>& slicer_offsets_mv() const { return offsets_mv_; }
    double ffe_offset_mv() const { return ffe_offset_mv_; }
    const std::deque<MonitorFiring>& firings() const { return firings_; }

private:
    // Pulse on its grid, and the same samples laid out one UI apart for each
    // grid phase, so a level is two dot products with the bit signs. The
    // linear taps share one weighted pulse, and each compressing tap has its
    // own, which passes its compression before its weight.
    struct Pulse {
        double start = 0;                 // s after the pulse start
        double dt = 1e-12;
        std::vector<double> volts;
        long steps_per_ui = 0;
        long lags = 0;
        std::vector<double> by_phase;     // (steps_per_ui + 1) x lags
        double weight = 1;
        Compression compression;
    };

    void apply(const LaneCodes& codes);
    void lay_out(Pulse& pulse, const std::vector<double>& sum, double dt) const;
    double signal(const Pulse& pulse, double t) const;
    double edge_time(long lap, int phase) const;
    void switch_phase(int phase, double t);
    void fire_until(double t, bool by_instant);
    int capture(double t);
    double jitter();
    double noise();

    const Characterisation& characterisation_;
    ChannelTaps taps_;
    LaneSettings settings_;
    double ui_;
    double t0_;
    std::vector<int> pattern_;
    std::vector<double> signs_;           // sign of bit -k, k = 0, 1, ..., repeated

    LaneCodes codes_{};
    bool have_codes_ = false;
    Pulse pulse_;
    std::vector<Pulse> compressed_;
    double static_v_ = 0;
    std::array<double, 3> offsets_mv_{};
    double ffe_offset_mv_ = 0;
    double data_clock_;
    long cycle_ = 0;

    // divide-by-four of the monitor, counting edges of the selected phase
    int divider_phase_ = 0;
    int divider_count_ = 0;
    long divider_lap_;
    std::deque<MonitorFiring> firings_;

    std::mt19937_64 noise_engine_, jitter_engine_, hazard_engine_;
    std::normal_distribution<double> noise_normal_{0.0, 1.0}, jitter_normal_{0.0, 1.0};
};

}  // namespace hairline
