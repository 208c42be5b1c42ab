// ============================================================================
// logic_bench.cpp  self-checking cases of the logic on the lane model
// ============================================================================
#include "bit_check.hpp"
#include "bit_sequence.hpp"
#include "channel_taps.hpp"
#include "characterisation.hpp"
#include "lane_model.hpp"
#include "logic_harness.hpp"
#include "pattern_eye.hpp"
#include "train_bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <ctime>
#include <functional>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

using namespace hairline;

namespace {

const char* const kUsage = "usage: hl_logic_bench CHAR_DIR [CASE ...]\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Registers and fields
// ----------------------------------------------------------------------------
constexpr int kThrRegister   = 0x0d;
constexpr int kEyeOpen       = 0x15;
constexpr int kScanPoint     = 0x18;
constexpr int kScanErrors    = 0x19;
constexpr int kSpacingResult = 0x20;

constexpr unsigned kScanEnable  = 1u << 2;
constexpr unsigned kSkipSpacing = 1u << 15;
constexpr unsigned kScanToggle  = 1u << 15;
constexpr unsigned kScanCount   = 0x7ffu;

constexpr unsigned kCauseCalSlicer = 1;
constexpr unsigned kCauseDlevRange = 6;
constexpr unsigned kCauseTimeout   = 7;

const char* const kCauseNames[] = {"none", "CAL_FAIL slicer", "CAL_FAIL sofs", "CAL_FAIL monitor zero",
                                   "LOCK_FAIL", "ALIGN_FAIL", "DLEV_RANGE", "TIMEOUT", "SPACING_FAIL"};

// ----------------------------------------------------------------------------
// Run lengths, all by count
// ----------------------------------------------------------------------------
constexpr long   kTrainLimit        = 600000;   // clk_div cycles, past every time-out of one training
constexpr long   kCheckBits         = 100000;
constexpr long   kCheckMarginCycles = 32;       // the checker starts a few cycles after done
constexpr long   kScanWait          = 20000;    // clk_div cycles for one host scan result
constexpr int    kClockSteps        = 3;
constexpr int    kPositions         = 32;
constexpr int    kPositionsPerUi    = 16;
constexpr double kTrainSpacingPs    = 30;

// Each case runs on its own lane, so the seeds fix every drawn offset and
// noise stream of that case alone.
constexpr unsigned kSeedTraining  = 1;
constexpr unsigned kSeedCalFail   = 2;
constexpr unsigned kSeedDlev      = 3;
constexpr unsigned kSeedPhaseWalk = 4;
constexpr unsigned kSeedDataClock = 5;
constexpr unsigned kSeedVtga      = 6;
constexpr unsigned kSeedStuck     = 7;
constexpr unsigned kSeedFfe       = 8;

// Fault sizes. The slicer offset lies past the trim range of 31 LSB. The
// VTGA offset gives about 25 mV at the summing node at full weight on the
// tt weight table. The amplitude puts the cursor of a lone tap at full
// weight above the monitor's highest threshold.
constexpr double kSlicerOffsetLsb  = 45;
constexpr int    kOffsetSlicer     = 1;
constexpr double kVtgaOffsetMv     = 70;
constexpr double kFfeOffsetMv      = 45;
constexpr double kDlevAmplitude    = 6;
constexpr int    kStuckLevel       = 0;
constexpr double kClockOffsetsPs[] = {-15, 10, 20};

std::string text(const char* format, ...) {
    char buffer[512];
    va_list arguments;
    va_start(arguments, format);
    std::vsnprintf(buffer, sizeof buffer, format, arguments);
    va_end(arguments);
    return buffer;
}

int signed_byte(unsigned value) { return static_cast<int>(static_cast<signed char>(value & 0xffu)); }

int wrapped(int positions, int period) {
    int value = positions % period;
    if (value >= period / 2) value -= period;
    if (value < -period / 2) value += period;
    return value;
}

// ----------------------------------------------------------------------------
// Corner data
// ----------------------------------------------------------------------------
struct Corner {
    Characterisation characterisation;
    std::map<std::string, ChannelTaps> taps;

