// ============================================================================
// characterisation.cpp  one corner's characterisation folder
// ============================================================================
#include "characterisation.hpp"

#include "raw_file.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace hairline {

namespace {

constexpr double kShortestRecord = 1.0e-9;    // s after the pulse start
constexpr double kTailWindow = 100e-12;
constexpr double kTailLimit = 0.05;           // of the peak

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return {};
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> list;
    for (std::string word; stream >> word;) list.push_back(word);
    return list;
}

bool skipped(const std::string& line) {
    const std::string text = trim(line);
    return text.empty() || text[0] == '#';
}

int parse_integer(const std::string& text, const std::string& what) {
    const double value = parse_number(text, what);
    if (value != std::floor(value) || std::abs(value) > 1e6)
        throw std::runtime_error(what + ": '" + text + "' is not an integer");
    return static_cast<int>(value);
}

}  // namespace

double parse_number(const std::string& text, const std::string& what) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw std::runtime_error(what + ": '" + text + "' is not a number");
    }
    if (used != text.size() || !std::isfinite(value))
        throw std::runtime_error(what + ": '" + text + "' is not a number");
    return value;
}

std::map<std::string, std::string> read_name_values(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::map<std::string, std::string> values;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        if (skipped(line)) continue;
        const auto equals = line.find('=');
        const std::string name = equals == std::string::npos ? "" : trim(line.substr(0, equals));
        const std::string value = equals == std::string::npos ? "" : trim(line.substr(equals + 1));
        if (name.empty() || value.empty() || name.find_first_of(" \t") != std::string::npos)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": unparsed line '" + line + "'");
        if (!values.emplace(name, value).second)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": " + name + " given twice");
    }
    return values;
}

// ----------------------------------------------------------------------------
// params.txt
// ----------------------------------------------------------------------------
CharParameters read_char_parameters(const std::string& path) {
    CharParameters p;
    p.lines = read_name_values(path);
    auto text = [&](const std::string& name) -> const std::string& {
        auto found = p.lines.find(name);
        if (found == p.lines.end()) throw std::runtime_error(path + ": no '" + name + " = ...' line");
        return found->second;
    };
    auto number = [&](const std::string& name) { return parse_number(text(name), path + ": " + name); };

    p.ui_ps = number("ui_ps");
    p.tx_start_ps = number("tx_start_ps");
    p.tx_scale = number("tx_scale");
    p.sampling_instant_ps = number("sampling_instant_ps");
    p.trim_lsb_mv = number("trim_lsb_mv");
    p.thr_lsb_mv = number("thr_lsb_mv");
    p.sofs_lsb_mv = number("sofs_lsb_mv");
    p.corner = text("corner");

    std::stringstream list(text("spacings"));
    for (std::string item; std::getline(list, item, ',');)
        p.spacings.push_back(parse_integer(trim(item), path + ": spacings"));

    if (!(p.ui_ps > 0)) throw std::runtime_error(path + ": ui_ps must be positive");
    if (!(p.tx_scale > 0 && p.tx_scale <= 1)) throw std::runtime_error(path + ": tx_scale must lie in (0, 1]");
    if (!(p.tx_start_ps > 0)) throw std::runtime_error(path + ": tx_start_ps must be positive");
    for (const char* name : {"trim_lsb_mv", "thr_lsb_mv", "sofs_lsb_mv"})
        if (number(name) == 0) throw std::runtime_error(path + ": " + name + " is zero");
    if (p.spacings.empty()) throw std::runtime_error(path + ": no spacing codes");
    for (int dly : p.spacings)
        if (dly < 0 || dly > 63) throw std::runtime_error(path + ": spacing code " + std::to_string(dly) + " out of 0..63");
    if (std::set<int>(p.spacings.begin(), p.spacings.end()).size() != p.spacings.size())
        throw std::runtime_error(path + ": a spacing code is listed twice");
    return p;
}

