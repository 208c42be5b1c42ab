// ============================================================================
// test_bit_check.cpp  demultiplexer output against the bits sent
// ============================================================================
#define BOOST_TEST_MODULE bit_check
#include <boost/test/included/unit_test.hpp>

#include "bit_check.hpp"
#include "bit_sequence.hpp"
#include "raw_file.hpp"

#include <algorithm>
#include <cmath>

using namespace hairline;
namespace tt = boost::test_tools;

namespace {

// ============================================================================
// Synthetic demultiplexer
// ============================================================================
constexpr double kVdd = 0.7;
constexpr double kWordPeriod = 640e-12;
constexpr double kFirstRise = 1e-9;
constexpr double kEdge = 20e-12;
constexpr double kGridStep = 5e-12;

using WordLevels = std::array<double, kWordBits>;

// Level changes from levels[k - 1] to levels[k] on a linear edge centred at centres[k].
double stepped(double t, const std::vector<double>& centres, const std::vector<double>& levels, double initial)
{
    double level = initial;
    for (std::size_t k = 0; k < centres.size(); ++k) {
        if (t <= centres[k] - kEdge / 2)
            return level;
        if (t < centres[k] + kEdge / 2)
            return level + (levels[k] - level) * (t - centres[k] + kEdge / 2) / kEdge;
        level = levels[k];
    }
    return level;
}

struct Demux {
    std::vector<double> time;
    std::array<std::vector<double>, kWordBits> q;
    std::vector<double> clock;
};

// clk_word rises at kFirstRise + k * kWordPeriod, and word k is launched on
// the falling crossing that follows, so rising crossing k + 1 samples it.
Demux make_demux(const std::vector<WordLevels>& words)
{
    std::vector<double> clock_centres, clock_levels, word_centres;
    for (std::size_t k = 0; k <= words.size(); ++k) {
        const double rise = kFirstRise + static_cast<double>(k) * kWordPeriod;
        clock_centres.insert(clock_centres.end(), {rise, rise + kWordPeriod / 2});
        clock_levels.insert(clock_levels.end(), {kVdd, 0.0});
        word_centres.push_back(rise + kWordPeriod / 2);
    }
    word_centres.pop_back();

    Demux demux;
    const double end = kFirstRise + static_cast<double>(words.size() + 1) * kWordPeriod;
    for (long index = 0; index * kGridStep <= end; ++index) {
        const double t = static_cast<double>(index) * kGridStep;
        demux.time.push_back(t);
        demux.clock.push_back(stepped(t, clock_centres, clock_levels, 0.0));
        for (int bit = 0; bit < kWordBits; ++bit) {
            std::vector<double> levels;
            for (const auto& word : words)
                levels.push_back(word[bit]);
            demux.q[bit].push_back(stepped(t, word_centres, levels, 0.0));
        }
    }
    return demux;
}

// Word k carries sent bits 8k to 8k + 7, q0 first.
std::vector<WordLevels> word_levels(const std::vector<int>& bits)
{
    std::vector<WordLevels> words(bits.size() / kWordBits);
    for (std::size_t k = 0; k < words.size(); ++k)
        for (int bit = 0; bit < kWordBits; ++bit)
            words[k][bit] = kVdd * bits[k * kWordBits + bit];
    return words;
}

void flip(std::vector<WordLevels>& words, std::size_t sent_index)
{
    double& level = words[sent_index / kWordBits][sent_index % kWordBits];
    level = kVdd - level;
}

BitCheckResult check(const std::vector<WordLevels>& words, const std::vector<int>& sent,
                     WordSampling sampling = {kVdd, 0.05, 0.0}, BitCheckSpan span = {16, 32, 0, 126})
{
    const Demux demux = make_demux(words);
    return compare_bits(sample_words(demux.time, demux.q, demux.clock, sampling), sent, span);
}

// A check that throws has failed, just as one that counts errors.
bool passes(const std::vector<WordLevels>& words, const std::vector<int>& sent, WordSampling sampling,
            BitCheckSpan span)
{
    try {
        return check(words, sent, sampling, span).bit_errors == 0;
    } catch (const std::runtime_error&) {
        return false;
    }
}

const std::vector<int> kSent = prbs7_bits(160);

}  // namespace

// ============================================================================
// Sampling
// ============================================================================