    explicit Corner(const std::string& folder) : characterisation(read_characterisation(folder)) {
        for (const char* name : {"long", "short"}) {
            const ChannelModel channel = channel_for(name);
            taps[name] = channel_taps(characterisation, channel, response_length(channel));
        }
    }

    // characterised code whose delay lies nearest to the target
    int spacing_near(double ps) const {
        int best = -1;
        for (const auto& [dly, delay] : characterisation.spacing_ps)
            if (characterisation.taps.count(dly) &&
                (best < 0 || std::abs(delay - ps) < std::abs(characterisation.spacing_ps.at(best) - ps)))
                best = dly;
        if (best < 0) throw std::runtime_error("no characterised spacing in " + characterisation.folder);
        return best;
    }
};

// The hazard windows are read as in the model bench, as clk_word edge times
// after the phase-0 edge at ph 0, fine 0.
LaneSettings lane_settings(const Characterisation& c, unsigned seed) {
    LaneSettings s;
    s.seed = seed;
    s.timing.monitor_reference_ps = s.timing.data_clock_ps;
    read_hazard_windows(c, s.timing);
    return s;
}

// ----------------------------------------------------------------------------
// Start-ups counted for the time-out check
// ----------------------------------------------------------------------------
struct StartupTally {
    int count = 0;
    std::vector<std::string> timed_out;
};

StartupTally tally;

std::string outcome_text(const TrainOutcome& outcome) {
    if (outcome.done && !outcome.fail) return text("done in %ld cycles", outcome.cycles);
    if (!outcome.fail) return text("neither done nor fail after %ld cycles", outcome.cycles);
    const unsigned cause = outcome.status >> 8 & 0xfu;
    return text("fail cause %u (%s) detail %u in state %u", cause, cause < 9 ? kCauseNames[cause] : "unknown",
                outcome.status >> 12 & 0xfu, outcome.status & 0x1fu);
}

unsigned cause_of(const TrainOutcome& outcome) { return outcome.status >> 8 & 0xfu; }

bool clean(const TrainOutcome& outcome) { return outcome.done && !outcome.fail; }

// ----------------------------------------------------------------------------
// One lane with its logic
// ----------------------------------------------------------------------------
class Session {
public:
    Session(const Corner& corner, const std::string& channel, const LaneSettings& settings, int dly)
        : corner_(corner),
          taps_(corner.taps.at(channel)),
          lane_(corner.characterisation, taps_, settings),
          bench_(lane_, logic_) {
        logic_.reset();
        std::vector<int> list = corner.characterisation.params.spacings;
        if (list.empty() || list.size() > 6) throw std::runtime_error("the logic holds 1 to 6 spacing codes");
        const unsigned count = static_cast<unsigned>(list.size());
        while (list.size() < 6) list.push_back(list.back());
        bench_.write(reg::spacing_a, static_cast<unsigned>(list[0] | list[1] << 8));
        bench_.write(reg::spacing_b, static_cast<unsigned>(list[2] | list[3] << 8));
        bench_.write(reg::spacing_c, static_cast<unsigned>(list[4] | list[5] << 8));
        bench_.write(reg::spacing_count, count);
        bench_.write(reg::dly_init, static_cast<unsigned>(dly));
        bench_.write(reg::ctrl, bench_.read(reg::ctrl) | kSkipSpacing);
    }

    // A start-up that the case expects to finish is counted for R18
    TrainOutcome train(const std::string& label, bool normal) {
        const TrainOutcome outcome = bench_.train(false, kTrainLimit);
        if (normal) {
            ++tally.count;
            if (outcome.fail && cause_of(outcome) == kCauseTimeout) tally.timed_out.push_back(label);
        }
        return outcome;
    }

