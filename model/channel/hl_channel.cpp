// ============================================================================
// hl_channel.cpp  channel model command line
// ============================================================================
#include "channel.hpp"
#include "spice_model.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

using namespace hairline;

namespace {

constexpr double pi = 3.14159265358979323846;

const char* usage =
    "usage: hl_channel subckt   long|short OUTFILE\n"
    "       hl_channel response long|short OUTFILE.csv [--cin F]\n"
    "       hl_channel pulse    long|short OUTFILE.csv [--ui S] [--amplitude V]\n"
    "                           [--dt S] [--length S] [--edge S] [--cin F]\n"
    "       hl_channel summary  long|short\n";

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, double> options;

    double option(const std::string& name, double fallback) const
    {
        const auto found = options.find(name);
        return found == options.end() ? fallback : found->second;
    }
};

Arguments parse(int argc, char** argv)
{
    Arguments arguments;
    for (int k = 1; k < argc; ++k) {
        const std::string word = argv[k];
        if (word.rfind("--", 0) == 0) {
            if (k + 1 >= argc)
                throw std::invalid_argument("missing value for " + word);
            arguments.options[word.substr(2)] = std::stod(argv[++k]);
        } else {
            arguments.positional.push_back(word);
        }
    }
    return arguments;
}

std::ofstream open_output(const std::string& path)
{
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error("cannot write " + path);
    return file;
}

double db(Complex value) { return 20.0 * std::log10(std::abs(value)); }
double degrees(Complex value) { return std::arg(value) * 180.0 / pi; }

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------
void write_subckt(Channel channel, const std::string& path)
{
    std::ofstream file = open_output(path);
    file << spice_subckt(channel);
}

void write_response(Channel channel, const std::string& path, double rx_input)
{
    const ChannelModel model = channel_model(channel, rx_input);
    const ChannelFit fit = fit_channel(model);

    std::ofstream file = open_output(path);
    file << "frequency_hz,s21_db,s21_phase_deg,fit_s21_db,fit_error,"
            "full_path_db,full_path_phase_deg\n";
    char line[256];
    for (int k = 1; k <= 4000; ++k) {
        const double f = k * 10e6;
        const Complex s21 = channel_s21(model, f);
        const Complex fitted = fit.s21(f);
        const Complex full = full_path(model, f);
        std::snprintf(line, sizeof line, "%.6e,%.6f,%.4f,%.6f,%.3e,%.6f,%.4f\n", f,
                      db(s21), degrees(s21), db(fitted), std::abs(fitted - s21), db(full),
                      degrees(full));
        file << line;
    }
}

void write_pulse(Channel channel, const std::string& path, const Arguments& arguments)
{
    const double ui = arguments.option("ui", 80e-12);
    const double amplitude = arguments.option("amplitude", 0.6);
    const double dt = arguments.option("dt", 1e-12);
    const double length = arguments.option("length", 10e-9);
    const double edge = arguments.option("edge", 20e-12);
    const double rx_input = arguments.option("cin", 20e-15);

    const std::vector<double> response =
        pulse_response(channel, ui, amplitude, dt, length, rx_input, edge);

    std::ofstream file = open_output(path);
    file << "time_s,v_rx_diff\n";
    char line[64];
    for (std::size_t k = 0; k < response.size(); ++k) {
        std::snprintf(line, sizeof line, "%.6e,%.9e\n", k * dt, response[k]);
        file << line;
    }
}

void print_summary(Channel channel)
{
    const ChannelModel model = channel_model(channel);
    const ChannelFit fit = fit_channel(model);
    const LineParameters& line = model.line;
    constexpr double inch = 0.0254;

    const double dt = 1e-12;
    const std::vector<double> pulse = pulse_response(model, 80e-12, 0.6, dt, 10e-9);
    std::size_t peak = 0;
    for (std::size_t k = 1; k < pulse.size(); ++k)
        if (pulse[k] > pulse[peak])
            peak = k;

    std::printf("channel                %s\n", channel_name(channel).c_str());
    std::printf("length                 %.1f in\n", line.length / inch);
    std::printf("loss at 6.25 GHz       %.4f dB\n", -db(channel_s21(model, loss_frequency)));
    std::printf("loss scale             %.6f\n", model.loss_scale);
    std::printf("dc resistance          %.4f ohm/in\n", line.dc_resistance * inch);
    std::printf("skin resistance        %.4e ohm/(in sqrt(Hz))\n", line.skin_resistance * inch);
    std::printf("inductance             %.4e H/in\n", line.inductance * inch);
    std::printf("capacitance at 1 GHz   %.4e F/in\n", line.capacitance * inch);
    std::printf("tan delta              %.6f\n", line.tan_delta);
    std::printf("bulk delay             %.4f ns\n", fit.bulk_delay * 1e9);
    std::printf("fit order              %d\n", fit.model.order());
    std::printf("fit error to 40 GHz    %.3e\n", fit.max_error);
    std::printf("fit dc error           %.3e\n", fit.dc_error);
    std::printf("pulse peak             %.5f V at %.0f ps (0.6 V, 80 ps pulse)\n",
                pulse[peak], peak * dt * 1e12);
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        const Arguments arguments = parse(argc, argv);
        const auto& words = arguments.positional;
        if (words.size() < 2) {
            std::cerr << usage;
            return 2;
        }

        const std::string& command = words[0];
        const Channel channel = channel_from_name(words[1]);
        if (command == "summary") {
            print_summary(channel);
            return 0;
        }
        if (words.size() != 3) {
            std::cerr << usage;
            return 2;
        }

        if (command == "subckt")
            write_subckt(channel, words[2]);
        else if (command == "response")
            write_response(channel, words[2], arguments.option("cin", 20e-15));
        else if (command == "pulse")
            write_pulse(channel, words[2], arguments);
        else {
            std::cerr << usage;
            return 2;
        }
    } catch (const std::exception& error) {
        std::cerr << "hl_channel: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