BOOST_AUTO_TEST_CASE(words_sampled_on_rising_crossings)
{
    const Demux demux = make_demux(word_levels(kSent));
    const auto words = sample_words(demux.time, demux.q, demux.clock, {kVdd, 0.05, 0.0});
    BOOST_REQUIRE(words.size() == 21u);
    BOOST_TEST(words[0].time == kFirstRise, tt::tolerance(1e-9));
    BOOST_TEST(words[20].time == kFirstRise + 20 * kWordPeriod, tt::tolerance(1e-9));
    for (int bit = 0; bit < kWordBits; ++bit) {
        BOOST_TEST(words[0].bits[bit] == 0);
        BOOST_TEST(words[1].bits[bit] == kSent[bit]);
        BOOST_TEST(words[20].bits[bit] == kSent[152 + bit]);
    }
    for (const auto& word : words)
        BOOST_TEST(!word.rejected);
}

BOOST_AUTO_TEST_CASE(bad_sampling_fails)
{
    const Demux demux = make_demux(word_levels(kSent));
    BOOST_CHECK_THROW(sample_words(demux.time, demux.q, demux.clock, {0.0, 0.0, 0.0}), std::runtime_error);
    BOOST_CHECK_THROW(sample_words(demux.time, demux.q, demux.clock, {kVdd, 0.35, 0.0}), std::runtime_error);

    const std::vector<double> flat(demux.time.size(), 0.0);
    BOOST_CHECK_THROW(sample_words(demux.time, demux.q, flat, {kVdd, 0.05, 0.0}), std::runtime_error);

    auto short_q = demux.q;
    short_q[3].pop_back();
    BOOST_CHECK_THROW(sample_words(demux.time, short_q, demux.clock, {kVdd, 0.05, 0.0}), std::runtime_error);
}

// ============================================================================
// Latency and error count
// ============================================================================

BOOST_AUTO_TEST_CASE(error_free_with_known_latency)
{
    const auto result = check(word_levels(kSent), kSent);
    BOOST_TEST(result.latency_bits == 8);
    BOOST_TEST(result.bits_counted == 112u);
    BOOST_TEST(result.bit_errors == 0u);
    BOOST_TEST(result.training_mismatches == 0u);
    BOOST_TEST(!result.first_error.has_value());
}

// One extra word ahead of the data moves the latency by one word.
BOOST_AUTO_TEST_CASE(latency_of_a_later_stream)
{
    auto words = word_levels(kSent);
    words.insert(words.begin(), WordLevels{});
    const auto result = check(words, kSent);
    BOOST_TEST(result.latency_bits == 16);
    BOOST_TEST(result.bits_counted == 112u);
    BOOST_TEST(result.bit_errors == 0u);
}

BOOST_AUTO_TEST_CASE(injected_errors_counted_exactly)
{
    auto words = word_levels(kSent);
    flip(words, 101);
    flip(words, 70);
    flip(words, 20);  // in the training span, so not counted
    const auto result = check(words, kSent);
    BOOST_TEST(result.latency_bits == 8);
    BOOST_TEST(result.training_mismatches == 1u);
    BOOST_TEST(result.bits_counted == 112u);
    BOOST_TEST(result.bit_errors == 2u);
    BOOST_REQUIRE(result.first_error.has_value());
    BOOST_TEST(*result.first_error == 70u);

    // the last bit counted and the first one after training
    auto edges = word_levels(kSent);
    flip(edges, 159);
    flip(edges, 48);
    const auto at_edges = check(edges, kSent);
    BOOST_TEST(at_edges.bit_errors == 2u);
    BOOST_TEST(*at_edges.first_error == 48u);
}

// A swapped bit order inside the word must not pass as error-free.
BOOST_AUTO_TEST_CASE(swapped_bit_order_is_caught)
{
    auto words = word_levels(kSent);
    for (auto& word : words)
        std::reverse(word.begin(), word.end());
    BOOST_TEST(!passes(words, kSent, {kVdd, 0.05, 0.0}, {16, 32, 0, 126}));
}

BOOST_AUTO_TEST_CASE(latency_outside_the_range_is_not_found)
{
    BOOST_TEST(!passes(word_levels(kSent), kSent, {kVdd, 0.05, 0.0}, {16, 32, 0, 7}));
    BOOST_TEST(!passes(word_levels(kSent), kSent, {kVdd, 0.05, 0.0}, {16, 32, 9, 126}));
    BOOST_TEST(passes(word_levels(kSent), kSent, {kVdd, 0.05, 0.0}, {16, 32, 8, 8}));
}

