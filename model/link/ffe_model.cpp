// ============================================================================
// ffe_model.cpp  FFE output from characterised tap responses
// ============================================================================
#include "ffe_model.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace hairline {

double TapResponse::at(double t) const {
    if (volts.empty() || t < 0) return 0.0;
    const double position = t / dt;
    const auto index = static_cast<std::size_t>(position);
    if (index + 1 >= volts.size()) return 0.0;
    const double fraction = position - static_cast<double>(index);
    return volts[index] + fraction * (volts[index + 1] - volts[index]);
}

double WeightTable::relative(int tap, int code) const {
    const double full = gain[tap][2 * kMaxCode];
    if (full == 0.0) throw std::runtime_error("weight table: tap " + std::to_string(tap) + " has no gain at code +15");
    return gain[tap][code + kMaxCode] / full;
}

int WeightTable::nearest_code(int tap, double relative_weight) const {
    int best = 0;
    double distance = 1e300;
    for (int code = -kMaxCode; code <= kMaxCode; ++code) {
        const double d = std::abs(relative(tap, code) - relative_weight);
        if (d < distance) {
            distance = d;
            best = code;
        }
    }
    return best;
}

bool FfeModel::linear() const {
    for (const Compression& c : compression)
        if (!c.linear()) return false;
    return true;
}

// sum of a_k q_k over the linear taps, or over every tap
TapResponse FfeModel::weighted_sum(const Codes& codes, bool compressed_taps) const {
    TapResponse sum;
    sum.dt = taps[0].dt;
    sum.volts.assign(taps[0].volts.size(), 0.0);
    for (int k = 0; k < kTaps; ++k) {
        if (!compressed_taps && !compression[k].linear()) continue;
        const double a = weights.relative(k, codes[k]);
        if (taps[k].volts.size() != sum.volts.size() || taps[k].dt != sum.dt)
            throw std::runtime_error("tap responses differ in grid");
        for (std::size_t i = 0; i < sum.volts.size(); ++i) sum.volts[i] += a * taps[k].volts[i];
    }
    return sum;
}

TapResponse FfeModel::pulse(const Codes& codes) const { return weighted_sum(codes, true); }

namespace {

// y += scale * sum_n b_n r(t - t_n) on the output grid
void superpose(const TapResponse& r, double scale, const std::vector<int>& bits, double t_start, double ui,
               double dt, std::vector<double>& y) {
    const double span = r.dt * static_cast<double>(r.volts.size());
    for (std::size_t n = 0; n < bits.size(); ++n) {
        const double symbol = bits[n] ? scale : -scale;
        const double t_bit = t_start + static_cast<double>(n) * ui;
        const auto first = static_cast<std::size_t>(std::max(0.0, std::ceil(t_bit / dt)));
        for (std::size_t i = first; i < y.size(); ++i) {
            const double tau = static_cast<double>(i) * dt - t_bit;
            if (tau >= span) break;
            y[i] += symbol * r.at(tau);
        }
    }
}

}  // namespace

std::vector<double> FfeModel::waveform(const Codes& codes, const std::vector<int>& bits,
                                       double t_start, double dt, double t_end) const {
    const auto points = static_cast<std::size_t>(std::floor(t_end / dt)) + 1;
    std::vector<double> y(points, 0.0);
    superpose(weighted_sum(codes, linear()), 1.0, bits, t_start, ui, dt, y);
    if (linear()) return y;

    std::vector<double> s(points);
    for (int k = 0; k < kTaps; ++k) {
        if (compression[k].linear()) continue;
        std::fill(s.begin(), s.end(), 0.0);
        superpose(taps[k], 1.0, bits, t_start, ui, dt, s);
        const double a = weights.relative(k, codes[k]);
        for (std::size_t i = 0; i < points; ++i) y[i] += a * compression[k](s[i]);
    }
    return y;
}

WeightTable read_weight_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open weight table " + path);
    WeightTable table;
    std::array<std::array<bool, 2 * kMaxCode + 1>, kTaps> seen{};
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        int tap = 0;
        int code = 0;
        double gain = 0;
        std::string extra;
        if (!(fields >> tap >> code >> gain) || (fields >> extra) || tap < 0 || tap >= kTaps ||
            code < -kMaxCode || code > kMaxCode || !std::isfinite(gain))
            throw std::runtime_error(path + ":" + std::to_string(line_number) + ": unreadable line '" + line + "'");
        table.gain[tap][code + kMaxCode] = gain;
        seen[tap][code + kMaxCode] = true;
    }
    for (int k = 0; k < kTaps; ++k)
        for (int c = 0; c <= 2 * kMaxCode; ++c)
            if (!seen[k][c])
                throw std::runtime_error(path + ": tap " + std::to_string(k) + " code " +
                                         std::to_string(c - kMaxCode) + " missing");
    return table;
}

}  // namespace hairline
