// ============================================================================
// train_bench.cpp  lane model and Verilated logic in one loop
// ============================================================================
#include "train_bench.hpp"

#include "bit_sequence.hpp"

#include <algorithm>
#include <stdexcept>

namespace hairline {

namespace {

constexpr unsigned kDoneBit = 1u << 6;
constexpr unsigned kFailBit = 1u << 7;

}  // namespace

TrainBench::TrainBench(LaneModel& lane, LogicHarness& logic) : lane_(lane), logic_(logic) {}

void TrainBench::step() {
    const LaneCodes codes = logic_.codes();
    const long first = kCycleBits * lane_.cycles();
    const LaneCycle out = lane_.cycle(codes);
    logic_.cycle(out);

    if (trace_every_ > 0) {
        if (interval_bits_.empty()) interval_first_ = first;
        interval_bits_.insert(interval_bits_.end(), out.data.begin(), out.data.end());
    }
    if (recording_ && logic_.word_valid()) {
        const unsigned word = logic_.word();
        for (int half = 0; half < 2; ++half) {
            DemuxWord bits;
            for (int i = 0; i < kWordBits; ++i) bits.bits[i] = static_cast<int>(word >> (8 * half + i) & 1u);
            words_.push_back(bits);
        }
    }
}

unsigned TrainBench::read(int address) {
    logic_.set_bus(address, 0, false);
    step();
    return logic_.reg_rdata();
}

void TrainBench::write(int address, unsigned value) {
    logic_.set_bus(address, value, true);
    step();
    logic_.set_bus(address, 0, false);
}

TrainBench::Counts TrainBench::counts() {
    Counts c;
    const unsigned bits_lo = read(reg::bits_lo);
    c.bits = bits_lo | read(reg::bits_hi) << 16;
    c.errors = read(reg::errs_lo) | read(reg::errs_hi) << 16;
    return c;
}

// ----------------------------------------------------------------------------
// Training
// ----------------------------------------------------------------------------
TrainOutcome TrainBench::train(bool two_tap, long limit) {
    const unsigned control = read(reg::ctrl);
    write(reg::ctrl, (control & ~(ctrl::start | ctrl::two_tap)) | ctrl::start | (two_tap ? ctrl::two_tap : 0u));
    ++trace_run_;

    // the old done flag can still stand in the first cycles after start
    TrainOutcome outcome;
    for (long cycle = 0; cycle < limit; ++cycle) {
        step();
        if (trace_every_ > 0 && (cycle + 1) % trace_every_ == 0) trace_row(cycle + 1);
        if (cycle < 4) continue;
        if (logic_.done() || logic_.fail()) {
            outcome.cycles = cycle + 1;
            break;
        }
    }
    outcome.status = read(reg::status);
    outcome.done = outcome.status & kDoneBit;
    outcome.fail = outcome.status & kFailBit;
    if (!outcome.done && !outcome.fail) outcome.cycles = limit;
    if (trace_every_ > 0) trace_row(outcome.cycles);
    return outcome;
}

// ----------------------------------------------------------------------------
// Trace
// ----------------------------------------------------------------------------
void TrainBench::open_trace(const std::string& path, int trace_every) {
    trace_.open(path);
    if (!trace_) throw std::runtime_error("cannot write " + path);
    trace_ << "run,cycle,state,w0,w1,w2,w3,dly,sofs,ofs0,ofs1,thr,ph,fine,edge,dlev,train_iter,data_errors,data_bits\n";
    trace_every_ = trace_every;
}

// Data errors of the interval at the lag with the fewest, so that a row
// counts errors even before the logic has locked. The sent bits repeat
// every 127, so 127 lags cover every alignment.
void TrainBench::trace_row(long run_cycle) {
    if (interval_bits_.empty()) return;
    const long period = Prbs7::period;
    std::vector<int> sent(interval_bits_.size() + period);
    for (std::size_t k = 0; k < sent.size(); ++k) sent[k] = lane_.sent(interval_first_ - (period - 1) + static_cast<long>(k));
    long fewest = static_cast<long>(interval_bits_.size());
    for (long lag = 0; lag < period; ++lag) {
        const int* reference = sent.data() + (period - 1 - lag);
        long errors = 0;
        for (std::size_t i = 0; i < interval_bits_.size(); ++i) errors += interval_bits_[i] != reference[i];
        fewest = std::min(fewest, errors);
    }
    const long bits = static_cast<long>(interval_bits_.size());

    const LaneCodes c = logic_.codes();
    const unsigned status = read(reg::status);
    const unsigned dlev = read(reg::dlev) & 0x3fu;
    const unsigned iterations = read(reg::train_iter);
    interval_bits_.clear();
    trace_ << trace_run_ << ',' << run_cycle << ',' << (status & 0x1fu);
    for (int w : c.w) trace_ << ',' << w;
    trace_ << ',' << c.dly << ',' << c.sofs << ',' << c.ofs[0] << ',' << c.ofs[1] << ',' << c.thr << ',' << c.ph
           << ',' << c.fine << ',' << c.edge << ',' << dlev << ',' << iterations << ',' << fewest << ',' << bits << '\n';
}

}  // namespace hairline
