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
TapRecord read_tap_record(const std::string& raw_path, double t_pulse, double lead, double dt) {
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
    if (time.back() < t_pulse + kShortestRecord)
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
    if (tail > kTailLimit * peak)
        throw std::runtime_error(raw_path + ": response still at " + std::to_string(100 * tail / peak) +
                                 " % of its peak when the record ends");
    return record;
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
    return c;
}

}  // namespace hairline
