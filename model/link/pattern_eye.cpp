// ============================================================================
// pattern_eye.cpp  PRBS7 eye, best grid codes and statistical bathtub
// ============================================================================
#include "pattern_eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace hairline {

namespace {

constexpr double kFineStep = 0.5e-12;
constexpr double kJitterSpan = 6.0;      // sigmas either side
constexpr double kJitterGrid = 0.25;     // sigmas

double span_of(const TapResponse& pulse) { return pulse.dt * static_cast<double>(pulse.volts.size()); }

void check_pattern(const std::vector<int>& pattern) {
    if (pattern.empty()) throw std::runtime_error("pattern eye needs a pattern");
    int ones = 0;
    for (int bit : pattern) {
        if (bit != 0 && bit != 1) throw std::runtime_error("pattern bits must be 0 or 1");
        ones += bit;
    }
    if (ones == 0 || ones == static_cast<int>(pattern.size()))
        throw std::runtime_error("pattern holds only ones or only zeros");
}

double eye_of(const std::vector<double>& levels, const std::vector<int>& pattern) {
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    for (std::size_t n = 0; n < levels.size(); ++n) {
        if (pattern[n]) lowest_one = std::min(lowest_one, levels[n]);
        else highest_zero = std::max(highest_zero, levels[n]);
    }
    return lowest_one - highest_zero;
}

}  // namespace

std::vector<double> pattern_levels(const TapResponse& pulse, double ui, double phase,
                                   const std::vector<int>& pattern) {
    check_pattern(pattern);
    const long period = static_cast<long>(pattern.size());
    const double span = span_of(pulse);

    // signs twice over, so that bit (n - j) mod period is read in order of n
    std::vector<double> signs(2 * pattern.size());
    for (std::size_t i = 0; i < signs.size(); ++i) signs[i] = pattern[i % pattern.size()] ? 1.0 : -1.0;

    std::vector<double> levels(pattern.size(), 0.0);
    const long j_first = static_cast<long>(std::ceil(-phase / ui));
    for (long j = j_first; phase + static_cast<double>(j) * ui < span; ++j) {
        const double sample = pulse.at(phase + static_cast<double>(j) * ui);
        if (sample == 0.0) continue;
        const double* sign = signs.data() + ((-j % period) + period) % period;
        for (long n = 0; n < period; ++n) levels[static_cast<std::size_t>(n)] += sample * sign[n];
    }
    return levels;
}

double pattern_eye(const TapResponse& pulse, double ui, double phase, const std::vector<int>& pattern) {
    return eye_of(pattern_levels(pulse, ui, phase, pattern), pattern);
}

std::vector<double> pattern_levels(const FfeModel& model, const Codes& codes, double phase,
                                   const std::vector<int>& pattern) {
    if (model.linear()) return pattern_levels(model.pulse(codes), model.ui, phase, pattern);
    std::vector<double> levels(pattern.size(), 0.0);
    for (int k = 0; k < kTaps; ++k) {
        const double a = model.weights.relative(k, codes[k]);
        const auto tap = pattern_levels(model.taps[k], model.ui, phase, pattern);
        for (std::size_t n = 0; n < levels.size(); ++n) levels[n] += a * model.compression[k](tap[n]);
    }
    return levels;
}

double pattern_eye(const FfeModel& model, const Codes& codes, double phase, const std::vector<int>& pattern) {
    return eye_of(pattern_levels(model, codes, phase, pattern), pattern);
}

namespace {

template <class EyeAt>
PhaseEye scan_phases(double from, double to, double step, const EyeAt& eye_at) {
    if (!(step > 0) || to < from) throw std::runtime_error("best_phase_eye: bad phase range");
    PhaseEye best;
    for (double phase = from; phase <= to + 1e-15; phase += step) {
        const double eye = eye_at(phase);
        if (eye > best.eye) best = {eye, phase};
    }
    return best;
}

}  // namespace

PhaseEye best_phase_eye(const FfeModel& model, const Codes& codes, double from, double to, double step,
                        const std::vector<int>& pattern) {
    if (model.linear()) return best_phase_eye(model.pulse(codes), model.ui, from, to, step, pattern);
    return scan_phases(from, to, step, [&](double phase) { return pattern_eye(model, codes, phase, pattern); });
}

PhaseEye best_phase_eye(const TapResponse& pulse, double ui, double from, double to, double step,
                        const std::vector<int>& pattern) {
    return scan_phases(from, to, step, [&](double phase) { return pattern_eye(pulse, ui, phase, pattern); });
}

