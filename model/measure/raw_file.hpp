// ============================================================================
// raw_file.hpp  ngspice raw-file reader for transient data
// ============================================================================
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace hairline {

struct RawVariable {
    std::string name;
    std::string type;
};

struct RawPlot {
    std::string title;
    std::string date;
    std::string plotname;
    std::vector<RawVariable> variables;
    std::vector<std::vector<double>> columns;  // one per variable

    std::size_t points() const { return columns.empty() ? 0 : columns.front().size(); }
    bool is_transient() const;
};

// Binary and ASCII raw files with real data. Every plot in the file is read
// and checked, and the one transient plot (first variable of type time) is
// kept. Any damage throws std::runtime_error naming the file.
class RawFile {
public:
    static RawFile read(const std::string& path);
    static RawFile parse(const std::string& contents, const std::string& source);

    const RawPlot& plot() const { return plot_; }
    const std::string& source() const { return source_; }
    std::size_t points() const { return plot_.points(); }

    const std::vector<double>& time() const { return plot_.columns.front(); }

    // Case-insensitive. v(x) and x name the same node voltage, and i(x) and
    // x#branch the same source current.
    bool has_vector(const std::string& name) const;
    const std::vector<double>& vector(const std::string& name) const;

private:
    std::string source_;
    RawPlot plot_;
};

std::string canonical_vector_name(const std::string& name);

}  // namespace hairline