// ----------------------------------------------------------------------------
// spacing.txt and monitor.txt
// ----------------------------------------------------------------------------
std::map<int, double> read_spacing_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::map<int, double> table;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        if (skipped(line)) continue;
        const std::string where = path + ":" + std::to_string(number);
        const auto fields = words(line);
        if (fields.size() != 2) throw std::runtime_error(where + ": unparsed line '" + line + "'");
        const int dly = parse_integer(fields[0], where);
        const double delay = parse_number(fields[1], where);
        if (dly < 0 || dly > 63 || !(delay > 0)) throw std::runtime_error(where + ": bad code or delay '" + line + "'");
        if (!table.emplace(dly, delay).second) throw std::runtime_error(where + ": dly " + fields[0] + " given twice");
    }
    if (table.empty()) throw std::runtime_error(path + ": no spacing lines");
    return table;
}

double MonitorTable::at(int ph, int fine) const {
    if (ph < 0 || ph >= kPhases || fine < 0 || fine >= kFineCodes)
        throw std::out_of_range("monitor position " + std::to_string(ph) + "," + std::to_string(fine));
    return instant_ps[ph][fine];
}

MonitorTable read_monitor_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    MonitorTable table;
    std::array<std::array<bool, kFineCodes>, kPhases> seen{};
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        if (skipped(line)) continue;
        const std::string where = path + ":" + std::to_string(number);
        const auto fields = words(line);
        if (fields.size() != 3) throw std::runtime_error(where + ": unparsed line '" + line + "'");
        const int ph = parse_integer(fields[0], where);
        const int fine = parse_integer(fields[1], where);
        if (ph < 0 || ph >= kPhases || fine < 0 || fine >= kFineCodes)
            throw std::runtime_error(where + ": position out of range '" + line + "'");
        if (seen[ph][fine]) throw std::runtime_error(where + ": position " + fields[0] + " " + fields[1] + " given twice");
        table.instant_ps[ph][fine] = parse_number(fields[2], where);
        seen[ph][fine] = true;
    }
    for (int ph = 0; ph < kPhases; ++ph)
        for (int fine = 0; fine < kFineCodes; ++fine)
            if (!seen[ph][fine])
                throw std::runtime_error(path + ": no instant for ph " + std::to_string(ph) + " fine " + std::to_string(fine));
    return table;
}

// ----------------------------------------------------------------------------
// Tap responses
// ----------------------------------------------------------------------------
TapRecord read_tap_record(const std::string& raw_path, double t_pulse, double lead, double dt, bool whole_response) {
    const RawFile raw = RawFile::read(raw_path);
    const auto& time = raw.time();
    std::vector<double> sum(time.size()), pad(time.size());
    {
        const auto& sum_p = raw.vector("v(sum_p)");
        const auto& sum_n = raw.vector("v(sum_n)");
        const auto& pad_p = raw.vector("v(pad_p)");
        const auto& pad_n = raw.vector("v(pad_n)");
        for (std::size_t i = 0; i < time.size(); ++i) {
            sum[i] = sum_p[i] - sum_n[i];
            pad[i] = pad_p[i] - pad_n[i];
        }
    }
    const double first = t_pulse - lead;
    if (time.front() > first) throw std::runtime_error(raw_path + ": run starts after the pulse");
    if (whole_response && time.back() < t_pulse + kShortestRecord)
        throw std::runtime_error(raw_path + ": run ends less than 1 ns after the pulse");

    TapRecord record;
    record.start = -lead;
    record.dt = dt;
    const auto points = static_cast<std::size_t>(std::floor((time.back() - first) / dt));
    Sampler sum_at(time, sum), pad_at(time, pad);
    const double sum_base = sum_at(first), pad_base = pad_at(first);
    for (std::size_t i = 0; i < points; ++i) {
        const double t = first + static_cast<double>(i) * dt;
        record.sum.push_back(sum_at(t) - sum_base);
        record.pad.push_back(pad_at(t) - pad_base);
    }

    // the response must have died out before the record ends
    double peak = 0, tail = 0;
    const auto tail_points = static_cast<std::size_t>(kTailWindow / dt);
    for (std::size_t i = 0; i < record.sum.size(); ++i) {
        peak = std::max(peak, std::abs(record.sum[i]));
        if (i + tail_points >= record.sum.size()) tail = std::max(tail, std::abs(record.sum[i]));
    }
    if (!(peak > 0)) throw std::runtime_error(raw_path + ": no response at the summing node");
    if (whole_response && tail > kTailLimit * peak)
        throw std::runtime_error(raw_path + ": response still at " + std::to_string(100 * tail / peak) +
                                 " % of its peak when the record ends");
    return record;
}

