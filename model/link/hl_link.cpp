// ============================================================================
// hl_link.cpp  link model command line
// ============================================================================
#include "bit_sequence.hpp"
#include "raw_file.hpp"
#include "waveform.hpp"
#include "channel_taps.hpp"
#include "characterisation.hpp"
#include "code_fit.hpp"
#include "ffe_model.hpp"
#include "pattern_eye.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace hairline;

namespace {

constexpr double kGrid = 1e-12;
constexpr double kResponseSpan = 1.25e-9;

struct Arguments {
    std::string command;
    std::map<std::string, std::string> options;
    std::vector<std::string> positional;

    const std::string& get(const std::string& name) const {
        auto found = options.find(name);
        if (found == options.end()) throw std::runtime_error("missing option --" + name);
        return found->second;
    }
};

Arguments parse(int argc, char** argv) {
    if (argc < 2) throw std::runtime_error("usage: hl_link fit|wave|fold|compression ...");
    Arguments arguments;
    arguments.command = argv[1];
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) == 0) {
            if (i + 1 >= argc) throw std::runtime_error("option " + word + " needs a value");
            arguments.options[word.substr(2)] = argv[++i];
        } else {
            arguments.positional.push_back(word);
        }
    }
    return arguments;
}

double number(const std::string& text) {
    std::size_t used = 0;
    double value = std::stod(text, &used);
    if (used != text.size()) throw std::runtime_error("not a number: " + text);
    return value;
}

std::vector<int> spacing_list(const std::string& text) {
    std::vector<int> list;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ',')) list.push_back(static_cast<int>(number(item)));
    if (list.empty()) throw std::runtime_error("no spacing codes");
    return list;
}

FfeModel load_model(const std::string& folder, int spacing, double ui, double t_pulse) {
    FfeModel model;
    model.ui = ui;
    model.weights = read_weight_table(folder + "/weights.txt");
    for (int k = 0; k < kTaps; ++k) {
        const std::string path = folder + "/tap_s" + std::to_string(spacing) + "_k" + std::to_string(k) + ".raw";
        model.taps[k] = read_tap_response(path, t_pulse, kGrid, kResponseSpan);
    }
    return model;
}

std::map<std::string, double> read_figures(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::map<std::string, double> figures;
    std::string name, equals, value;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        if (fields >> name >> equals >> value && equals == "=") figures[name] = number(value);
    }
    return figures;
}

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------
int fit(const Arguments& arguments) {
    const double ui = number(arguments.get("ui"));
    const double t_pulse = number(arguments.get("pulse-start-ps")) * 1e-12;
    const std::vector<int> pattern = prbs7_bits(127);
    FitResult best;
    best.peak_eye = -1e9;
    GridEye best_grid;
    for (int spacing : spacing_list(arguments.get("spacings"))) {
        FfeModel model = load_model(arguments.get("taps"), spacing, ui, t_pulse);
        FitResult result = fit_codes(model, 0.0, kResponseSpan - 4 * ui, 2e-12);
        result.spacing = spacing;
        std::printf("spacing %2d: least squares %3d %3d %3d %3d  peak eye %.1f mV at %.0f ps\n",
                    spacing, result.codes[0], result.codes[1], result.codes[2], result.codes[3],
                    result.peak_eye * 1e3, result.sample_time * 1e12);

        // The grid codes are printed for reference only. At ss_hot with doubled
        // wires they gave 45 mV on the model but 35 mV on transistors, where the
        // least-squares codes gave 45 mV.
        GridEye grid = best_grid_eye(model.taps, model.weights, kTaps, ui, 0.0, kResponseSpan - 4 * ui, 8e-12, pattern);
        std::printf("spacing %2d: grid          %3d %3d %3d %3d  PRBS7 eye %.1f mV at %.0f ps\n",
                    spacing, grid.codes[0], grid.codes[1], grid.codes[2], grid.codes[3],
                    grid.eye * 1e3, grid.phase * 1e12);
        if (result.peak_eye > best.peak_eye) {
            best_grid = grid;
            best = result;
        }
    }
    std::printf("dly = %d\n", best.spacing);
    for (int k = 0; k < kTaps; ++k) std::printf("w%d = %d\n", k, best.codes[k]);
    for (int k = 0; k < kTaps; ++k) std::printf("grid_code%d = %d\n", k, best_grid.codes[k]);
    for (int k = 0; k < kTaps; ++k) std::printf("ls_weight%d = %.4f\n", k, best.continuous[k]);
    std::printf("sample_time_ps = %.1f\n", best.sample_time * 1e12);
    std::printf("model_peak_eye_mv = %.2f\n", best.peak_eye * 1e3);
    std::printf("grid_eye_mv = %.2f\n", best_grid.eye * 1e3);
    return best.peak_eye > 0 ? 0 : 3;
}

void write_ascii_raw(const std::string& path, const std::vector<double>& y, double dt) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "Title: link model\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        << "No. Variables: 3\nNo. Points: " << y.size() << "\nVariables:\n"
        << "\t0\ttime\ttime\n\t1\tv(sum_p)\tvoltage\n\t2\tv(sum_n)\tvoltage\nValues:\n";
    out.precision(12);
    for (std::size_t i = 0; i < y.size(); ++i)
        out << ' ' << i << '\t' << static_cast<double>(i) * dt << "\n\t" << 0.5 * y[i] << "\n\t" << -0.5 * y[i] << '\n';
    if (!out) throw std::runtime_error("write failed: " + path);
}

