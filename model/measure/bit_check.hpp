// ============================================================================
// bit_check.hpp  demultiplexer output against the bits sent
// ============================================================================
#pragma once

#include <array>
#include <cstddef>
#include <optional>
#include <string>
#include <vector>

namespace hairline {

class RawFile;

constexpr int kWordBits = 8;

// ----------------------------------------------------------------------------
// Word sampling
// ----------------------------------------------------------------------------
struct WordSampling {
    double vdd = 0.0;    // V, logic threshold at vdd / 2
    double guard = 0.0;  // V, a level closer than this to vdd / 2 rejects the word
    double delay = 0.0;  // s, from each clk_word rising crossing to the sample
};

struct DemuxWord {
    double time = 0.0;
    std::array<int, kWordBits> bits{};  // q0 (oldest) to q7
    bool rejected = false;
};

// One word per clk_word rising crossing of vdd / 2. Crossings whose sample
// instant falls outside the waveform are dropped.
std::vector<DemuxWord> sample_words(const std::vector<double>& time,
                                    const std::array<std::vector<double>, kWordBits>& q,
                                    const std::vector<double>& clock, const WordSampling& sampling);

// Vectors q_prefix + "0" to q_prefix + "7" and the clock, as v() or bare names
std::vector<DemuxWord> sample_words(const RawFile& raw, const WordSampling& sampling,
                                    const std::string& q_prefix = "q", const std::string& clock = "clk_word");

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

// Sent bits [0, settle_bits) are ignored, the next train_bits fix the
// latency, and every later bit that was received is counted.
struct BitCheckSpan {
    std::size_t settle_bits = 0;
    std::size_t train_bits = 32;
    int latency_min = 0;
    int latency_max = 126;
};

// Received bit 8 * word + j (q_j of that word) carries sent bit
// 8 * word + j - latency_bits. Every bit of a rejected word is an error.
struct BitCheckResult {
    int latency_bits = 0;
    std::size_t training_mismatches = 0;
    std::size_t bits_counted = 0;
    std::size_t bit_errors = 0;
    std::size_t rejected_bits = 0;           // counted bits of rejected words
    std::optional<std::size_t> first_error;  // index in the sent sequence
};

BitCheckResult compare_bits(const std::vector<DemuxWord>& words, const std::vector<int>& sent,
                            const BitCheckSpan& span);

}  // namespace hairline