// ----------------------------------------------------------------------------
// Large-signal runs
// ----------------------------------------------------------------------------
std::vector<double> run_prediction(const TapRecord& small, double ratio, int run_bits, double ui) {
    const long steps = std::lround(ui / small.dt);
    if (run_bits < 1 || std::abs(ui / small.dt - static_cast<double>(steps)) > 1e-6)
        throw std::runtime_error("run_prediction: bad run length or a UI that is not a whole number of steps");
    std::vector<double> prediction(small.sum.size(), 0.0);
    for (int n = 0; n < run_bits; ++n)
        for (std::size_t i = static_cast<std::size_t>(n * steps); i < prediction.size(); ++i)
            prediction[i] += ratio * small.sum[i - static_cast<std::size_t>(n * steps)];
    return prediction;
}

std::array<double, 2> settled_levels(const std::vector<double>& prediction, const std::vector<double>& recorded) {
    constexpr double kSettled = 0.9;
    const std::size_t points = std::min(prediction.size(), recorded.size());
    double peak = 0;
    for (std::size_t i = 0; i < points; ++i) peak = std::max(peak, prediction[i]);
    if (!(peak > 0)) throw std::runtime_error("settled_levels: no positive run in the prediction");
    double linear = 0, level = 0;
    long count = 0;
    for (std::size_t i = 0; i < points; ++i)
        if (prediction[i] >= kSettled * peak) {
            linear += prediction[i];
            level += recorded[i];
            ++count;
        }
    return {linear / static_cast<double>(count), level / static_cast<double>(count)};
}

// For each knee p on a grid, S is scanned over u = 1 / S from 0 (linear) to
// 4 over the largest level and refined by golden section, and the pair with
// the least squared error over the amplitudes is kept.
CompressionFit fit_compression(const std::vector<double>& linear, const std::vector<double>& recorded) {
    constexpr double kKneeLow = 1.0, kKneeHigh = 10.0, kKneeStep = 0.05;
    constexpr int kScan = 200;
    constexpr int kRefine = 50;
    if (linear.size() != recorded.size() || linear.size() < 2)
        throw std::runtime_error("fit_compression: needs the same number of levels, two or more");
    double largest = 0;
    for (std::size_t j = 0; j < linear.size(); ++j) {
        if (!(linear[j] > 0) || !(recorded[j] > 0)) throw std::runtime_error("fit_compression: levels must be positive");
        largest = std::max(largest, linear[j]);
    }

    auto error = [&](double u, double p) {
        Compression law;
        law.saturation = u > 0 ? 1.0 / u : kLinear;
        law.knee = p;
        double sum = 0;
        for (std::size_t j = 0; j < linear.size(); ++j) {
            const double d = law(linear[j]) - recorded[j];
            sum += d * d;
        }
        return sum;
    };

    CompressionFit fit;
    double best_error = error(0.0, 2.0);
    const double u_max = 4.0 / largest;
    const double golden = (std::sqrt(5.0) - 1) / 2;
    for (double p = kKneeLow; p <= kKneeHigh + 1e-9; p += kKneeStep) {
        int best = 0;
        double scan_error = error(0.0, p);
        for (int i = 1; i <= kScan; ++i) {
            const double e = error(u_max * i / kScan, p);
            if (e < scan_error) {
                scan_error = e;
                best = i;
            }
        }
        double low = u_max * std::max(0, best - 1) / kScan, high = u_max * std::min(kScan, best + 1) / kScan;
        for (int i = 0; i < kRefine; ++i) {
            const double a = high - golden * (high - low), b = low + golden * (high - low);
            if (error(a, p) < error(b, p)) high = b;
            else low = a;
        }
        double u = 0.5 * (low + high);
        if (error(u, p) > scan_error) u = u_max * best / kScan;
        if (u > 0 && error(u, p) < best_error) {
            best_error = error(u, p);
            fit.law.saturation = 1.0 / u;
            fit.law.knee = p;
        }
    }
    fit.linear = linear;
    fit.recorded = recorded;
    fit.rms = std::sqrt(best_error / static_cast<double>(linear.size()));
    return fit;
}

