// ============================================================================
// bit_sequence.hpp  PRBS7 generator and bit-list files
// ============================================================================
#pragma once

#include <cstddef>
#include <iosfwd>
#include <string>
#include <vector>

namespace hairline {

// x^7 + x^6 + 1, so b(n) = b(n-6) xor b(n-7)
class Prbs7 {
public:
    static constexpr int period = 127;
    static constexpr unsigned default_seed = 0x7f;

    // The seed is the register, bit 6 the oldest bit. Zero locks the register
    // and is refused.
    explicit Prbs7(unsigned seed = default_seed);

    int next();
    unsigned state() const { return state_; }

private:
    unsigned state_;
};

std::vector<int> prbs7_bits(std::size_t count, unsigned seed = Prbs7::default_seed);

// One 0 or 1 per line, in the order sent
std::vector<int> read_bits(const std::string& path);
void write_bits(std::ostream& out, const std::vector<int>& bits);

}  // namespace hairline
