// ============================================================================
// hl_train.cpp  training by the logic on the lane model, then a long run
// ============================================================================
#include "bit_check.hpp"
#include "bit_sequence.hpp"
#include "channel_taps.hpp"
#include "characterisation.hpp"
#include "code_fit.hpp"
#include "lane_model.hpp"
#include "logic_harness.hpp"
#include "pattern_eye.hpp"
#include "train_bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

using namespace hairline;

namespace {

const char* const kUsage =
    "usage: hl_train --char DIR [--channel long|short|fr4:INCHES (long)] [--taps 4|2 (4)]\n"
    "                [--seed N (1)] [--bits N (1000000)] [--data-clock-ps X (200)]\n"
    "                [--monitor-ph0-ps X (data clock)] [--out DIR (.)] [--limit CYCLES (1000000)]\n"
    "                [--trace-every CYCLES (64)] [--noise-mv X (2)] [--jitter-ui X (0.01)]\n"
    "                [--word-delay-ps X (100)] [--cdr-steps N (1)] [--spacing-table 0|1 (1)]\n"
    "                [--slicer-sigma-mv X (10)] [--ffe-sigma-mv X (20)]\n"
    "  cases:        [--slicer-offset-mv 0|1|m:MV ...] [--ffe-offset-mv MV] [--vtga-offset-mv K:MV ...]\n"
    "                [--stuck-monitor 0|1] [--clock-shift-ps X] [--amplitude X]\n";

constexpr double kTargetRate = 1e-12;
constexpr double kPadRatioLow = 0.8;
constexpr double kPadRatioHigh = 1.25;
constexpr int kPositionsPerUi = 16;
constexpr std::size_t kEdgeBits = 128;     // recorded bits at either end the logic may not have counted

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Arguments
// ----------------------------------------------------------------------------
class Arguments {
public:
    Arguments(int argc, char** argv) {
        const std::set<std::string> allowed = {
            "--char", "--channel", "--taps", "--seed", "--bits", "--data-clock-ps", "--monitor-ph0-ps",
            "--out", "--limit", "--trace-every", "--word-delay-ps", "--cdr-steps", "--spacing-table",
            "--noise-mv", "--jitter-ui", "--slicer-offset-mv", "--ffe-offset-mv", "--vtga-offset-mv",
            "--stuck-monitor", "--clock-shift-ps", "--amplitude", "--slicer-sigma-mv", "--ffe-sigma-mv"};
        const std::set<std::string> repeatable = {"--slicer-offset-mv", "--vtga-offset-mv"};
        for (int i = 1; i < argc; ++i) {
            const std::string key = argv[i];
            if (!allowed.count(key)) throw UsageError("unknown option " + key);
            if (i + 1 >= argc) throw UsageError("option " + key + " needs a value");
            if (values_.count(key) && !repeatable.count(key)) throw UsageError("option " + key + " given twice");
            values_[key].push_back(argv[++i]);
        }
    }