// ============================================================================
// Guard around vdd / 2
// ============================================================================

// q5 of word 14 sits 30 mV from vdd / 2 on the correct side. A 50 mV guard
// rejects the word and counts all eight of its bits, and a 10 mV guard
// accepts it.
BOOST_AUTO_TEST_CASE(marginal_level_counts_as_errors)
{
    auto words = word_levels(kSent);
    words[14][5] = kSent[14 * 8 + 5] ? kVdd / 2 + 0.03 : kVdd / 2 - 0.03;

    const auto wide = check(words, kSent, {kVdd, 0.05, 0.0});
    BOOST_TEST(wide.bit_errors == 8u);
    BOOST_TEST(wide.rejected_bits == 8u);
    BOOST_TEST(*wide.first_error == 112u);

    const auto narrow = check(words, kSent, {kVdd, 0.01, 0.0});
    BOOST_TEST(narrow.bit_errors == 0u);
    BOOST_TEST(narrow.rejected_bits == 0u);
}

// Words change on the falling crossing, so sampling there lands mid-rail and
// the guard rejects nearly every word.
BOOST_AUTO_TEST_CASE(falling_edge_sample_is_rejected)
{
    const Demux demux = make_demux(word_levels(kSent));
    const auto words = sample_words(demux.time, demux.q, demux.clock, {kVdd, 0.05, kWordPeriod / 2});
    const auto rejected = std::count_if(words.begin(), words.end(), [](const DemuxWord& word) { return word.rejected; });
    BOOST_TEST(rejected * 10 > static_cast<long>(words.size()) * 9);
    BOOST_TEST(!passes(word_levels(kSent), kSent, {kVdd, 0.05, kWordPeriod / 2}, {16, 32, 0, 126}));
}

// ============================================================================
// Failures
// ============================================================================

BOOST_AUTO_TEST_CASE(checks_that_cannot_run_fail)
{
    const auto words = word_levels(kSent);

    // one training bit matches at many latencies
    BOOST_CHECK_THROW(check(words, kSent, {kVdd, 0.05, 0.0}, {16, 1, 0, 126}), std::runtime_error);

    // nothing left to count, or no latency that reaches the received bits
    BOOST_CHECK_THROW(check(words, kSent, {kVdd, 0.05, 0.0}, {130, 30, 0, 126}), std::runtime_error);
    BOOST_CHECK_THROW(check(words, kSent, {kVdd, 0.05, 0.0}, {16, 32, 200, 220}), std::runtime_error);
    BOOST_CHECK_THROW(check(words, kSent, {kVdd, 0.05, 0.0}, {16, 32, 9, 8}), std::runtime_error);
    BOOST_CHECK_THROW(check(words, kSent, {kVdd, 0.05, 0.0}, {16, 0, 0, 126}), std::runtime_error);

    auto bad = kSent;
    bad[90] = 2;
    BOOST_CHECK_THROW(check(words, bad), std::runtime_error);
}

// ============================================================================
// ngspice raw file
// ============================================================================

// Bit 83 is inverted and word 14 holds a level 30 mV from vdd / 2.
BOOST_AUTO_TEST_CASE(raw_file_from_ngspice)
{
    const RawFile raw = RawFile::read(HAIRLINE_RAW_CASES "/demux_words.rawfile");
    const auto sent = read_bits(HAIRLINE_CASES "/prbs7_160.bits");
    const auto result = compare_bits(sample_words(raw, {kVdd, 0.05, 0.0}), sent, {16, 32, 0, 126});
    BOOST_TEST(result.latency_bits == 8);
    BOOST_TEST(result.bits_counted == 112u);
    BOOST_TEST(result.bit_errors == 9u);
    BOOST_TEST(result.rejected_bits == 8u);
    BOOST_TEST(*result.first_error == 83u);

    const RawFile missing = RawFile::read(HAIRLINE_RAW_CASES "/demux_words_no_q5.rawfile");
    BOOST_CHECK_THROW(sample_words(missing, {kVdd, 0.05, 0.0}), std::runtime_error);
}