// ----------------------------------------------------------------------------
// Best codes on the grid
// ----------------------------------------------------------------------------
// With z_n = sign(b_n) y_n the eye is min over ones of z plus min over zeros
// of z, and z is linear in the tap weights, so each tap's signed levels are
// formed once per phase and the inner loop over the last tap's codes is a
// multiply-add and two minima per pattern bit. Before the taps that are
// still free are searched, the eye is bounded from the smallest one a and
// smallest zero b of the partial sum: it cannot exceed p_a + p_b plus the
// largest |g| times |z_a + z_b| of each free tap, and a branch whose bound
// is below the best eye so far is skipped.
GridEye best_grid_eye(const std::array<TapResponse, kTaps>& taps, const WeightTable& weights, int used_taps,
                      double ui, double from, double to, double coarse_step, const std::vector<int>& pattern) {
    FfeModel model;
    model.taps = taps;
    model.weights = weights;
    model.ui = ui;
    return best_grid_eye(model, used_taps, from, to, coarse_step, pattern);
}

// A compressing tap's levels pass its compression before its weight, so the
// eye stays linear in the weights and the search is unchanged.
GridEye best_grid_eye(const FfeModel& source, int used_taps, double from, double to, double coarse_step,
                      const std::vector<int>& pattern) {
    const auto& taps = source.taps;
    const WeightTable& weights = source.weights;
    const double ui = source.ui;
    if (used_taps < 1 || used_taps > kTaps) throw std::runtime_error("best_grid_eye: bad tap count");
    const std::size_t period = pattern.size();
    constexpr int kCodes = 2 * kMaxCode + 1;

    std::vector<std::size_t> order;
    for (std::size_t n = 0; n < period; ++n) if (pattern[n]) order.push_back(n);
    const std::size_t ones = order.size();
    for (std::size_t n = 0; n < period; ++n) if (!pattern[n]) order.push_back(n);

    std::array<std::array<double, kCodes>, kTaps> gain{};
    std::array<double, kTaps> largest{};
    for (int k = 0; k < kTaps; ++k)
        for (int code = -kMaxCode; code <= kMaxCode; ++code) {
            gain[k][code + kMaxCode] = k < used_taps ? weights.relative(k, code) : 0.0;
            largest[k] = std::max(largest[k], std::abs(gain[k][code + kMaxCode]));
        }

    GridEye best;
    auto search_phase = [&](double phase) {
        std::array<std::vector<double>, kTaps> z;
        for (int k = 0; k < kTaps; ++k) {
            z[k].assign(period, 0.0);
            if (k >= used_taps) continue;
            auto levels = pattern_levels(taps[k], ui, phase, pattern);
            for (double& level : levels) level = source.compression[k](level);
            for (std::size_t i = 0; i < period; ++i) z[k][i] = pattern[order[i]] ? levels[order[i]] : -levels[order[i]];
        }

        // bound on the eye of partial sum p with taps `free_from` onward still free
        auto bound = [&](const std::vector<double>& p, int free_from) {
            const std::size_t a = static_cast<std::size_t>(std::min_element(p.begin(), p.begin() + static_cast<long>(ones)) - p.begin());
            const std::size_t b = static_cast<std::size_t>(std::min_element(p.begin() + static_cast<long>(ones), p.end()) - p.begin());
            double value = p[a] + p[b];
            for (int k = free_from; k < kTaps; ++k) value += largest[k] * std::abs(z[k][a] + z[k][b]);
            return value;
        };

        const int codes[kTaps] = {kCodes, used_taps > 1 ? kCodes : 1, used_taps > 2 ? kCodes : 1, used_taps > 3 ? kCodes : 1};
        auto code_of = [&](int k, int index) { return codes[k] == 1 ? 0 : index - kMaxCode; };
        std::vector<double> p1(period), p2(period), p3(period);
        for (int a = 0; a < codes[0]; ++a) {
            const double g0 = gain[0][code_of(0, a) + kMaxCode];
            for (std::size_t i = 0; i < period; ++i) p1[i] = g0 * z[0][i];
            if (bound(p1, 1) <= best.eye) continue;
            for (int b = 0; b < codes[1]; ++b) {
                const double g1 = gain[1][code_of(1, b) + kMaxCode];
                for (std::size_t i = 0; i < period; ++i) p2[i] = p1[i] + g1 * z[1][i];
                if (bound(p2, 2) <= best.eye) continue;
                for (int c = 0; c < codes[2]; ++c) {
                    const double g2 = gain[2][code_of(2, c) + kMaxCode];
                    for (std::size_t i = 0; i < period; ++i) p3[i] = p2[i] + g2 * z[2][i];
                    if (bound(p3, 3) <= best.eye) continue;
                    for (int d = 0; d < codes[3]; ++d) {
                        const double g3 = gain[3][code_of(3, d) + kMaxCode];
                        const double* z3 = z[3].data();
                        double low_one = 1e300, low_zero = 1e300;
                        for (std::size_t i = 0; i < ones; ++i) low_one = std::min(low_one, p3[i] + g3 * z3[i]);
                        for (std::size_t i = ones; i < period; ++i) low_zero = std::min(low_zero, p3[i] + g3 * z3[i]);
                        const double eye = low_one + low_zero;
                        if (eye > best.eye)
                            best = {{code_of(0, a), code_of(1, b), code_of(2, c), code_of(3, d)}, eye, phase};
                    }
                }
            }
        }
    };

    for (double phase = from; phase <= to + 1e-15; phase += coarse_step) search_phase(phase);

    // polish: phase on the fine grid, then single-code steps, until neither moves
    FfeModel model = source;
    for (int k = used_taps; k < kTaps; ++k) std::fill(model.taps[k].volts.begin(), model.taps[k].volts.end(), 0.0);
    auto eye_at = [&](const Codes& codes, double phase) { return pattern_eye(model, codes, phase, pattern); };
    for (bool moved = true; moved;) {
        moved = false;
        const PhaseEye phase = best_phase_eye(model, best.codes, best.phase - coarse_step,
                                              best.phase + coarse_step, kFineStep, pattern);
        if (phase.eye > best.eye + 1e-9) {
            best.eye = phase.eye;
            best.phase = phase.phase;
            moved = true;
        }
        for (int k = 0; k < used_taps; ++k)
            for (int step : {-1, 1}) {
                Codes trial = best.codes;
                trial[k] = std::clamp(trial[k] + step, -kMaxCode, kMaxCode);
                const double eye = eye_at(trial, best.phase);
                if (eye > best.eye + 1e-9) {
                    best.codes = trial;
                    best.eye = eye;
                    moved = true;
                }
            }
    }
    return best;
}

