// ============================================================================
// lane_model.cpp  analog lane around the training logic
// ============================================================================
#include "lane_model.hpp"

#include "bit_sequence.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <string>
#include <stdexcept>

namespace hairline {

namespace {

constexpr int kPeriodUi = 2;            // monitor phases run at half the bit rate
constexpr int kDivide = 4;
constexpr int kWordBits = kCycleBits / kWordsPerCycle;
constexpr double kNegligible = 1e-7;    // V, pulse samples trimmed off both ends
constexpr std::size_t kFiringsKept = 16;

}  // namespace

LaneModel::LaneModel(const Characterisation& characterisation, ChannelTaps taps, const LaneSettings& settings)
    : characterisation_(characterisation),
      taps_(std::move(taps)),
      settings_(settings),
      ui_(characterisation.ui()),
      t0_(characterisation.params.tx_start_ps * 1e-12),
      pattern_(prbs7_bits(Prbs7::period)),
      data_clock_(settings.timing.data_clock_ps * 1e-12),
      divider_lap_(-8) {
    if (taps_.empty()) throw std::runtime_error("lane model: no tap responses");
    const long period = static_cast<long>(pattern_.size());
    for (long k = 0; k < 8 * period; ++k) signs_.push_back(sent(-k) ? 1.0 : -1.0);
    const LaneTiming& timing = settings_.timing;
    for (int e = 0; e < 2; ++e)
        if (!(timing.hazard_from_ps[e] > 0 && timing.hazard_to_ps[e] >= timing.hazard_from_ps[e]))
            throw std::runtime_error("lane model: a capture hazard window must lie after the monitor instant");
    if (!(settings_.noise_mv >= 0) || !(settings_.jitter_ui >= 0))
        throw std::runtime_error("lane model: negative noise or jitter");

    // Offsets drawn once from their own stream, so the noise seed does not move them
    std::mt19937_64 offset_engine(settings_.seed * 7919u + 17u);
    std::normal_distribution<double> draw(0.0, 1.0);
    for (int s = 0; s < 3; ++s)
        offsets_mv_[s] = settings_.slicer_sigma_mv * draw(offset_engine) + settings_.faults.slicer_offset_mv[s];
    ffe_offset_mv_ = settings_.ffe_sigma_mv * draw(offset_engine) + settings_.faults.ffe_offset_mv;

    noise_engine_.seed(settings_.seed * 2u + 1u);
    jitter_engine_.seed(settings_.seed * 3u + 2u);
    hazard_engine_.seed(settings_.seed * 5u + 3u);
    if (timing.random_divider) divider_count_ = static_cast<int>(hazard_engine_() % kDivide);
}

int LaneModel::sent(long n) const {
    const long period = static_cast<long>(pattern_.size());
    return pattern_[static_cast<std::size_t>(((n % period) + period) % period)];
}

double LaneModel::jitter() { return settings_.jitter_ui * ui_ * jitter_normal_(jitter_engine_); }
double LaneModel::noise() { return settings_.noise_mv * 1e-3 * noise_normal_(noise_engine_); }

// ----------------------------------------------------------------------------
// Codes
// ----------------------------------------------------------------------------
// A tap at code 0 on a spacing that was not characterised is left out, which
// covers the calibration steps at DLY_INIT. Tap 0 does not depend on dly.
void LaneModel::apply(const LaneCodes& codes) {
    const bool pulse_changed =
        !have_codes_ || codes.w != codes_.w || codes.dly != codes_.dly || codes.tap_en != codes_.tap_en;
    codes_ = codes;
    have_codes_ = true;

    const WeightTable& table = characterisation_.weights;
    double vtga = 0;
    for (int k = 0; k < kTaps; ++k)
        if (codes.tap_en >> k & 1)
            vtga += table.gain[k][codes.w[k] + kMaxCode] * settings_.faults.vtga_offset_mv[k];
    static_v_ = 1e-3 * (codes.sofs * characterisation_.params.sofs_lsb_mv + ffe_offset_mv_ + vtga);

    if (!pulse_changed) return;
    const auto found = taps_.find(codes.dly);
    const std::array<TapResponse, kTaps>& fallback = taps_.begin()->second;
    const std::array<Compression, kTaps>& compression = characterisation_.compression;
    std::vector<double> sum;
    double dt = fallback[0].dt;
    compressed_.clear();
    for (int k = 0; k < kTaps; ++k) {
        if (!(codes.tap_en >> k & 1)) continue;
        const TapResponse* response = nullptr;
        if (found != taps_.end()) response = &found->second[k];
        else if (k == 0) response = &fallback[0];
        else if (codes.w[k] == 0) continue;
        else characterisation_.records(codes.dly);   // throws, naming the spacings held
        const double a = table.relative(k, codes.w[k]);
        if (!compression[k].linear()) {
            std::vector<double> line(response->volts.size());
            for (std::size_t i = 0; i < line.size(); ++i) line[i] = settings_.faults.amplitude * response->volts[i];
            Pulse part;
            lay_out(part, line, response->dt);
            part.weight = a;
            part.compression = compression[k];
            compressed_.push_back(std::move(part));
            continue;
        }
        const double g = a * settings_.faults.amplitude;
        if (sum.size() < response->volts.size()) sum.resize(response->volts.size(), 0.0);
        for (std::size_t i = 0; i < response->volts.size(); ++i) sum[i] += g * response->volts[i];
    }
    lay_out(pulse_, sum, dt);
}

void LaneModel::lay_out(Pulse& pulse, const std::vector<double>& sum, double dt) const {
    std::size_t first = 0, last = sum.size();
    while (first < last && std::abs(sum[first]) < kNegligible) ++first;
    while (last > first && std::abs(sum[last - 1]) < kNegligible) --last;
    pulse.dt = dt;
    pulse.start = static_cast<double>(first) * dt;
    pulse.volts.assign(sum.begin() + static_cast<long>(first), sum.begin() + static_cast<long>(last));

    const double steps = ui_ / dt;
    pulse.steps_per_ui = std::lround(steps);
    if (std::abs(steps - static_cast<double>(pulse.steps_per_ui)) > 1e-6)
        throw std::runtime_error("lane model: the unit interval is not a whole number of response steps");
    pulse.lags = static_cast<long>(pulse.volts.size()) / pulse.steps_per_ui + 2;
    if (pulse.lags + static_cast<long>(pattern_.size()) > static_cast<long>(signs_.size()))
        throw std::runtime_error("lane model: pulse longer than the bit-sign table");
    pulse.by_phase.assign(static_cast<std::size_t>((pulse.steps_per_ui + 1) * pulse.lags), 0.0);
    for (long i = 0; i <= pulse.steps_per_ui; ++i)
        for (long j = 0; j < pulse.lags; ++j) {
            const auto index = static_cast<std::size_t>(i + j * pulse.steps_per_ui);
            if (index < pulse.volts.size())
                pulse.by_phase[static_cast<std::size_t>(i * pulse.lags + j)] = pulse.volts[index];
        }
}

// Bit n_last is the newest whose pulse has started at t. Its sample lies in
// the first UI of the pulse, at grid step i plus a fraction.
double LaneModel::signal(const Pulse& pulse, double t) const {
    const double u = t - t0_ - pulse.start;
    const long n_last = static_cast<long>(std::floor(u / ui_));
    const double position = (u - static_cast<double>(n_last) * ui_) / pulse.dt;
    const long i = std::min(static_cast<long>(position), pulse.steps_per_ui - 1);
    const double fraction = position - static_cast<double>(i);

    const long period = static_cast<long>(pattern_.size());
    const double* signs = signs_.data() + (((-n_last) % period) + period) % period;
    const double* low = pulse.by_phase.data() + i * pulse.lags;
    const double* high = low + pulse.lags;
    double y_low = 0, y_high = 0;
    for (long j = 0; j < pulse.lags; ++j) {
        y_low += signs[j] * low[j];
        y_high += signs[j] * high[j];
    }
    return y_low + fraction * (y_high - y_low);
}

double LaneModel::level(double t) const {
    double y = signal(pulse_, t) + static_v_;
    for (const Pulse& part : compressed_) y += part.weight * part.compression(signal(part, t));
    return y;
}

double LaneModel::static_level() const { return static_v_; }

// ----------------------------------------------------------------------------
// Timing
// ----------------------------------------------------------------------------
double LaneModel::decision_instant(long m) const {
    return data_clock_ + characterisation_.params.sampling_instant_ps * 1e-12 + static_cast<double>(m) * ui_;
}

double LaneModel::word_edge(long word) const {
    return decision_instant(kWordBits * word + kWordBits - 1) + settings_.timing.word_delay_ps * 1e-12;
}

double LaneModel::capture_instant(long word) const {
    return codes_.edge ? word_edge(word) - 0.5 * kWordBits * ui_ : word_edge(word);
}

void LaneModel::move_data_clock(double shift_ps) { data_clock_ += shift_ps * 1e-12; }

// Edges of the selected phase are counted one by one, and every fourth one
// fires the monitor at that edge's lap plus the table's instant. The walk
// stops at the first edge past t, or with by_instant at the first firing
// whose instant is past t. Laps are counted as integers, because after a
// million cycles a time divided by the period no longer rounds to a whole lap.
double LaneModel::edge_time(long lap, int phase) const {
    const double period = kPeriodUi * ui_;
    return settings_.timing.monitor_reference_ps * 1e-12 + period * (static_cast<double>(lap) + static_cast<double>(phase) / kPhases);
}

void LaneModel::switch_phase(int phase, double t) {
    const double period = kPeriodUi * ui_;
    const double last = edge_time(divider_lap_, divider_phase_);
    long lap = static_cast<long>(std::floor((t - edge_time(0, phase)) / period));
    while (edge_time(lap + 1, phase) <= last) ++lap;
    divider_phase_ = phase;
    divider_lap_ = lap;
}

void LaneModel::fire_until(double t, bool by_instant) {
    const double period = kPeriodUi * ui_;
    const double table = 1e-12 * characterisation_.monitor.at(codes_.ph, codes_.fine);
    for (;;) {
        const double edge = edge_time(divider_lap_ + 1, divider_phase_);
        const double instant = edge_time(divider_lap_ + 1, 0) + table;
        const double next_firing = instant + (kDivide - 1 - divider_count_) * period;
        if (by_instant ? next_firing > t : edge > t) return;
        const bool fires = divider_count_ + 1 == kDivide;
        ++divider_lap_;
        divider_count_ = fires ? 0 : divider_count_ + 1;
        if (!fires) continue;

        MonitorFiring firing;
        firing.instant = instant;
        if (settings_.faults.stuck_monitor >= 0) {
            firing.bit = settings_.faults.stuck_monitor;
        } else {
            const double y = level(instant + jitter());
            const double threshold = 1e-3 * codes_.thr * characterisation_.params.thr_lsb_mv;
            firing.bit = y - threshold + 1e-3 * offsets_mv_[2] + noise() > 0 ? 1 : 0;
        }
        firings_.push_back(firing);
        if (firings_.size() > kFiringsKept) firings_.pop_front();
    }
}

// The held monitor bit changes in the middle of the hazard window after each
// firing. An edge inside a window gives a random bit.
int LaneModel::capture(double t) {
    const LaneTiming& timing = settings_.timing;
    const int e = codes_.edge ? 1 : 0;
    const double from = 1e-12 * timing.hazard_from_ps[e], to = 1e-12 * timing.hazard_to_ps[e];
    fire_until(t - from, true);
    int bit = 0;
    for (const MonitorFiring& firing : firings_) {
        const double after = t - firing.instant;
        if (after >= from && after <= to) return static_cast<int>(hazard_engine_() & 1u);
        if (after > 0.5 * (from + to)) bit = firing.bit;
    }
    return bit;
}

// ----------------------------------------------------------------------------
// One clk_div cycle
// ----------------------------------------------------------------------------
LaneCycle LaneModel::cycle(const LaneCodes& codes) {
    const long first_word = kWordsPerCycle * cycle_;

    // the codes change at the clk_word edge that starts the cycle
    const double change = word_edge(first_word - 1);
    if (have_codes_) fire_until(change, false);
    const int previous_phase = codes_.ph;
    apply(codes);
    if (codes.ph != previous_phase) switch_phase(codes.ph, change);

    LaneCycle out;
    const double trim_lsb = 1e-3 * characterisation_.params.trim_lsb_mv;
    for (int i = 0; i < kCycleBits; ++i) {
        const long m = static_cast<long>(kCycleBits) * cycle_ + i;
        const int slicer = i % 2;
        double v = codes.ofs[slicer] * trim_lsb + 1e-3 * offsets_mv_[slicer] + noise();
        if (!codes.cal) v += level(decision_instant(m) + jitter());
        out.data[i] = v > 0 ? 1 : 0;
    }
    for (int h = 0; h < kWordsPerCycle; ++h) out.monitor[h] = capture(capture_instant(first_word + h));

    ++cycle_;
    return out;
}

void read_hazard_windows(const Characterisation& characterisation, LaneTiming& timing) {
    const std::map<std::string, double*> windows = {
        {"hazard_rise_from_ps", &timing.hazard_from_ps[0]}, {"hazard_rise_to_ps", &timing.hazard_to_ps[0]},
        {"hazard_fall_from_ps", &timing.hazard_from_ps[1]}, {"hazard_fall_to_ps", &timing.hazard_to_ps[1]}};
    for (const auto& [name, target] : windows) {
        auto found = characterisation.monitor_params.find(name);
        if (found != characterisation.monitor_params.end()) *target = found->second - characterisation.monitor.at(0, 0);
    }
}

}  // namespace hairline
