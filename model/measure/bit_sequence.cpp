// ============================================================================
// bit_sequence.cpp  PRBS7 generator and bit-list files
// ============================================================================
#include "bit_sequence.hpp"

#include <fstream>
#include <ostream>
#include <stdexcept>

namespace hairline {

Prbs7::Prbs7(unsigned seed) : state_(seed)
{
    if (seed == 0 || seed > 0x7f)
        throw std::runtime_error("PRBS7 seed must be 1 to 0x7f, got " + std::to_string(seed));
}

int Prbs7::next()
{
    const unsigned bit = ((state_ >> 6) ^ (state_ >> 5)) & 1u;
    state_ = ((state_ << 1) | bit) & 0x7fu;
    return static_cast<int>(bit);
}

std::vector<int> prbs7_bits(std::size_t count, unsigned seed)
{
    Prbs7 generator(seed);
    std::vector<int> bits(count);
    for (auto& bit : bits)
        bit = generator.next();
    return bits;
}

// ============================================================================
// Bit-list files
// ============================================================================

std::vector<int> read_bits(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open bit list " + path);

    std::vector<int> bits;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        while (!line.empty() && (line.back() == '\r' || line.back() == ' ' || line.back() == '\t'))
            line.pop_back();
        if (line != "0" && line != "1")
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected 0 or 1, got '" +
                                     line + "'");
        bits.push_back(line == "1" ? 1 : 0);
    }
    if (bits.empty())
        throw std::runtime_error("bit list " + path + " is empty");
    return bits;
}

void write_bits(std::ostream& out, const std::vector<int>& bits)
{
    for (int bit : bits)
        out << (bit ? '1' : '0') << '\n';
}

}  // namespace hairline
