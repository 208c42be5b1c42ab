// ============================================================================
// tap_io.cpp  tap responses from characterisation raw files
// ============================================================================
#include "ffe_model.hpp"
#include "raw_file.hpp"
#include "waveform.hpp"

#include <cmath>
#include <stdexcept>

namespace hairline {

TapResponse read_tap_response(const std::string& raw_path, double t_pulse, double dt, double length) {
    const RawFile raw = RawFile::read(raw_path);
    const auto& time = raw.time();
    const auto& positive = raw.vector("v(sum_p)");
    const auto& negative = raw.vector("v(sum_n)");
    if (time.back() < t_pulse + length)
        throw std::runtime_error(raw_path + ": run ends before the recorded span");

    std::vector<double> differential(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) differential[i] = positive[i] - negative[i];

    // static offset of the tap at +15, taken before any signal arrives
    const double baseline = interpolate(time, differential, t_pulse);

    Sampler sample(time, differential);
    TapResponse response;
    response.dt = dt;
    const auto points = static_cast<std::size_t>(std::floor(length / dt));
    response.volts.reserve(points);
    for (std::size_t i = 0; i < points; ++i)
        response.volts.push_back(sample(t_pulse + static_cast<double>(i) * dt) - baseline);
    return response;
}

}  // namespace hairline