// Tap responses from a characterisation folder, carried through the channel.
// The lane deck keeps line_delay of the channel's bulk delay, so the pulses
// are moved earlier by the rest.
FfeModel model_from_characterisation(const Arguments& arguments, int spacing, double line_delay) {
    const Characterisation characterisation = read_characterisation(arguments.get("char"));
    const ChannelModel channel = channel_for(arguments.get("channel"));
    const ChannelTaps taps = channel_taps(characterisation, channel, response_length(channel));
    const auto found = taps.find(spacing);
    if (found == taps.end()) throw std::runtime_error("spacing " + std::to_string(spacing) + " not characterised");
    const double advance = bulk_delay(channel) - line_delay;
    FfeModel model;
    model.ui = characterisation.ui();
    model.weights = characterisation.weights;
    model.compression = characterisation.compression;
    for (int k = 0; k < kTaps; ++k) {
        const TapResponse& full = found->second[k];
        const auto skip = static_cast<std::size_t>(std::lround(advance / full.dt));
        if (skip >= full.volts.size()) throw std::runtime_error("channel delay beyond the tap response");
        model.taps[k].dt = full.dt;
        model.taps[k].volts.assign(full.volts.begin() + static_cast<long>(skip), full.volts.end());
    }
    return model;
}

int wave(const Arguments& arguments) {
    const double ui = number(arguments.get("ui"));
    const double t_pulse = number(arguments.get("pulse-start-ps")) * 1e-12;
    const int spacing = static_cast<int>(number(arguments.get("spacing")));
    FfeModel model = arguments.options.count("char")
                         ? model_from_characterisation(arguments, spacing, number(arguments.get("line-delay-ps")) * 1e-12)
                         : load_model(arguments.get("taps"), spacing, ui, t_pulse);
    auto figures = read_figures(arguments.get("codes"));
    Codes codes{};
    for (int k = 0; k < kTaps; ++k) {
        auto found = figures.find("w" + std::to_string(k));
        if (found == figures.end()) throw std::runtime_error("no code w" + std::to_string(k));
        codes[k] = static_cast<int>(found->second);
    }
    const std::vector<int> bits = read_bits(arguments.get("bits"));
    const double t_end = t_pulse + static_cast<double>(bits.size()) * ui + kResponseSpan;
    write_ascii_raw(arguments.get("out"), model.waveform(codes, bits, t_pulse, kGrid, t_end), kGrid);
    return 0;
}

// Fitted compression of each tap path, from the folder's large-signal runs
int compression(const Arguments& arguments) {
    const Characterisation characterisation = read_characterisation(arguments.get("char"));
    const LargeSignal& large = characterisation.large;
    if (large.spacing < 0) throw std::runtime_error(arguments.get("char") + " holds no large-signal runs");
    std::printf("large_spacing = %d\n", large.spacing);
    for (int k = 0; k < kTaps; ++k) {
        const CompressionFit& fit = large.fits[k];
        std::printf("saturation_mv_k%d = %.2f\n", k, fit.law.linear() ? 1e9 : 1e3 * fit.law.saturation);
        std::printf("knee_k%d = %.2f\n", k, fit.law.knee);
        std::printf("fit_rms_mv_k%d = %.3f\n", k, 1e3 * fit.rms);
        for (std::size_t j = 0; j < fit.linear.size(); ++j)
            std::printf("settled_mv_k%d_a%ld = %.2f %.2f\n", k, std::lround(100 * large.tx_scales[j]),
                        1e3 * fit.linear[j], 1e3 * fit.recorded[j]);
    }
    return 0;
}

// Traces folded over two unit intervals around the eye centre, for plots.
int fold(const Arguments& arguments) {
    const RawFile raw = RawFile::read(arguments.get("raw"));
    const double ui = number(arguments.get("ui"));
    const double centre = number(arguments.get("centre-ps")) * 1e-12;
    const double from = number(arguments.get("from"));
    const double to = number(arguments.get("to"));
    const auto& time = raw.time();
    const auto& positive = raw.vector(arguments.get("pos"));
    const auto& negative = raw.vector(arguments.get("neg"));
    std::ofstream out(arguments.get("out"));
    if (!out) throw std::runtime_error("cannot write " + arguments.get("out"));
    out << "trace,offset_ps,volts\n";
    const double first = centre + std::ceil((from - centre) / ui) * ui;
    int trace = 0;
    for (double t_centre = first; t_centre + ui <= to; t_centre += ui, ++trace)
        for (double offset = -ui; offset <= ui + 1e-15; offset += 1e-12) {
            const double t = t_centre + offset;
            out << trace << ',' << offset * 1e12 << ','
                << interpolate(time, positive, t) - interpolate(time, negative, t) << '\n';
        }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Arguments arguments = parse(argc, argv);
        if (arguments.command == "fit") return fit(arguments);
        if (arguments.command == "wave") return wave(arguments);
        if (arguments.command == "fold") return fold(arguments);
        if (arguments.command == "compression") return compression(arguments);
        throw std::runtime_error("unknown command " + arguments.command);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "hl_link: %s\n", error.what());
        return 2;
    }
}
