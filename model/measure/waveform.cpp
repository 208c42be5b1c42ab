// ============================================================================
// waveform.cpp  interpolation and threshold crossings of sampled waveforms
// ============================================================================
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace hairline {

void check_waveform(const std::vector<double>& time, const std::vector<double>& values,
                    const std::string& what)
{
    if (time.size() != values.size())
        throw std::runtime_error(what + ": " + std::to_string(values.size()) + " values against " +
                                 std::to_string(time.size()) + " time points");
    if (time.size() < 2)
        throw std::runtime_error(what + ": fewer than two points");
    for (std::size_t index = 1; index < time.size(); ++index)
        if (!(time[index] >= time[index - 1]))
            throw std::runtime_error(what + ": time runs backwards at point " + std::to_string(index));
}

// ============================================================================
// Interpolation
// ============================================================================

// Instants a hair outside the span come from rounding in t = k * step and
// are clamped to its ends.
Sampler::Sampler(const std::vector<double>& time, const std::vector<double>& values)
    : time_(time), values_(values)
{
    check_waveform(time, values, "waveform");
    tolerance_ = 1e-9 * (time.back() - time.front());
}

double Sampler::operator()(double t)
{
    if (!(t >= time_.front() - tolerance_ && t <= time_.back() + tolerance_))
        throw std::runtime_error("sample at " + std::to_string(t) + " s is outside the waveform (" +
                                 std::to_string(time_.front()) + " to " + std::to_string(time_.back()) + " s)");
    t = std::clamp(t, time_.front(), time_.back());

    if (t < time_[cursor_])
        cursor_ = static_cast<std::size_t>(std::upper_bound(time_.begin(), time_.end(), t) - time_.begin()) - 1;
    while (cursor_ + 1 < time_.size() && time_[cursor_ + 1] <= t)
        ++cursor_;
    if (cursor_ + 1 == time_.size())
        return values_.back();

    const double t0 = time_[cursor_], t1 = time_[cursor_ + 1];
    const double v0 = values_[cursor_], v1 = values_[cursor_ + 1];
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

double interpolate(const std::vector<double>& time, const std::vector<double>& values, double t)
{
    return Sampler(time, values)(t);
}

// ============================================================================
// Crossings
// ============================================================================

std::vector<double> find_crossings(const std::vector<double>& time, const std::vector<double>& values,
                                   double threshold, Edge edge, double from, double to)
{
    check_waveform(time, values, "waveform");

    std::vector<double> crossings;
    bool above = values.front() >= threshold;
    for (std::size_t index = 1; index < time.size(); ++index) {
        const bool now_above = values[index] >= threshold;
        if (now_above == above)
            continue;
        above = now_above;
        if ((edge == Edge::rising) != now_above)
            continue;

        const double t0 = time[index - 1], t1 = time[index];
        const double v0 = values[index - 1], v1 = values[index];
        const double t = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0);
        if (t >= from && t <= to)
            crossings.push_back(t);
    }
    return crossings;
}

}  // namespace hairline