    // Host CDR: move the data clock by EYE_CENTRE and train again until the
    // centre lies within one position of the data instant
    struct Centring {
        TrainOutcome outcome;
        int steps = 0;
        double moved_ps = 0;
    };
    Centring centre(const std::string& label, const TrainOutcome& first) {
        Centring result{first, 0, 0};
        const double step_ps = corner_.characterisation.params.ui_ps / kPositionsPerUi;
        while (clean(result.outcome) && result.steps < kClockSteps) {
            const int eye_centre = signed_byte(bench_.read(reg::eye_centre));
            if (std::abs(eye_centre) <= 1) break;
            lane_.move_data_clock(eye_centre * step_ps);
            result.moved_ps += eye_centre * step_ps;
            ++result.steps;
            result.outcome = train(label + text(" after clock step %d", result.steps), true);
        }
        return result;
    }

    // PRBS checker of the logic, and the same words against the sent bits
    struct BitRun {
        long bits = 0;
        long errors = 0;
        long model_bits = 0;
        long model_errors = 0;
    };
    BitRun run_bits(long bits) {
        const TrainBench::Counts before = bench_.counts();
        bench_.record_words(true);
        for (long cycle = 0; cycle < (bits + kCycleBits - 1) / kCycleBits + kCheckMarginCycles; ++cycle) bench_.step();
        bench_.record_words(false);
        const TrainBench::Counts after = bench_.counts();

        std::vector<int> sent(bench_.words().size() * kWordBits);
        for (std::size_t n = 0; n < sent.size(); ++n) sent[n] = lane_.sent(static_cast<long>(n));
        BitCheckSpan span;
        span.train_bits = 256;
        const BitCheckResult check = compare_bits(bench_.words(), sent, span);
        return {static_cast<long>(after.bits - before.bits), static_cast<long>(after.errors - before.errors),
                static_cast<long>(check.bits_counted), static_cast<long>(check.bit_errors)};
    }

    // Waits for the given number of new host scan results, -1 when none comes
    long scan_result(int results) {
        unsigned value = bench_.read(kScanErrors);
        long waited = 0;
        for (int seen = 0; seen < results;) {
            const unsigned next = bench_.read(kScanErrors);
            if ((next ^ value) & kScanToggle) ++seen;
            value = next;
            if (++waited > kScanWait * results) return -1;
        }
        return static_cast<long>(value & kScanCount);
    }

    std::string codes_text() {
        const LaneCodes c = logic_.codes();
        return text("w %+d %+d %+d %+d", c.w[0], c.w[1], c.w[2], c.w[3]);
    }

    // The logic's own opening, and the model's PRBS7 eye at the trained
    // codes, at its best phase and at the slicers' instant
    std::string eye_text() {
        const Characterisation& c = corner_.characterisation;
        const LaneCodes trained = logic_.codes();
        FfeModel model;
        model.ui = c.ui();
        model.weights = c.weights;
        model.compression = c.compression;
        model.taps = taps_.at(trained.dly);
        Codes codes{};
        for (int k = 0; k < kTaps; ++k) codes[k] = trained.tap_en >> k & 1 ? trained.w[k] : 0;
        const std::vector<double>& cursor = model.taps[0].volts;
        const auto peak_index = std::max_element(cursor.begin(), cursor.end()) - cursor.begin();
        const double peak = model.taps[0].dt * static_cast<double>(peak_index);
        const std::vector<int> pattern = prbs7_bits(Prbs7::period);
        const PhaseEye best =
            best_phase_eye(model, codes, peak - 0.5 * model.ui, peak + model.ui, 0.5e-12, pattern);
        double decision = lane_.decision_instant(0) - c.params.tx_start_ps * 1e-12;
        decision -= model.ui * std::round((decision - best.phase) / model.ui);
        const unsigned opening = bench_.read(kEyeOpen);
        return text("EYE_OPEN %u codes by %u positions, model eye %.1f mV at its centre and %.1f mV at the slicers "
                    "%+.1f ps away", opening & 0xffu, opening >> 8 & 0xffu, 1e3 * best.eye,
                    1e3 * pattern_eye(model, codes, decision, pattern), 1e12 * (decision - best.phase));
    }

