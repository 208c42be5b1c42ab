// ============================================================================
// train_bench.hpp  lane model and Verilated logic in one loop
// ============================================================================
#pragma once

#include "bit_check.hpp"
#include "lane_model.hpp"
#include "logic_harness.hpp"

#include <cstdint>
#include <fstream>
#include <string>
#include <vector>

namespace hairline {

struct TrainOutcome {
    bool done = false;
    bool fail = false;
    long cycles = 0;
    unsigned status = 0;
};

class TrainBench {
public:
    TrainBench(LaneModel& lane, LogicHarness& logic);

    void step();
    unsigned read(int address);
    void write(int address, unsigned value);

    // BITS and ERRS as one snapshot (presenting BITS_LO holds the rest)
    struct Counts {
        std::uint32_t bits = 0;
        std::uint32_t errors = 0;
    };
    Counts counts();

    // Writes start (keeping the other CTRL fields) and runs until done,
    // fail or the cycle limit. A trace row is written every trace_every cycles.
    TrainOutcome train(bool two_tap, long limit);

    void open_trace(const std::string& path, int trace_every);
    void record_words(bool on) { recording_ = on; }
    const std::vector<DemuxWord>& words() const { return words_; }

    LaneModel& lane() { return lane_; }
    LogicHarness& logic() { return logic_; }

private:
    void trace_row(long run_cycle);

    LaneModel& lane_;
    LogicHarness& logic_;
    bool recording_ = false;
    std::vector<DemuxWord> words_;

    std::ofstream trace_;
    int trace_every_ = 0;
    int trace_run_ = 0;
    long interval_first_ = 0;             // decision index of interval_bits_[0]
    std::vector<int> interval_bits_;
};

}  // namespace hairline
