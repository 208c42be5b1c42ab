// ============================================================================
// make_damaged_cases.cpp  damaged copies of the rc_step raw files
// ============================================================================
#include <cstring>
#include <fstream>
#include <iostream>
#include <iterator>
#include <limits>
#include <stdexcept>
#include <string>

namespace {

std::string folder;

std::string load(const std::string& name)
{
    std::ifstream in(folder + "/" + name, std::ios::binary);
    if (!in)
        throw std::runtime_error("cannot open " + name);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

void save(const std::string& name, const std::string& bytes)
{
    std::ofstream out(folder + "/" + name, std::ios::binary | std::ios::trunc);
    out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    if (!out)
        throw std::runtime_error("cannot write " + name);
}

std::size_t find(const std::string& bytes, const std::string& text, const std::string& name)
{
    const std::size_t position = bytes.find(text);
    if (position == std::string::npos)
        throw std::runtime_error(name + " does not hold the expected text");
    return position;
}

// Header length up to and including the Binary: or Values: line
std::size_t header_end(const std::string& bytes, const std::string& marker, const std::string& name)
{
    return find(bytes, "\n" + marker + "\n", name) + marker.size() + 2;
}

std::string replace(std::string bytes, const std::string& from, const std::string& to, const std::string& name)
{
    bytes.replace(find(bytes, from, name), from.size(), to);
    return bytes;
}

// Every cut must land on the side of the header that its file is named for.
std::string cut(const std::string& bytes, std::size_t size, std::size_t header, bool in_header,
                const std::string& name)
{
    if (size >= bytes.size() || (size < header) != in_header)
        throw std::runtime_error(name + " cannot be cut at " + std::to_string(size) + " bytes");
    return bytes.substr(0, size);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: make_damaged_cases FOLDER\n";
        return 2;
    }
    folder = argv[1];

    try {
        const std::string binary = load("rc_step_binary.rawfile");
        const std::string ascii = load("rc_step_ascii.rawfile");
        const std::size_t binary_header = header_end(binary, "Binary:", "rc_step_binary.rawfile");
        const std::size_t ascii_header = header_end(ascii, "Values:", "rc_step_ascii.rawfile");
        const std::string points = "\nNo. Points: 114\n";

        // Cuts
        save("rc_step_truncated.rawfile", cut(binary, 3000, binary_header, false, "rc_step_binary.rawfile"));
        save("rc_step_header_cut.rawfile", cut(binary, 150, binary_header, true, "rc_step_binary.rawfile"));
        save("rc_step_ascii_truncated.rawfile", cut(ascii, 8000, ascii_header, false, "rc_step_ascii.rawfile"));

        // Header edits
        save("rc_step_bad_header.rawfile", replace(binary, points, "\nNo. Points: 1l4\n", "rc_step_binary.rawfile"));
        save("rc_step_extra_points.rawfile", replace(binary, points, "\nNo. Points: 100\n", "rc_step_binary.rawfile"));
        save("rc_step_missing_points.rawfile", replace(ascii, points, "\nNo. Points: 120\n", "rc_step_ascii.rawfile"));

        // NaN in v(out) of point 40
        find(binary, "\nNo. Variables: 6\n", "rc_step_binary.rawfile");
        find(binary, "\n\t2\tv(out)\tvoltage\n", "rc_step_binary.rawfile");
        std::string nan = binary;
        const double quiet_nan = std::numeric_limits<double>::quiet_NaN();
        const std::size_t offset = binary_header + (40 * 6 + 2) * sizeof(double);
        if (offset + sizeof(double) > nan.size())
            throw std::runtime_error("rc_step_binary.rawfile is too short for point 40");
        std::memcpy(&nan[offset], &quiet_nan, sizeof(double));
        save("rc_step_nan.rawfile", nan);

        // Letter O in v(in) of point 50
        std::string number = ascii;
        const std::size_t point = find(ascii, "\n 50\t", "rc_step_ascii.rawfile");
        const std::size_t line = ascii.find('\n', point + 1);
        const std::string level = "\n\t7.000000000000001e-01\n";
        if (line == std::string::npos || ascii.compare(line, level.size(), level) != 0)
            throw std::runtime_error("rc_step_ascii.rawfile holds another v(in) at point 50");
        number[line + 4] = 'O';
        save("rc_step_bad_number.rawfile", number);
    } catch (const std::exception& error) {
        std::cerr << "make_damaged_cases: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