    // Monitor instant of a scan position against the data slicers' instant,
    // wrapped into one UI
    double position_error_ps(int position) {
        const Characterisation& c = corner_.characterisation;
        const unsigned fine_match = bench_.read(reg::fine_lo) | bench_.read(reg::fine_hi) << 16;
        const int ph = position >> 2;
        const int step = static_cast<int>(fine_match >> (4 * std::min(ph, kPhases - 2)) & 0xfu);
        const int fine = ((position & 3) * step + 2) >> 2;
        const double instant = 1e-12 * (lane_.settings().timing.monitor_reference_ps + c.monitor.at(ph, fine));
        const double error = instant - lane_.decision_instant(0);
        return 1e12 * (error - c.ui() * std::round(error / c.ui()));
    }

    LaneModel& lane() { return lane_; }
    LogicHarness& logic() { return logic_; }
    TrainBench& bench() { return bench_; }

private:
    const Corner& corner_;
    const ChannelTaps& taps_;
    LaneModel lane_;
    LogicHarness logic_;
    TrainBench bench_;
};

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------
struct Verdict {
    bool pass = false;
    std::string seen;
};

std::string steps_text(int steps, double moved_ps) {
    return steps == 1 ? text("1 clock step (%+.1f ps)", moved_ps) : text("%d clock steps (%+.1f ps)", steps, moved_ps);
}

std::string bits_text(const Session::BitRun& run) {
    return text("%ld errors in %ld bits (model count %ld in %ld)", run.errors, run.bits, run.model_errors,
                run.model_bits);
}

bool error_free(const Session::BitRun& run) {
    return run.errors == 0 && run.model_errors == 0 && run.bits >= kCheckBits && run.model_bits > 0;
}

// Trained at one spacing, centred by the host and checked over the bits
Verdict training(const Corner& corner, const std::string& channel, double spacing_ps) {
    const int dly = corner.spacing_near(spacing_ps);
    Session session(corner, channel, lane_settings(corner.characterisation, kSeedTraining), dly);
    const std::string label = text("%s channel at dly %d", channel.c_str(), dly);
    const Session::Centring centring = session.centre(label, session.train(label, true));
    const double delay = corner.characterisation.spacing_ps.at(dly);
    const std::string scene = text("dly %d (%.1f ps), ", dly, delay) + steps_text(centring.steps, centring.moved_ps);
    if (!clean(centring.outcome)) {
        const unsigned result = session.bench().read(kSpacingResult);
        return {false, scene + ", " + outcome_text(centring.outcome) + ", " + session.codes_text() +
                           text(", dLev %u, SPACING_RESULT0 opening %u codes by %u positions%s",
                                session.bench().read(reg::dlev) & 0x3fu, result & 0xffu, result >> 8 & 0x3fu,
                                result >> 14 & 1u ? ", dLev flag" : "")};
    }

    const Session::BitRun run = session.run_bits(kCheckBits);
    std::string seen = scene + ", done with no flag, " + session.codes_text() + ", " + bits_text(run);
    if (!error_free(run)) seen += ", " + session.eye_text();
    return {error_free(run), seen};
}

bool calibration_failure_flagged = false;

Verdict slicer_offset(const Corner& corner) {
    const CharParameters& p = corner.characterisation.params;
    LaneSettings settings = lane_settings(corner.characterisation, kSeedCalFail);
    const double offset_mv = kSlicerOffsetLsb * std::abs(p.trim_lsb_mv);
    settings.faults.slicer_offset_mv[kOffsetSlicer] = offset_mv;
    Session session(corner, "long", settings, corner.spacing_near(kTrainSpacingPs));
    const TrainOutcome outcome = session.train("slicer offset", false);
    const unsigned detail = outcome.status >> 12 & 0xfu;
    calibration_failure_flagged = outcome.fail && cause_of(outcome) == kCauseCalSlicer;
    return {calibration_failure_flagged && detail == kOffsetSlicer,
            text("%+.1f mV on slicer %d (trim range %.1f mV), %s", offset_mv, kOffsetSlicer,
                 31 * std::abs(p.trim_lsb_mv), outcome_text(outcome).c_str())};
}

Verdict unreachable_dlev(const Corner& corner) {
    const Characterisation& c = corner.characterisation;
    LaneSettings settings = lane_settings(c, kSeedDlev);
    settings.faults.amplitude = kDlevAmplitude;
    const int dly = corner.spacing_near(kTrainSpacingPs);
    const TapResponse& cursor = corner.taps.at("long").at(dly)[0];
    const double peak_mv = 1e3 * kDlevAmplitude * *std::max_element(cursor.volts.begin(), cursor.volts.end());
    Session session(corner, "long", settings, dly);
    const TrainOutcome outcome = session.train("unreachable dLev", false);
    const std::string scene = text("amplitude x%.0f, tap 0 alone at +15 peaks at %.0f mV against a monitor range of "
                                   "%.0f mV", kDlevAmplitude, peak_mv, 31 * std::abs(c.params.thr_lsb_mv));
    const unsigned dlev = session.bench().read(reg::dlev) & 0x3fu;
    if (outcome.fail && cause_of(outcome) == kCauseDlevRange)
        return {true, scene + text(", flagged DLEV_RANGE (detail %u)", outcome.status >> 12 & 0xfu)};
    if (clean(outcome))
        return {true, scene + text(", ended cleanly with no flag, dLev %u, %s", dlev, session.codes_text().c_str())};
    return {false, scene + ", " + outcome_text(outcome)};
}

// R13: a lap of the monitor phase and back must leave the count at the eye
// centre as it was
Verdict phase_walk(const Corner& corner) {
    Session session(corner, "long", lane_settings(corner.characterisation, kSeedPhaseWalk),
                    corner.spacing_near(kTrainSpacingPs));
    const Session::Centring centring = session.centre("phase walk", session.train("phase walk", true));
    if (!clean(centring.outcome)) return {false, "training " + outcome_text(centring.outcome)};

    TrainBench& bench = session.bench();
    const int centre = static_cast<int>(bench.read(reg::data_pos) >> 8 & 0x1fu);
    const unsigned zero = bench.read(kThrRegister) >> 8 & 0x3fu;
    bench.write(kScanPoint, static_cast<unsigned>(centre) | zero << 8);
    bench.write(reg::ctrl, bench.read(reg::ctrl) | kScanEnable);
    const long before = session.scan_result(2);
    if (before < 0) return {false, "no host scan result at the eye centre"};

    std::set<int> phases;
    for (int direction : {1, -1})
        for (int step = 1; step <= kPositions; ++step) {
            const int position = ((centre + direction * step) % kPositions + kPositions) % kPositions;
            bench.write(kScanPoint, static_cast<unsigned>(position) | zero << 8);
            if (session.scan_result(1) < 0) return {false, text("no host scan result at position %d", position)};
            phases.insert(session.logic().codes().ph);
        }
    const long after = session.scan_result(3);
    if (after < 0) return {false, "no host scan result back at the eye centre"};

    return {before == 0 && after == before && phases.size() == static_cast<std::size_t>(kPhases),
            text("position %d at zero code %d, %ld disagreements in 1024 before and %ld after a lap of %zu phases "
                 "and back", centre, from_sign_magnitude(zero, 6), before, after, phases.size())};
}

// R14: DATA_POS against known moves of the data clock on the short channel
Verdict data_clock_offsets(const Corner& corner) {
    const double position_ps = corner.characterisation.params.ui_ps / kPositionsPerUi;
    Session session(corner, "short", lane_settings(corner.characterisation, kSeedDataClock),
                    corner.spacing_near(kTrainSpacingPs));
    const Session::Centring centring = session.centre("data clock", session.train("data clock", true));
    if (!clean(centring.outcome)) return {false, "training " + outcome_text(centring.outcome)};
    const int origin = static_cast<int>(session.bench().read(reg::data_pos) & 0x1fu);

    bool pass = true;
    std::string seen = text("DATA_POS %d (%+.1f ps from the slicers)", origin, session.position_error_ps(origin));
    double clock_ps = 0;
    for (double offset_ps : kClockOffsetsPs) {
        session.lane().move_data_clock(offset_ps - clock_ps);
        clock_ps = offset_ps;
        const TrainOutcome outcome = session.train(text("data clock %+.0f ps", offset_ps), true);
        const int position = static_cast<int>(session.bench().read(reg::data_pos) & 0x1fu);
        const int moved = wrapped(position - origin, kPositionsPerUi);
        const double expected = offset_ps / position_ps;
        const bool follows = std::abs(moved - expected) <= 1.0;
        pass = pass && follows && clean(outcome);
        seen += text(", clock %+.0f ps: %d (%+d, expected %+.1f, %+.1f ps from the slicers)", offset_ps, position,
                     moved, expected, session.position_error_ps(position));
        if (!clean(outcome)) seen += " training " + outcome_text(outcome);
    }
    return {pass, seen};
}

// R15: an offset that appears only with the taps at weight. It is put on
// the tap that a training without it holds at full scale, because the
// held tap differs between seeds and spacings.
Verdict vtga_offset(const Corner& corner) {
    const Characterisation& c = corner.characterisation;
    const int dly = corner.spacing_near(kTrainSpacingPs);
    int tap = 0;
    {
        Session probe(corner, "short", lane_settings(c, kSeedVtga), dly);
        probe.centre("VTGA offset probe", probe.train("VTGA offset probe", true));
        const LaneCodes held = probe.logic().codes();
        for (int k = kTaps - 1; k >= 0; --k)
            if (std::abs(held.w[k]) == kMaxCode) tap = k;
    }

    LaneSettings settings = lane_settings(c, kSeedVtga);
    settings.faults.vtga_offset_mv[tap] = kVtgaOffsetMv;
    Session session(corner, "short", settings, dly);
    const Session::Centring centring = session.centre("VTGA offset", session.train("VTGA offset", true));
    const std::string scene = text("%.0f mV on the input pair of tap %d (%.1f mV at the summing node at +15)",
                                   kVtgaOffsetMv, tap, kVtgaOffsetMv * c.weights.gain[tap][2 * kMaxCode]);
    if (!clean(centring.outcome)) return {false, scene + ", " + outcome_text(centring.outcome)};

    const LaneCodes trained = session.logic().codes();
    const double seen_mv = kVtgaOffsetMv * c.weights.gain[tap][trained.w[tap] + kMaxCode];
    const Session::BitRun run = session.run_bits(kCheckBits);
    std::string seen = scene + ", " + steps_text(centring.steps, centring.moved_ps) +
                       text(", done with no flag, %s (%.1f mV at the trained code), ", session.codes_text().c_str(),
                            seen_mv) + bits_text(run);
    if (!error_free(run)) seen += ", " + session.eye_text();
    return {error_free(run), seen};
}

Verdict stuck_monitor(const Corner& corner) {
    LaneSettings settings = lane_settings(corner.characterisation, kSeedStuck);
    settings.faults.stuck_monitor = kStuckLevel;
    Session session(corner, "long", settings, corner.spacing_near(kTrainSpacingPs));
    const TrainOutcome outcome = session.train("stuck monitor", false);
    return {outcome.fail && cause_of(outcome) == kCauseTimeout,
            text("monitor stuck at %d, %s", kStuckLevel, outcome_text(outcome).c_str())};
}

// R19: the monitor zero against the level at which the monitor really
// flips, the summing node's static level plus its own offset
Verdict ffe_offset(const Corner& corner) {
    const CharParameters& p = corner.characterisation.params;
    LaneSettings settings = lane_settings(corner.characterisation, kSeedFfe);
    settings.faults.ffe_offset_mv = kFfeOffsetMv;
    Session session(corner, "long", settings, corner.spacing_near(kTrainSpacingPs));
    const TrainOutcome outcome = session.train("FFE offset", true);
    const std::string scene = text("%.0f mV added at the summing node (%.1f mV in all)", kFfeOffsetMv,
                                   session.lane().ffe_offset_mv());
    if (!clean(outcome)) return {false, scene + ", " + outcome_text(outcome)};

    const int zero = from_sign_magnitude(session.bench().read(kThrRegister) >> 8 & 0x3fu, 6);
    const double level_mv = 1e3 * session.lane().static_level() + session.lane().slicer_offsets_mv()[2];
    const double true_zero = level_mv / p.thr_lsb_mv;
    return {std::abs(zero - true_zero) <= 1.0,
            text("%s, done with no flag, %s, monitor zero code %d against a true zero of %.2f codes", scene.c_str(),
                 session.codes_text().c_str(), zero, true_zero)};
}

// ----------------------------------------------------------------------------
// Case list
// ----------------------------------------------------------------------------
struct Case {
    std::string name;
    std::function<Verdict(const Corner&)> run;
};

std::vector<Case> cases() {
    std::vector<Case> list;
    for (const char* channel : {"long", "short"})
        for (double spacing : {20.0, 30.0, 40.0})
            list.push_back({text("train_%s_%.0fps", channel, spacing),
                            [channel, spacing](const Corner& corner) { return training(corner, channel, spacing); }});
    list.push_back({"slicer_offset_cal_fail", slicer_offset});
    list.push_back({"unreachable_dlev", unreachable_dlev});
    list.push_back({"monitor_phase_walk", phase_walk});
    list.push_back({"data_clock_offsets", data_clock_offsets});
    list.push_back({"vtga_offset_full_weight", vtga_offset});
    list.push_back({"stuck_monitor", stuck_monitor});
    list.push_back({"ffe_offset_monitor_zero", ffe_offset});
    return list;
}

int run(int argc, char** argv) {
    if (argc < 2 || argv[1][0] == '-') throw UsageError("missing characterisation folder");
    const std::vector<Case> all = cases();
    std::set<std::string> chosen;
    for (int i = 2; i < argc; ++i) {
        const bool known = std::any_of(all.begin(), all.end(), [&](const Case& c) { return c.name == argv[i]; });
        if (!known) throw UsageError(std::string("unknown case ") + argv[i]);
        chosen.insert(argv[i]);
    }

    const std::clock_t started = std::clock();
    const Corner corner(argv[1]);
    std::printf("corner %s, characterisation %s\n", corner.characterisation.params.corner.c_str(), argv[1]);

    int failures = 0;
    for (const Case& c : all) {
        if (!chosen.empty() && !chosen.count(c.name)) continue;
        const Verdict verdict = c.run(corner);
        std::printf("case %s %s: %s\n", c.name.c_str(), verdict.pass ? "pass" : "FAIL", verdict.seen.c_str());
        std::fflush(stdout);
        failures += verdict.pass ? 0 : 1;
    }

    // R18 over every normal start-up above, retrainings included
    const bool no_timeout = tally.timed_out.empty() && tally.count > 0;
    std::string seen = text("%zu of %d normal start-ups timed out", tally.timed_out.size(), tally.count);
    for (const std::string& label : tally.timed_out) seen += ", " + label;
    std::printf("case startup_no_timeout %s: %s\n", no_timeout ? "pass" : "FAIL", seen.c_str());
    failures += no_timeout ? 0 : 1;

    std::printf("failures = %d\n", failures);
    std::printf("calibration_failure_flagged = %d\n", calibration_failure_flagged ? 1 : 0);
    std::printf("logic_bench_cpu_s = %.1f\n", static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "hl_logic_bench: %s\n%s", error.what(), kUsage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "hl_logic_bench: %s\n", error.what());
        return 2;
    }
}
