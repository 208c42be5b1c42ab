// ============================================================================
// logic_harness.hpp  Verilated hl_logic, clocked one clk_div cycle a call
// ============================================================================
#pragma once

#include "lane_model.hpp"

#include <cstdint>
#include <memory>

class Vhl_logic;
class VerilatedContext;

namespace hairline {

// ----------------------------------------------------------------------------
// Register map
// ----------------------------------------------------------------------------
namespace reg {
constexpr int ctrl          = 0x00;
constexpr int status        = 0x01;
constexpr int dlev          = 0x02;
constexpr int dly_init      = 0x03;
constexpr int data_pos      = 0x0f;
constexpr int bits_lo       = 0x10;
constexpr int bits_hi       = 0x11;
constexpr int errs_lo       = 0x12;
constexpr int errs_hi       = 0x13;
constexpr int eye_centre    = 0x14;
constexpr int eye_open      = 0x15;
constexpr int train_iter    = 0x1a;
constexpr int spacing_a     = 0x1c;
constexpr int spacing_b     = 0x1d;
constexpr int spacing_c     = 0x1e;
constexpr int spacing_count = 0x1f;
constexpr int spacing_result = 0x20;
constexpr int fine_lo       = 0x26;
constexpr int fine_hi       = 0x27;
}  // namespace reg

namespace ctrl {
constexpr int start   = 1 << 0;
constexpr int two_tap = 1 << 1;
}  // namespace ctrl

int from_sign_magnitude(unsigned bits, int width);
unsigned to_sign_magnitude(int value, int width);

// ----------------------------------------------------------------------------
// Harness
// ----------------------------------------------------------------------------
// Each cycle() drives the first byte and monitor bit with clk_word and
// clk_div rising together, then the second byte on the next clk_word rising
// edge, as the demultiplexer and the word-clock divider do.
class LogicHarness {
public:
    LogicHarness();
    ~LogicHarness();
    LogicHarness(const LogicHarness&) = delete;
    LogicHarness& operator=(const LogicHarness&) = delete;

    void reset(int cycles = 4);

    LaneCodes codes() const;
    void set_bus(int address, unsigned data, bool write);
    void cycle(const LaneCycle& lane);

    unsigned reg_rdata() const;
    unsigned word() const;
    bool word_valid() const;
    bool done() const;
    bool fail() const;
    long cycles() const { return cycles_; }

private:
    void half_cycle(bool clk_word, bool clk_div);

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vhl_logic> top_;
    long cycles_ = 0;
};

}  // namespace hairline
