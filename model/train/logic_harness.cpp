// ============================================================================
// logic_harness.cpp  Verilated hl_logic, clocked one clk_div cycle a call
// ============================================================================
#include "logic_harness.hpp"

#include "Vhl_logic.h"
#include "verilated.h"

#include <stdexcept>

namespace hairline {

int from_sign_magnitude(unsigned bits, int width) {
    const unsigned magnitude = bits & ((1u << (width - 1)) - 1u);
    return (bits >> (width - 1) & 1u) ? -static_cast<int>(magnitude) : static_cast<int>(magnitude);
}

unsigned to_sign_magnitude(int value, int width) {
    const int limit = (1 << (width - 1)) - 1;
    if (value < -limit || value > limit)
        throw std::out_of_range("sign-magnitude value " + std::to_string(value) + " out of range");
    return value < 0 ? (1u << (width - 1)) | static_cast<unsigned>(-value) : static_cast<unsigned>(value);
}

LogicHarness::LogicHarness() : context_(std::make_unique<VerilatedContext>()) {
    context_->randReset(0);
    top_ = std::make_unique<Vhl_logic>(context_.get(), "hl_logic");
    top_->clk_word = 0;
    top_->clk_div = 0;
    top_->rst_n = 1;
    top_->q = 0;
    top_->mon_bit = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    top_->reg_write = 0;
    top_->eval();
}

LogicHarness::~LogicHarness() {
    if (top_) top_->final();
}

void LogicHarness::half_cycle(bool clk_word, bool clk_div) {
    top_->clk_word = clk_word;
    top_->clk_div = clk_div;
    top_->eval();
}

void LogicHarness::reset(int cycles) {
    top_->rst_n = 0;
    top_->eval();
    const LaneCycle idle{};
    for (int i = 0; i < cycles; ++i) cycle(idle);
    top_->rst_n = 1;
    top_->eval();
    for (int i = 0; i < cycles; ++i) cycle(idle);
}

LaneCodes LogicHarness::codes() const {
    LaneCodes c;
    c.w = {from_sign_magnitude(top_->w0, 5), from_sign_magnitude(top_->w1, 5),
           from_sign_magnitude(top_->w2, 5), from_sign_magnitude(top_->w3, 5)};
    c.tap_en = top_->tap_en;
    c.dly = top_->dly;
    c.sofs = from_sign_magnitude(top_->sofs, 6);
    c.cal = top_->cal;
    c.ofs = {from_sign_magnitude(top_->ofs0, 6), from_sign_magnitude(top_->ofs1, 6)};
    c.thr = from_sign_magnitude(top_->thr, 6);
    c.ph = top_->ph;
    c.fine = top_->fine;
    c.edge = top_->mon_edge;
    return c;
}

void LogicHarness::set_bus(int address, unsigned data, bool write) {
    top_->reg_addr = static_cast<unsigned>(address) & 0x3fu;
    top_->reg_wdata = data & 0xffffu;
    top_->reg_write = write;
}

void LogicHarness::cycle(const LaneCycle& lane) {
    auto byte = [&](int first) {
        unsigned value = 0;
        for (int i = 0; i < 8; ++i) value |= static_cast<unsigned>(lane.data[first + i] & 1) << i;
        return value;
    };
    top_->q = byte(0);
    top_->mon_bit = lane.monitor[0];
    half_cycle(true, true);
    half_cycle(false, true);
    top_->q = byte(8);
    top_->mon_bit = lane.monitor[1];
    half_cycle(true, false);
    half_cycle(false, false);
    ++cycles_;
}

unsigned LogicHarness::reg_rdata() const { return top_->reg_rdata; }
unsigned LogicHarness::word() const { return top_->word; }
bool LogicHarness::word_valid() const { return top_->word_valid; }
bool LogicHarness::done() const { return top_->done; }
bool LogicHarness::fail() const { return top_->fail; }

}  // namespace hairline