    std::string text(const std::string& key, const std::string& fallback) const {
        auto found = values_.find(key);
        return found == values_.end() ? fallback : found->second.front();
    }
    std::string required(const std::string& key) const {
        auto found = values_.find(key);
        if (found == values_.end()) throw UsageError("missing option " + key);
        return found->second.front();
    }
    double number(const std::string& key, double fallback) const {
        auto found = values_.find(key);
        return found == values_.end() ? fallback : parse_number(found->second.front(), key);
    }
    long integer(const std::string& key, long fallback) const {
        const double value = number(key, static_cast<double>(fallback));
        if (value != std::floor(value)) throw UsageError(key + " must be a whole number");
        return static_cast<long>(value);
    }
    std::vector<std::string> all(const std::string& key) const {
        auto found = values_.find(key);
        return found == values_.end() ? std::vector<std::string>{} : found->second;
    }

private:
    std::map<std::string, std::vector<std::string>> values_;
};

// "WHICH:VALUE"
std::pair<std::string, double> keyed(const std::string& text, const std::string& option) {
    const auto colon = text.find(':');
    if (colon == std::string::npos) throw UsageError(option + " takes WHICH:VALUE, got " + text);
    return {text.substr(0, colon), parse_number(text.substr(colon + 1), option)};
}

LaneSettings lane_settings(const Arguments& arguments, const Characterisation& c) {
    LaneSettings s;
    s.seed = static_cast<unsigned>(arguments.integer("--seed", 1));
    s.noise_mv = arguments.number("--noise-mv", 2.0);
    s.jitter_ui = arguments.number("--jitter-ui", 0.01);
    s.slicer_sigma_mv = arguments.number("--slicer-sigma-mv", s.slicer_sigma_mv);
    s.ffe_sigma_mv = arguments.number("--ffe-sigma-mv", s.ffe_sigma_mv);
    if (!(s.slicer_sigma_mv >= 0) || !(s.ffe_sigma_mv >= 0)) throw UsageError("offset sigmas must not be negative");
    s.timing.data_clock_ps = arguments.number("--data-clock-ps", s.timing.data_clock_ps);
    // as in the lane deck, phase 0 rises with clk_d0 unless told otherwise
    s.timing.monitor_reference_ps = arguments.number("--monitor-ph0-ps", s.timing.data_clock_ps);
    s.timing.word_delay_ps = arguments.number("--word-delay-ps", s.timing.word_delay_ps);

    read_hazard_windows(c, s.timing);

    LaneFaults& f = s.faults;
    for (const std::string& item : arguments.all("--slicer-offset-mv")) {
        const auto [which, value] = keyed(item, "--slicer-offset-mv");
        const int index = which == "0" ? 0 : which == "1" ? 1 : which == "m" ? 2 : -1;
        if (index < 0) throw UsageError("--slicer-offset-mv names slicer 0, 1 or m, got " + which);
        f.slicer_offset_mv[index] += value;
    }
    for (const std::string& item : arguments.all("--vtga-offset-mv")) {
        const auto [which, value] = keyed(item, "--vtga-offset-mv");
        if (which.size() != 1 || which[0] < '0' || which[0] > '3') throw UsageError("--vtga-offset-mv names tap 0 to 3");
        f.vtga_offset_mv[which[0] - '0'] += value;
    }
    f.ffe_offset_mv = arguments.number("--ffe-offset-mv", 0);
    f.stuck_monitor = static_cast<int>(arguments.integer("--stuck-monitor", -1));
    if (f.stuck_monitor < -1 || f.stuck_monitor > 1) throw UsageError("--stuck-monitor takes 0 or 1");
    f.amplitude = arguments.number("--amplitude", 1.0);
    if (!(f.amplitude > 0)) throw UsageError("--amplitude must be positive");
    return s;
}

// ----------------------------------------------------------------------------
// Output
// ----------------------------------------------------------------------------
void figure(const std::string& name, double value, const char* format = "%.4g") {
    std::printf("%s = ", name.c_str());
    std::printf(format, value);
    std::printf("\n");
}

void print_codes(const LaneCodes& c) {
    for (int k = 0; k < kTaps; ++k) figure("w" + std::to_string(k), c.w[k], "%.0f");
    figure("dly", c.dly, "%.0f");
    figure("tap_en", c.tap_en, "%.0f");
    figure("sofs", c.sofs, "%.0f");
    figure("ofs0", c.ofs[0], "%.0f");
    figure("ofs1", c.ofs[1], "%.0f");
    figure("thr", c.thr, "%.0f");
    figure("ph", c.ph, "%.0f");
    figure("fine", c.fine, "%.0f");
    figure("edge", c.edge, "%.0f");
}

void print_status(const std::string& prefix, const TrainOutcome& outcome) {
    figure(prefix + "_cycles", static_cast<double>(outcome.cycles), "%.0f");
    figure(prefix + "_fail", outcome.fail ? 1 : 0, "%.0f");
    figure(prefix + "_cause", (outcome.status >> 8) & 0xfu, "%.0f");
    figure(prefix + "_cause_detail", (outcome.status >> 12) & 0xfu, "%.0f");
    figure(prefix + "_state", outcome.status & 0x1fu, "%.0f");
}

// Opening and flag of each trial spacing of the last search
void print_spacing_results(TrainBench& bench, const std::vector<int>& spacings) {
    for (std::size_t i = 0; i < spacings.size() && i < 6; ++i) {
        const unsigned result = bench.read(reg::spacing_result + static_cast<int>(i));
        const std::string suffix = "_dly" + std::to_string(spacings[i]);
        figure("trial_open_codes" + suffix, static_cast<signed char>(result & 0xffu), "%.0f");
        figure("trial_open_positions" + suffix, result >> 8 & 0x3fu, "%.0f");
        figure("trial_dlev_flag" + suffix, result >> 14 & 1u, "%.0f");
    }
}

int signed_byte(unsigned value) { return static_cast<int>(static_cast<signed char>(value & 0xffu)); }

TapResponse scaled(TapResponse pulse, double factor) {
    for (double& v : pulse.volts) v *= factor;
    return pulse;
}

double peak_time(const TapResponse& r) {
    return static_cast<double>(std::max_element(r.volts.begin(), r.volts.end()) - r.volts.begin()) * r.dt;
}

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------
int run(const Arguments& arguments) {
    const Characterisation c = read_characterisation(arguments.required("--char"));
    const std::string spec = arguments.text("--channel", "long");
    const std::string label = channel_label(spec);
    const int used_taps = static_cast<int>(arguments.integer("--taps", 4));
    if (used_taps != 4 && used_taps != 2) throw UsageError("--taps takes 4 or 2");
    const long bits = arguments.integer("--bits", 1000000);
    const long limit = arguments.integer("--limit", 1000000);
    const std::string out = arguments.text("--out", ".");
    const double ui = c.ui();
    const LaneSettings settings = lane_settings(arguments, c);

    const ChannelModel channel = channel_for(spec);
    const ChannelTaps taps = channel_taps(c, channel, response_length(channel));
    const double pad_ratio = pad_peak_ratio(c.records(c.params.spacings.front())[0], channel, c.params.tx_scale, ui);
    std::printf("corner %s, channel %s, %d taps, seed %u\n", c.params.corner.c_str(), label.c_str(), used_taps, settings.seed);
    figure("pad_peak_ratio", pad_ratio);
    if (c.large.spacing < 0) std::printf("tap paths linear, no large-signal runs in %s\n", c.folder.c_str());
    for (int k = 0; k < kTaps; ++k)
        if (!c.compression[k].linear()) {
            figure("saturation_mv_k" + std::to_string(k), 1e3 * c.compression[k].saturation, "%.2f");
            figure("knee_k" + std::to_string(k), c.compression[k].knee, "%.2f");
        }
    if (pad_ratio < kPadRatioLow || pad_ratio > kPadRatioHigh)
        throw std::runtime_error("the recorded pad pulse is " + std::to_string(pad_ratio) +
                                 " times the direct path's, so tx_scale or the bench does not match the model");

    // Lane and logic
    LaneModel lane(c, taps, settings);
    LogicHarness logic;
    logic.reset();
    TrainBench bench(lane, logic);
    bench.open_trace(out + "/training_" + label + ".csv", static_cast<int>(arguments.integer("--trace-every", 64)));

    std::printf("monitor capture hazard after its instant (ps): rising edge %.2f to %.2f, falling edge %.2f to %.2f%s\n",
                settings.timing.hazard_from_ps[0], settings.timing.hazard_to_ps[0], settings.timing.hazard_from_ps[1],
                settings.timing.hazard_to_ps[1], c.monitor_params.empty() ? " (assumed, no monitor_params.txt)" : "");
    std::printf("offsets drawn (mV): slicer0 %.2f, slicer1 %.2f, monitor %.2f, summing node %.2f\n",
                lane.slicer_offsets_mv()[0], lane.slicer_offsets_mv()[1], lane.slicer_offsets_mv()[2], lane.ffe_offset_mv());

    // the logic searches the characterised spacings
    std::vector<int> list = c.params.spacings;
    if (list.size() > 6) throw std::runtime_error("the logic holds at most 6 spacing codes");
    while (list.size() < 6) list.push_back(list.back());
    bench.write(reg::spacing_a, static_cast<unsigned>(list[0] | list[1] << 8));
    bench.write(reg::spacing_b, static_cast<unsigned>(list[2] | list[3] << 8));
    bench.write(reg::spacing_c, static_cast<unsigned>(list[4] | list[5] << 8));
    bench.write(reg::spacing_count, static_cast<unsigned>(c.params.spacings.size()));

    // Training, then for each host CDR step a move by EYE_CENTRE and a new training
    // A training that ends on a flag still runs the bits with the codes it
    // left, so a failed start-up shows as errors in the long run.
    const TrainOutcome first = bench.train(used_taps == 2, limit);
    print_status("training", first);
    print_spacing_results(bench, c.params.spacings);
    bool normal_end = first.done;
    const long steps = normal_end ? arguments.integer("--cdr-steps", 1) : 0;
    if (normal_end && steps < 1) throw UsageError("--cdr-steps must be 1 or more");
    double clock_ps = settings.timing.data_clock_ps;
    for (long step = 0; step < steps; ++step) {
        const std::string suffix = step == 0 ? "" : "_" + std::to_string(step + 1);
        const int eye_centre = signed_byte(bench.read(reg::eye_centre));
        const double shift_ps = eye_centre * c.params.ui_ps / kPositionsPerUi +
                                (step == 0 ? arguments.number("--clock-shift-ps", 0) : 0.0);
        figure("eye_centre" + suffix, eye_centre, "%.0f");
        figure("eye_centre_ps" + suffix, eye_centre * c.params.ui_ps / kPositionsPerUi, "%.2f");
        lane.move_data_clock(shift_ps);
        clock_ps += shift_ps;
        figure("data_clock_ps" + suffix, clock_ps, "%.2f");

        const TrainOutcome again = bench.train(used_taps == 2, limit);
        print_status("retraining" + suffix, again);
        if (!again.done) {
            normal_end = false;
            break;
        }
    }
    figure("trained", normal_end ? 1 : 0, "%.0f");

    const LaneCodes trained = logic.codes();
    print_codes(trained);
    figure("dlev", bench.read(reg::dlev) & 0x3fu, "%.0f");
    figure("train_iter", bench.read(reg::train_iter), "%.0f");
    figure("eye_centre_after", signed_byte(bench.read(reg::eye_centre)), "%.0f");
    const unsigned opening = bench.read(reg::eye_open);
    figure("eye_open_thr_codes", opening & 0xffu, "%.0f");
    figure("eye_open_positions", opening >> 8 & 0xffu, "%.0f");

    // Long run: the logic's checker against the C++ comparison of sent bits
    const TrainBench::Counts before = bench.counts();
    bench.record_words(true);
    // a few cycles more, so the checker has counted at least the bits asked for
    for (long cycle = 0; cycle < (bits + kCycleBits - 1) / kCycleBits + 4; ++cycle) bench.step();
    bench.record_words(false);
    const TrainBench::Counts after = bench.counts();
    const long logic_bits = static_cast<long>(after.bits - before.bits);
    const long logic_errors = static_cast<long>(after.errors - before.errors);

    std::vector<int> sent(bench.words().size() * kWordBits);
    for (std::size_t n = 0; n < sent.size(); ++n) sent[n] = lane.sent(static_cast<long>(n));
    BitCheckSpan span;
    span.train_bits = 256;
    // With no latency that lines the words up with the sent bits, as after a
    // flagged calibration that leaves the slicers shorted, every bit is wrong.
    BitCheckResult check;
    try {
        check = compare_bits(bench.words(), sent, span);
    } catch (const std::runtime_error& error) {
        if (normal_end) throw;
        std::printf("bit comparison: %s, so every received bit counts as an error\n", error.what());
        check.bits_counted = bench.words().size() * kWordBits;
        check.bit_errors = check.bits_counted;
    }

    // The logic's checker predicts each bit from the received bits 6 and 7
    // before it, so a lone wrong bit counts three times. The same rule runs
    // here on the recorded words. The two windows may differ by the words at
    // either end, so the counts must agree to within the errors found there.
    std::vector<int> received;
    for (const DemuxWord& word : bench.words()) received.insert(received.end(), word.bits.begin(), word.bits.end());
    long checker_errors = 0, edge_errors = 0;
    for (std::size_t n = 7; n < received.size(); ++n) {
        const int error = received[n] ^ received[n - 6] ^ received[n - 7];
        checker_errors += error;
        if (n < kEdgeBits || n + kEdgeBits >= received.size()) edge_errors += error;
    }
    // The logic's checker runs only after a normal end of training, so a
    // flagged training is counted by the comparison with the sent bits.
    figure(label + "_errors", static_cast<double>(normal_end ? logic_errors : static_cast<long>(check.bit_errors)), "%.0f");
    figure(label + "_bits", static_cast<double>(normal_end ? logic_bits : static_cast<long>(check.bits_counted)), "%.0f");
    figure("cpp_bit_errors", static_cast<double>(check.bit_errors), "%.0f");
    figure("cpp_bits", static_cast<double>(check.bits_counted), "%.0f");
    figure("cpp_checker_errors", static_cast<double>(checker_errors), "%.0f");
    const bool agree = std::abs(checker_errors - logic_errors) <= edge_errors &&
                       (checker_errors == 0) == (check.bit_errors == 0) &&
                       std::abs(static_cast<long>(check.bits_counted) - logic_bits) <= 512;
    figure("count_cross_check", agree ? 1 : 0, "%.0f");
    if (!normal_end) {
        std::printf("training ended on a flag: no eye, margin or reference figures\n");
        return 0;
    }

    // Reference figures at the trained spacing
    auto model_at = [&](int dly) {
        FfeModel m;
        m.ui = ui;
        m.weights = c.weights;
        m.compression = c.compression;
        for (int k = 0; k < kTaps; ++k) m.taps[k] = scaled(taps.at(dly)[k], k < used_taps ? settings.faults.amplitude : 0.0);
        return m;
    };
    const FfeModel model = model_at(trained.dly);
    const double cursor = peak_time(model.taps[0]);
    const double from = cursor - 0.5 * ui, to = cursor + ui;

    const FitResult fit = fit_codes(model, cursor - ui, cursor + ui, 2e-12);
    for (int k = 0; k < kTaps; ++k) figure("ls_weight" + std::to_string(k), fit.continuous[k], "%.4f");

    const std::vector<int> pattern = prbs7_bits(Prbs7::period);
    Codes trained_codes{};
    for (int k = 0; k < kTaps; ++k) trained_codes[k] = k < used_taps ? trained.w[k] : 0;
    const TapResponse trained_pulse = model.pulse(trained_codes);
    const PhaseEye trained_eye = best_phase_eye(model, trained_codes, from, to, 0.5e-12, pattern);
    const GridEye grid = best_grid_eye(model, used_taps, from, to, 4e-12, pattern);
    for (int k = 0; k < kTaps; ++k) figure("best_grid_w" + std::to_string(k), grid.codes[k], "%.0f");
    figure("trained_eye_mv", 1e3 * trained_eye.eye, "%.2f");
    figure("best_grid_eye_mv", 1e3 * grid.eye, "%.2f");
    figure("trained_eye_ratio", grid.eye > 0 ? trained_eye.eye / grid.eye : 0.0, "%.3f");

    // best codes at every characterised spacing, against the spacing chosen
    if (arguments.integer("--spacing-table", 1)) {
        double best_eye = grid.eye;
        int best_dly = trained.dly;
        for (const auto& entry : taps) {
            if (entry.first == trained.dly) continue;
            const FfeModel other = model_at(entry.first);
            const GridEye at = best_grid_eye(other, used_taps, from, to, 4e-12, pattern);
            figure("grid_eye_mv_dly" + std::to_string(entry.first), 1e3 * at.eye, "%.2f");
            if (at.eye > best_eye) {
                best_eye = at.eye;
                best_dly = entry.first;
            }
        }
        figure("best_spacing_dly", best_dly, "%.0f");
        figure("spacing_choice_ratio", best_eye > 0 ? grid.eye / best_eye : 0.0, "%.3f");
    }

    // where the data slicers decide against the eye centre of the trained pulse
    double decision = lane.decision_instant(0) - c.params.tx_start_ps * 1e-12;
    decision -= ui * std::round((decision - trained_eye.phase) / ui);
    figure("data_instant_offset_ps", 1e12 * (decision - trained_eye.phase), "%.2f");
    figure("data_instant_eye_mv", 1e3 * pattern_eye(model, trained_codes, decision, pattern), "%.2f");

    // the logic's data instant and eye centre against the model's
    const unsigned positions = bench.read(reg::data_pos);
    const unsigned fine_match = bench.read(reg::fine_lo) | bench.read(reg::fine_hi) << 16;
    auto instant_of = [&](unsigned position) {
        const int ph = static_cast<int>(position >> 2);
        const int step = static_cast<int>(fine_match >> (4 * ph) & 0xfu);
        const int fine = (static_cast<int>(position & 3u) * step + 2) >> 2;
        return 1e-12 * (settings.timing.monitor_reference_ps + c.monitor.at(ph, fine));
    };
    auto wrapped = [&](double t) { return t - ui * std::round(t / ui); };
    const double t0 = c.params.tx_start_ps * 1e-12;
    figure("data_pos", positions & 0x1fu, "%.0f");
    figure("centre_pos", positions >> 8 & 0x1fu, "%.0f");
    figure("data_pos_error_ps", 1e12 * wrapped(instant_of(positions & 0x1fu) - lane.decision_instant(0)), "%.2f");
    figure("centre_pos_error_ps", 1e12 * wrapped(instant_of(positions >> 8 & 0x1fu) - t0 - trained_eye.phase), "%.2f");

    // Statistical eye at full and half line amplitude
    const double noise = 1e-3 * settings.noise_mv, jitter = settings.jitter_ui * ui;
    const double tub_from = trained_eye.phase - ui, tub_to = trained_eye.phase + ui;
    const Bathtub full = statistical_bathtub(trained_pulse, ui, pattern, noise, jitter, kTargetRate, tub_from, tub_to, 0.5e-12);
    const Bathtub half = statistical_bathtub(scaled(trained_pulse, 0.5), ui, pattern, noise, jitter, kTargetRate, tub_from, tub_to, 0.5e-12);
    std::printf("margin_ui is the bathtub width at an error rate of %.0e (estimate), from PRBS7 levels at the "
                "trained codes with %.3g mV rms Gaussian noise, %.3g UI rms Gaussian jitter and no slicer offset\n",
                kTargetRate, settings.noise_mv, settings.jitter_ui);
    figure("margin_ui", full.margin_ui, "%.3f");
    figure("margin_half_amplitude_ui", half.margin_ui, "%.3f");

    std::ofstream tub(out + "/bathtub_" + label + ".csv");
    if (!tub) throw std::runtime_error("cannot write " + out + "/bathtub_" + label + ".csv");
    tub << "offset_ui,rate,rate_half_amplitude\n";
    for (std::size_t i = 0; i < full.phase.size(); ++i)
        tub << (full.phase[i] - trained_eye.phase) / ui << ',' << full.rate[i] << ',' << half.rate[i] << '\n';
    if (!tub) throw std::runtime_error("write failed: " + out + "/bathtub_" + label + ".csv");

    return agree ? 0 : 4;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(Arguments(argc, argv));
    } catch (const UsageError& error) {
        std::fprintf(stderr, "hl_train: %s\n%s", error.what(), kUsage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "hl_train: %s\n", error.what());
        return 2;
    }
}