// ----------------------------------------------------------------------------
// Statistical bathtub
// ----------------------------------------------------------------------------
double gaussian_tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

Bathtub statistical_bathtub(const TapResponse& pulse, double ui, const std::vector<int>& pattern,
                            double noise_v, double jitter_s, double target, double from, double to,
                            double step) {
    if (!(noise_v > 0) || !(jitter_s >= 0) || !(target > 0) || !(step > 0) || to <= from)
        throw std::runtime_error("statistical_bathtub: bad noise, jitter, target or phase range");

    // Levels on a fine phase grid that covers the jitter either side. The
    // jitter points sit on the same grid and carry Gaussian weights.
    const double grid = jitter_s > 0 ? std::min(step, kJitterGrid * jitter_s) : step;
    const long reach = jitter_s > 0 ? static_cast<long>(std::ceil(kJitterSpan * jitter_s / grid)) : 0;
    std::vector<double> weights;
    double total = 0;
    for (long i = -reach; i <= reach; ++i) {
        const double x = jitter_s > 0 ? static_cast<double>(i) * grid / jitter_s : 0.0;
        weights.push_back(std::exp(-0.5 * x * x));
        total += weights.back();
    }
    for (double& w : weights) w /= total;

    const long points = static_cast<long>(std::floor((to - from) / grid + 1e-9)) + 1;
    std::vector<double> table;
    for (long i = -reach; i < points + reach; ++i) {
        const auto levels = pattern_levels(pulse, ui, from + static_cast<double>(i) * grid, pattern);
        double sum = 0;
        for (std::size_t n = 0; n < levels.size(); ++n) sum += gaussian_tail((pattern[n] ? levels[n] : -levels[n]) / noise_v);
        table.push_back(sum / static_cast<double>(levels.size()));
    }

    Bathtub tub;
    const long stride = std::max(1L, std::lround(step / grid));
    for (long p = 0; p < points; p += stride) {
        double rate = 0;
        for (long i = -reach; i <= reach; ++i)
            rate += weights[static_cast<std::size_t>(i + reach)] * table[static_cast<std::size_t>(p + i + reach)];
        tub.phase.push_back(from + static_cast<double>(p) * grid);
        tub.rate.push_back(rate);
    }

    const auto best = static_cast<std::size_t>(std::min_element(tub.rate.begin(), tub.rate.end()) - tub.rate.begin());
    tub.best_phase = tub.phase[best];
    tub.best_rate = tub.rate[best];
    if (tub.best_rate > target) return tub;

    // edges found on log rate between the last point inside and the first outside
    auto edge = [&](std::size_t inside, std::size_t outside) {
        const double a = std::log10(std::max(tub.rate[inside], 1e-300));
        const double b = std::log10(std::max(tub.rate[outside], 1e-300));
        const double fraction = (std::log10(target) - a) / (b - a);
        return tub.phase[inside] + fraction * (tub.phase[outside] - tub.phase[inside]);
    };
    std::size_t left = best, right = best;
    while (left > 0 && tub.rate[left - 1] <= target) --left;
    while (right + 1 < tub.rate.size() && tub.rate[right + 1] <= target) ++right;
    const double left_edge = left > 0 ? edge(left, left - 1) : tub.phase.front();
    const double right_edge = right + 1 < tub.rate.size() ? edge(right, right + 1) : tub.phase.back();
    tub.margin_ui = (right_edge - left_edge) / ui;
    return tub;
}

}  // namespace hairline
