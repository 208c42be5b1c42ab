// ============================================================================
// make_char_case.cpp  synthetic characterisation folder for the tests
// ============================================================================
#include "channel_taps.hpp"
#include "characterisation.hpp"

#include <unsupported/Eigen/FFT>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <stdexcept>

using namespace hairline;

namespace {

// Tap k at the summing node is the pad voltage through two poles, delayed by
// kLatency plus k times the spacing's delay and scaled by kTapGain[k].
constexpr double kPi = 3.14159265358979323846;
constexpr double kDt = 1e-12;
constexpr double kRawStep = 2e-12;
constexpr double kRecord = 1.5e-9;         // after the pulse
constexpr double kBandwidth = 15e9;        // each pole
constexpr double kLatency = 12e-12;        // pad to summing node
constexpr double kEdge = 20e-12;
constexpr double kCommonMode = 0.55;
constexpr double kSumOffset = 0.003;       // static, taken off by the reader
constexpr double kTapGain[kTaps] = {0.36, 0.34, 0.33, 0.32};

void write_raw(const std::string& path, const std::vector<double>& time, const std::vector<double>& sum,
               const std::vector<double>& pad) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "Title: synthetic tap response\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        << "No. Variables: 5\nNo. Points: " << time.size() << "\nVariables:\n"
        << "\t0\ttime\ttime\n\t1\tv(sum_p)\tvoltage\n\t2\tv(sum_n)\tvoltage\n"
        << "\t3\tv(pad_p)\tvoltage\n\t4\tv(pad_n)\tvoltage\nValues:\n";
    out.precision(12);
    for (std::size_t i = 0; i < time.size(); ++i)
        out << ' ' << i << '\t' << time[i] << "\n\t" << kCommonMode + 0.5 * (sum[i] + kSumOffset) << "\n\t"
            << kCommonMode - 0.5 * (sum[i] + kSumOffset) << "\n\t" << 0.5 * pad[i] << "\n\t" << -0.5 * pad[i] << '\n';
    if (!out) throw std::runtime_error("write failed: " + path);
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc != 3) throw std::runtime_error("usage: make_char_case SOURCE OUTPUT");
        const std::string source = argv[1], output = argv[2];
        std::filesystem::remove_all(output);
        std::filesystem::create_directories(output);
        for (const char* name : {"params.txt", "spacing.txt", "weights.txt", "monitor.txt"})
            std::filesystem::copy_file(source + "/" + name, output + "/" + name);

        const CharParameters params = read_char_parameters(output + "/params.txt");
        const auto spacing = read_spacing_table(output + "/spacing.txt");
        const double ui = params.ui_ps * 1e-12;
        const double t_pulse = params.tx_start_ps * 1e-12;

        // pad: the channel code's pulse starts rising at t = 0, half an edge
        // before its 50 % point, which sits at tx_start_ps
        const std::size_t n = 4096;
        const auto direct = direct_path(channel_model(Channel::long_trace));
        std::vector<double> pad = pulse_response(direct, ui, kTxFullAmplitude * params.tx_scale, kDt,
                                                 static_cast<double>(n) * kDt);
        const double pad_start = t_pulse - kEdge / 2;

        Eigen::FFT<double> fft;
        fft.SetFlag(Eigen::FFT<double>::HalfSpectrum);
        std::vector<Complex> pad_spectrum;
        fft.fwd(pad_spectrum, pad);
        const double df = 1.0 / (static_cast<double>(n) * kDt);

        std::vector<double> time;
        for (double t = 0; t <= t_pulse + kRecord + 1e-15; t += kRawStep) time.push_back(t);

        auto on_raw_grid = [&](const std::vector<double>& samples) {
            std::vector<double> values;
            for (double t : time) {
                const double x = (t - pad_start) / kDt;
                const long i = static_cast<long>(std::floor(x));
                if (i < 0 || i + 1 >= static_cast<long>(samples.size())) {
                    values.push_back(0.0);
                    continue;
                }
                const double f = x - static_cast<double>(i);
                values.push_back(samples[static_cast<std::size_t>(i)] * (1 - f) +
                                 samples[static_cast<std::size_t>(i) + 1] * f);
            }
            return values;
        };
        const std::vector<double> pad_raw = on_raw_grid(pad);

        for (int dly : params.spacings) {
            for (int k = 0; k < kTaps; ++k) {
                const double delay = kLatency + k * spacing.at(dly) * 1e-12;
                std::vector<Complex> spectrum = pad_spectrum;
                for (std::size_t i = 0; i < spectrum.size(); ++i) {
                    const double f = static_cast<double>(i) * df;
                    const Complex pole = 1.0 / (1.0 + Complex(0, f / kBandwidth));
                    spectrum[i] *= kTapGain[k] * pole * pole * std::exp(Complex(0, -2 * kPi * f * delay));
                }
                spectrum.back() = spectrum.back().real();
                std::vector<double> sum;
                fft.inv(sum, spectrum, static_cast<Eigen::Index>(n));
                write_raw(output + "/tap_s" + std::to_string(dly) + "_k" + std::to_string(k) + ".raw", time,
                          on_raw_grid(sum), pad_raw);
            }
        }
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "make_char_case: %s\n", error.what());
        return 1;
    }
}