// ----------------------------------------------------------------------------
// Folder
// ----------------------------------------------------------------------------
const std::array<TapRecord, kTaps>& Characterisation::records(int dly) const {
    auto found = taps.find(dly);
    if (found == taps.end()) {
        std::string list;
        for (const auto& entry : taps) list += (list.empty() ? "" : ", ") + std::to_string(entry.first);
        throw std::runtime_error("dly " + std::to_string(dly) + " is not characterised in " + folder +
                                 " (spacings " + list + ")");
    }
    return found->second;
}

Characterisation read_characterisation(const std::string& folder) {
    constexpr double kLead = 40e-12;
    constexpr double kGrid = 1e-12;

    Characterisation c;
    c.folder = folder;
    c.params = read_char_parameters(folder + "/params.txt");
    c.weights = read_weight_table(folder + "/weights.txt");
    c.spacing_ps = read_spacing_table(folder + "/spacing.txt");
    c.monitor = read_monitor_table(folder + "/monitor.txt");

    const std::string monitor_params = folder + "/monitor_params.txt";
    if (std::ifstream(monitor_params))
        for (const auto& [name, value] : read_name_values(monitor_params))
            c.monitor_params[name] = parse_number(value, monitor_params + ": " + name);

    for (int k = 0; k < kTaps; ++k)
        if (!(c.weights.gain[k][2 * kMaxCode] > 0))
            throw std::runtime_error(folder + "/weights.txt: tap " + std::to_string(k) + " gain at +15 is not positive");

    const double t_pulse = c.params.tx_start_ps * 1e-12;
    for (int dly : c.params.spacings) {
        if (!c.spacing_ps.count(dly))
            throw std::runtime_error(folder + "/spacing.txt: no delay for spacing code " + std::to_string(dly));
        auto& set = c.taps[dly];
        for (int k = 0; k < kTaps; ++k) {
            const std::string path = folder + "/tap_s" + std::to_string(dly) + "_k" + std::to_string(k) + ".raw";
            set[k] = read_tap_record(path, t_pulse, kLead, kGrid);
        }
    }

    // large-signal runs, absent from older folders, which stay linear
    const auto& lines = c.params.lines;
    const std::string params = folder + "/params.txt";
    const int named = static_cast<int>(lines.count("large_spacing") + lines.count("large_tx_scales") + lines.count("large_run_bits"));
    if (named != 0 && named != 3)
        throw std::runtime_error(params + ": large_spacing, large_tx_scales and large_run_bits go together");
    if (named == 3) {
        LargeSignal& large = c.large;
        large.spacing = parse_integer(lines.at("large_spacing"), params + ": large_spacing");
        large.run_bits = parse_integer(lines.at("large_run_bits"), params + ": large_run_bits");
        std::stringstream list(lines.at("large_tx_scales"));
        for (std::string item; std::getline(list, item, ',');)
            large.tx_scales.push_back(parse_number(trim(item), params + ": large_tx_scales"));
        if (!c.taps.count(large.spacing))
            throw std::runtime_error(params + ": large_spacing " + lines.at("large_spacing") + " is not a characterised spacing");
        if (large.tx_scales.size() < 2)
            throw std::runtime_error(params + ": large_tx_scales needs two or more amplitudes");
        for (double scale : large.tx_scales)
            if (!(scale > c.params.tx_scale && scale <= 1))
                throw std::runtime_error(params + ": every large_tx_scales entry must lie above tx_scale and at most 1");
        if (large.run_bits < 2 || large.run_bits > 16)
            throw std::runtime_error(params + ": large_run_bits must lie in 2 to 16");
        for (int k = 0; k < kTaps; ++k) {
            const TapRecord& small = c.taps.at(large.spacing)[k];
            std::vector<double> linear, recorded;
            for (double scale : large.tx_scales) {
                const std::string path = folder + "/large_a" + std::to_string(std::lround(100 * scale)) + "_k" +
                                         std::to_string(k) + ".raw";
                large.records[k].push_back(read_tap_record(path, t_pulse, kLead, kGrid, false));
                const auto levels = settled_levels(run_prediction(small, scale / c.params.tx_scale, large.run_bits, c.ui()),
                                                   large.records[k].back().sum);
                linear.push_back(levels[0]);
                recorded.push_back(levels[1]);
            }
            large.fits[k] = fit_compression(linear, recorded);
            c.compression[k] = large.fits[k].law;
        }
    }
    return c;
}

}  // namespace hairline
