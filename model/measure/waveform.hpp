// ============================================================================
// waveform.hpp  interpolation and threshold crossings of sampled waveforms
// ============================================================================
#pragma once

#include <cstddef>
#include <limits>
#include <string>
#include <vector>

namespace hairline {

enum class Edge { rising, falling };

// Throws unless the two vectors have equal length, at least two points, and
// time never runs backwards.
void check_waveform(const std::vector<double>& time, const std::vector<double>& values,
                    const std::string& what);

// Linear interpolation with a cursor, so samples taken in time order cost
// one step each. Where time repeats (a breakpoint) the later value is used.
class Sampler {
public:
    Sampler(const std::vector<double>& time, const std::vector<double>& values);

    // Throws outside the waveform's time span.
    double operator()(double t);

private:
    const std::vector<double>& time_;
    const std::vector<double>& values_;
    double tolerance_;
    std::size_t cursor_ = 0;
};

double interpolate(const std::vector<double>& time, const std::vector<double>& values, double t);

// Instants at which the waveform passes the threshold in the given sense,
// interpolated between samples. A sample equal to the threshold counts as
// above it, so a waveform touching the threshold gives one crossing.
std::vector<double> find_crossings(const std::vector<double>& time, const std::vector<double>& values,
                                   double threshold, Edge edge,
                                   double from = -std::numeric_limits<double>::infinity(),
                                   double to = std::numeric_limits<double>::infinity());

}  // namespace hairline
