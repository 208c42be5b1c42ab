// ============================================================================
// test_logic_harness.cpp  Verilated logic: encodings, registers, 8:16 step
// ============================================================================
#define BOOST_TEST_MODULE logic_harness
#include <boost/test/included/unit_test.hpp>

#include "logic_harness.hpp"

using namespace hairline;

namespace {

unsigned read(LogicHarness& logic, int address) {
    logic.set_bus(address, 0, false);
    logic.cycle(LaneCycle{});
    return logic.reg_rdata();
}

void write(LogicHarness& logic, int address, unsigned value) {
    logic.set_bus(address, value, true);
    logic.cycle(LaneCycle{});
    logic.set_bus(address, 0, false);
}

}  // namespace

BOOST_AUTO_TEST_CASE(sign_magnitude) {
    BOOST_TEST(from_sign_magnitude(0b10011, 5) == -3);
    BOOST_TEST(from_sign_magnitude(0b01111, 5) == 15);
    BOOST_TEST(from_sign_magnitude(0b100000, 6) == 0);
    BOOST_TEST(from_sign_magnitude(0b111111, 6) == -31);
    for (int v = -31; v <= 31; ++v) BOOST_TEST(from_sign_magnitude(to_sign_magnitude(v, 6), 6) == v);
    BOOST_CHECK_THROW(to_sign_magnitude(16, 5), std::out_of_range);
}

BOOST_AUTO_TEST_CASE(registers_after_reset) {
    LogicHarness logic;
    logic.reset();
    BOOST_TEST((read(logic, reg::ctrl) >> 8 & 0x3fu) == 6u);
    BOOST_TEST(read(logic, reg::dly_init) == 16u);
    BOOST_TEST(read(logic, reg::spacing_count) == 5u);
    BOOST_TEST((read(logic, reg::status) & 0xc0u) == 0u);
    BOOST_TEST(!logic.done());
    BOOST_TEST(!logic.fail());

    write(logic, reg::dly_init, 38);
    BOOST_TEST(read(logic, reg::dly_init) == 38u);
    write(logic, reg::spacing_a, 15 | 31 << 8);
    BOOST_TEST(read(logic, reg::spacing_a) == (15u | 31u << 8));

    // every code the lane reads lies in its range
    const LaneCodes codes = logic.codes();
    for (int w : codes.w) BOOST_TEST(std::abs(w) <= 15);
    BOOST_TEST(codes.dly >= 0);
    BOOST_TEST(codes.dly <= 63);
}

// A counting pattern goes through the 8:16 step: each word must hold the
// two bytes of one cycle, oldest bit first, a fixed number of cycles later.
BOOST_AUTO_TEST_CASE(words_pair_the_bytes_of_a_cycle) {
    LogicHarness logic;
    logic.reset();
    std::vector<unsigned> sent, received;
    for (unsigned cycle = 0; cycle < 40; ++cycle) {
        const unsigned value = (cycle * 0x1357u + 0x2468u) & 0xffffu;
        LaneCycle lane{};
        for (int i = 0; i < kCycleBits; ++i) lane.data[i] = static_cast<int>(value >> i & 1u);
        logic.cycle(lane);
        sent.push_back(value);
        received.push_back(logic.word_valid() ? logic.word() : 0x10000u);
    }
    int latency = -1;
    for (int lag = 0; lag < 6 && latency < 0; ++lag) {
        bool all = true;
        for (std::size_t i = 10; i < sent.size(); ++i) all = all && received[i] == sent[i - lag];
        if (all) latency = lag;
    }
    BOOST_TEST_MESSAGE("word latency " << latency << " clk_div cycles");
    BOOST_TEST(latency >= 0);
}
