// ============================================================================
// test_bit_sequence.cpp  PRBS7 generator and bit-list files
// ============================================================================
#define BOOST_TEST_MODULE bit_sequence
#include <boost/test/included/unit_test.hpp>

#include "bit_sequence.hpp"

#include <filesystem>
#include <fstream>
#include <numeric>
#include <string>

#include <unistd.h>

using namespace hairline;

namespace {

std::string as_text(const std::vector<int>& bits)
{
    std::string text;
    for (int bit : bits)
        text += bit ? '1' : '0';
    return text;
}

std::string temporary_file(const std::string& name, const std::string& contents)
{
    const auto path = std::filesystem::temp_directory_path() / ("hairline_measure_" + std::to_string(getpid()) + "_" + name);
    std::ofstream(path) << contents;
    return path.string();
}

}  // namespace

// ============================================================================
// PRBS7
// ============================================================================

// The usual PRBS7 listing from an all-ones register.
BOOST_AUTO_TEST_CASE(first_bits_from_all_ones)
{
    BOOST_TEST(as_text(prbs7_bits(28, 0x7f)) == "0000001000001100001010001111");
}

// With only the newest register bit set, b(5) = b(-2) xor b(-1) is the first one.
BOOST_AUTO_TEST_CASE(first_bits_from_one)
{
    BOOST_TEST(as_text(prbs7_bits(14, 0x01)) == "00000110000101");
}

BOOST_AUTO_TEST_CASE(period_is_127)
{
    Prbs7 generator(0x5a);
    for (int step = 1; step <= Prbs7::period; ++step) {
        generator.next();
        if (step < Prbs7::period)
            BOOST_TEST(generator.state() != 0x5au);
    }
    BOOST_TEST(generator.state() == 0x5au);

    const auto bits = prbs7_bits(2 * Prbs7::period, 0x5a);
    for (int n = 0; n < Prbs7::period; ++n)
        BOOST_TEST(bits[n] == bits[n + Prbs7::period]);
    BOOST_TEST(std::accumulate(bits.begin(), bits.begin() + Prbs7::period, 0) == 64);
}

BOOST_AUTO_TEST_CASE(recurrence_holds)
{
    const auto bits = prbs7_bits(300, 0x33);
    for (std::size_t n = 7; n < bits.size(); ++n)
        BOOST_TEST(bits[n] == (bits[n - 6] ^ bits[n - 7]));
}

BOOST_AUTO_TEST_CASE(bad_seed_is_refused)
{
    BOOST_CHECK_THROW(Prbs7(0), std::runtime_error);
    BOOST_CHECK_THROW(Prbs7(0x80), std::runtime_error);
}

// ============================================================================
// Bit-list files
// ============================================================================

BOOST_AUTO_TEST_CASE(committed_bit_list)
{
    BOOST_TEST(read_bits(HAIRLINE_CASES "/prbs7_160.bits") == prbs7_bits(160), boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(bit_list_round_trip)
{
    const auto bits = prbs7_bits(40, 0x11);
    std::ostringstream out;
    write_bits(out, bits);
    BOOST_TEST(read_bits(temporary_file("round_trip.bits", out.str())) == bits, boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(damaged_bit_lists_fail)
{
    BOOST_CHECK_THROW(read_bits(temporary_file("two.bits", "0\n1\n2\n")), std::runtime_error);
    BOOST_CHECK_THROW(read_bits(temporary_file("blank.bits", "0\n\n1\n")), std::runtime_error);
    BOOST_CHECK_THROW(read_bits(temporary_file("empty.bits", "")), std::runtime_error);
    BOOST_CHECK_THROW(read_bits(temporary_file("word.bits", "0\none\n")), std::runtime_error);
    BOOST_CHECK_THROW(read_bits(HAIRLINE_CASES "/no_such.bits"), std::runtime_error);
}
