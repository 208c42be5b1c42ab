// ============================================================================
// test_channel_ngspice.cpp  ngspice channel deck against the inverse FFT
// ============================================================================
#include "channel.hpp"
#include "spice_model.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace hairline;
namespace fs = std::filesystem;

namespace {

// ----------------------------------------------------------------------------
// Limits
// ----------------------------------------------------------------------------
constexpr double error_limit      = 0.02;      // of the reference peak, 0 to 10 ns
constexpr double peak_time_limit  = 2e-12;     // s

constexpr double ui        = 80e-12;
constexpr double edge      = 20e-12;
constexpr double amplitude = 0.6;             // V differential, Thevenin
constexpr double step      = 1e-12;
constexpr double stop      = 10e-9;

std::string deck(Channel channel, const ChannelModel& model)
{
    const std::string name = subckt_name(channel);
    const PathParameters& path = model.path;
    char text[4096];
    std::snprintf(text, sizeof text,
                  "* %s pulse response\n"
                  ".include %s.sp\n"
                  "\n"
                  "* Transmitter, Thevenin per side\n"
                  "vtxp     txp   0     pulse(0 %g 0 %g %g %g 1)\n"
                  "vtxn     txn   0     pulse(0 %g 0 %g %g %g 1)\n"
                  "rtxp     txp   padp  %g\n"
                  "rtxn     txn   padn  %g\n"
                  "ctxp     padp  0     %g\n"
                  "ctxn     padn  0     %g\n"
                  "\n"
                  "* Channel and coupling capacitors\n"
                  "xchp     padp  linep %s\n"
                  "xchn     padn  linen %s\n"
                  "cacp     linep rxp   %g\n"
                  "cacn     linen rxn   %g\n"
                  "\n"
                  "* Receiver termination, pad and input\n"
                  "rrxp     rxp   0     %g\n"
                  "rrxn     rxn   0     %g\n"
                  "crxp     rxp   0     %g\n"
                  "crxn     rxn   0     %g\n"
                  "\n"
                  ".tran %g %g 0 %g\n"
                  ".control\n"
                  "set num_threads=1\n"
                  "run\n"
                  "linearize v(rxp) v(rxn)\n"
                  "let vdiff = v(rxp) - v(rxn)\n"
                  "wrdata %s.txt vdiff\n"
                  "quit\n"
                  ".endc\n"
                  ".end\n",
                  name.c_str(), name.c_str(),
                  amplitude / 2, edge, edge, ui - edge,
                  -amplitude / 2, edge, edge, ui - edge,
                  path.source_resistance, path.source_resistance,
                  path.tx_pad, path.tx_pad,
                  name.c_str(), name.c_str(),
                  path.coupling_capacitance, path.coupling_capacitance,
                  path.rx_termination, path.rx_termination,
                  path.rx_pad + path.rx_input, path.rx_pad + path.rx_input,
                  step, stop, step, name.c_str());
    return text;
}

// wrdata: one "time value" pair a line
bool read_wrdata(const fs::path& file, std::vector<double>& time, std::vector<double>& value)
{
    std::ifstream in(file);
    if (!in)
        return false;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        double t = 0.0;
        double v = 0.0;
        if (!(fields >> t >> v))
            return false;
        time.push_back(t);
        value.push_back(v);
    }
    return !time.empty();
}

// Peak position refined by a parabola through the three samples around it
double peak_time(const std::vector<double>& y, double dt)
{
    const std::size_t k = std::max_element(y.begin() + 1, y.end() - 1) - y.begin();
    const double curvature = y[k - 1] - 2.0 * y[k] + y[k + 1];
    const double offset = curvature == 0.0 ? 0.0 : 0.5 * (y[k - 1] - y[k + 1]) / curvature;
    return (static_cast<double>(k) + offset) * dt;
}

bool check(Channel channel, const std::string& ngspice, const fs::path& folder)
{
    const std::string name = subckt_name(channel);
    const ChannelModel model = channel_model(channel);
    const ChannelFit fit = fit_channel(model);

    std::ofstream(folder / (name + ".sp")) << spice_subckt(fit, name);
    std::ofstream(folder / (name + "_pulse.cir")) << deck(channel, model);

    const std::string command = "cd '" + folder.string() + "' && '" + ngspice + "' -b "
                              + name + "_pulse.cir > " + name + "_pulse.log 2>&1";
    const int status = std::system(command.c_str());
    if (status != 0) {
        std::cerr << name << ": ngspice failed (status " << status << "), see "
                  << (folder / (name + "_pulse.log")) << "\n";
        return false;
    }

    // An aborted run can still exit with 0, so the record must reach the stop time
    std::vector<double> time;
    std::vector<double> spice;
    if (!read_wrdata(folder / (name + ".txt"), time, spice) || time.back() < stop - step / 2) {
        std::cerr << name << ": ngspice output missing, garbled or short\n";
        return false;
    }
    const std::size_t count = static_cast<std::size_t>(std::llround(stop / step)) + 1;
    if (time.size() != count || std::abs(time[1] - time[0] - step) > 1e-15) {
        std::cerr << name << ": expected " << count << " points at " << step << " s\n";
        return false;
    }

    const std::vector<double> reference =
        pulse_response(model, ui, amplitude, step, stop + step, edge);

    double worst = 0.0;
    double worst_time = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        const double error = std::abs(spice[k] - reference[k]);
        if (error > worst) {
            worst = error;
            worst_time = time[k];
        }
    }
    const double peak = *std::max_element(reference.begin(), reference.end());
    const double spice_peak = *std::max_element(spice.begin(), spice.end());
    const double reference_time = peak_time(reference, step);
    const double spice_time = peak_time(spice, step);

    const bool error_ok = worst <= error_limit * peak;
    const bool time_ok = std::abs(spice_time - reference_time) <= peak_time_limit;
    std::printf("%-14s order %2d  delay %.4f ns  fit error %.2e\n", name.c_str(),
                fit.model.order(), fit.bulk_delay * 1e9, fit.max_error);
    std::printf("%-14s peak  fft %.5f V at %.2f ps  ngspice %.5f V at %.2f ps\n",
                name.c_str(), peak, reference_time * 1e12, spice_peak, spice_time * 1e12);
    std::printf("%-14s max error %.3f%% of peak at %.0f ps (limit %.1f%%)  %s\n",
                name.c_str(), 100.0 * worst / peak, worst_time * 1e12, 100.0 * error_limit,
                error_ok ? "pass" : "FAIL");
    std::printf("%-14s peak time difference %.2f ps (limit %.1f ps)  %s\n", name.c_str(),
                (spice_time - reference_time) * 1e12, peak_time_limit * 1e12,
                time_ok ? "pass" : "FAIL");
    return error_ok && time_ok;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: channel_ngspice_test NGSPICE RUN_FOLDER\n";
        return 2;
    }

    // A fresh folder with no .spiceinit, since the deck holds no transistors
    const fs::path folder = argv[2];
    std::error_code ignored;
    fs::remove_all(folder, ignored);
    fs::create_directories(folder);

    bool pass = true;
    for (Channel channel : {Channel::long_trace, Channel::short_trace})
        pass = check(channel, argv[1], folder) && pass;
    return pass ? 0 : 1;
}
