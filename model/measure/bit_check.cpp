// ============================================================================
// bit_check.cpp  demultiplexer output against the bits sent
// ============================================================================
#include "bit_check.hpp"

#include "raw_file.hpp"
#include "waveform.hpp"

#include <cmath>
#include <stdexcept>

namespace hairline {

// ============================================================================
// Word sampling
// ============================================================================

std::vector<DemuxWord> sample_words(const std::vector<double>& time,
                                    const std::array<std::vector<double>, kWordBits>& q,
                                    const std::vector<double>& clock, const WordSampling& sampling)
{
    if (!(sampling.vdd > 0.0))
        throw std::runtime_error("word sampling needs a positive vdd");
    if (!(sampling.guard >= 0.0 && sampling.guard < sampling.vdd / 2))
        throw std::runtime_error("word sampling guard must lie in [0, vdd / 2)");

    const double threshold = sampling.vdd / 2;
    check_waveform(time, clock, "clk_word");
    std::vector<Sampler> samplers;
    for (int bit = 0; bit < kWordBits; ++bit) {
        check_waveform(time, q[bit], "q" + std::to_string(bit));
        samplers.emplace_back(time, q[bit]);
    }

    const auto edges = find_crossings(time, clock, threshold, Edge::rising);
    if (edges.empty())
        throw std::runtime_error("clk_word never rises through vdd / 2");

    std::vector<DemuxWord> words;
    for (double edge : edges) {
        DemuxWord word;
        word.time = edge + sampling.delay;
        if (word.time < time.front() || word.time > time.back())
            continue;
        for (int bit = 0; bit < kWordBits; ++bit) {
            const double level = samplers[bit](word.time);
            word.bits[bit] = level > threshold ? 1 : 0;
            if (std::abs(level - threshold) < sampling.guard)
                word.rejected = true;
        }
        words.push_back(word);
    }
    return words;
}

std::vector<DemuxWord> sample_words(const RawFile& raw, const WordSampling& sampling,
                                    const std::string& q_prefix, const std::string& clock)
{
    std::array<std::vector<double>, kWordBits> q;
    for (int bit = 0; bit < kWordBits; ++bit)
        q[bit] = raw.vector(q_prefix + std::to_string(bit));
    return sample_words(raw.time(), q, raw.vector(clock), sampling);
}

// ============================================================================
// Comparison
// ============================================================================

BitCheckResult compare_bits(const std::vector<DemuxWord>& words, const std::vector<int>& sent,
                            const BitCheckSpan& span)
{
    const long received_count = static_cast<long>(words.size()) * kWordBits;
    const long sent_count = static_cast<long>(sent.size());
    const long train_begin = static_cast<long>(span.settle_bits);
    const long count_begin = train_begin + static_cast<long>(span.train_bits);

    if (span.train_bits < 1)
        throw std::runtime_error("bit check needs at least one training bit");
    if (span.latency_min > span.latency_max)
        throw std::runtime_error("bit check latency range is empty");
    if (count_begin >= sent_count)
        throw std::runtime_error("settling and training take all " + std::to_string(sent_count) +
                                 " bits sent, none is left to count");
    for (int bit : sent)
        if (bit != 0 && bit != 1)
            throw std::runtime_error("sent bits must be 0 or 1");

    // error of sent bit n at latency L, or -1 where it was not received
    auto error = [&](long n, long latency) -> int {
        const long index = n + latency;
        if (index < 0 || index >= received_count)
            return -1;
        const DemuxWord& word = words[static_cast<std::size_t>(index / kWordBits)];
        if (word.rejected)
            return 1;
        return word.bits[static_cast<std::size_t>(index % kWordBits)] != sent[static_cast<std::size_t>(n)];
    };

    // latency with the fewest training mismatches
    long best_latency = 0, best_mismatches = -1;
    bool tied = false;
    for (long latency = span.latency_min; latency <= span.latency_max; ++latency) {
        long mismatches = 0;
        bool received = true;
        for (long n = train_begin; n < count_begin && received; ++n) {
            const int result = error(n, latency);
            received = result >= 0;
            mismatches += result;
        }
        if (!received)
            continue;
        if (best_mismatches < 0 || mismatches < best_mismatches) {
            best_latency = latency;
            best_mismatches = mismatches;
            tied = false;
        } else if (mismatches == best_mismatches) {
            tied = true;
        }
    }
    if (best_mismatches < 0)
        throw std::runtime_error("no latency in the range places the training span within the received bits");
    if (tied)
        throw std::runtime_error("latency is ambiguous: several give " + std::to_string(best_mismatches) +
                                 " training mismatches");

    // count at the fixed latency
    BitCheckResult result;
    result.latency_bits = static_cast<int>(best_latency);
    result.training_mismatches = static_cast<std::size_t>(best_mismatches);
    for (long n = count_begin; n < sent_count; ++n) {
        const int outcome = error(n, best_latency);
        if (outcome < 0)
            break;
        ++result.bits_counted;
        if (words[static_cast<std::size_t>((n + best_latency) / kWordBits)].rejected)
            ++result.rejected_bits;
        if (outcome == 1) {
            ++result.bit_errors;
            if (!result.first_error)
                result.first_error = static_cast<std::size_t>(n);
        }
    }
    if (result.bits_counted == 0)
        throw std::runtime_error("no bit after training was received");
    return result;
}

}  // namespace hairline
