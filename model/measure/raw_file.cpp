// ============================================================================
// raw_file.cpp  ngspice raw-file reader for transient data
// ============================================================================
#include "raw_file.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iterator>
#include <sstream>
#include <stdexcept>

namespace hairline {

namespace {

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return {};
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool starts_with(const std::string& text, std::size_t position, const char* prefix)
{
    return text.compare(position, std::strlen(prefix), prefix) == 0;
}

// ============================================================================
// Plot parser
// ============================================================================

class Parser {
public:
    Parser(const std::string& contents, const std::string& source)
        : text_(contents), source_(source)
    {
    }

    std::vector<RawPlot> plots()
    {
        std::vector<RawPlot> result;
        if (!starts_with(text_, 0, "Title:"))
            fail("garbled header: file does not begin with 'Title:'");
        while (position_ < text_.size())
            result.push_back(plot());
        return result;
    }

private:
    const std::string& text_;
    const std::string& source_;
    std::size_t position_ = 0;

    [[noreturn]] void fail(const std::string& message) const
    {
        throw std::runtime_error(source_ + ": " + message);
    }

    bool at_end() const { return position_ >= text_.size(); }

    std::string line()
    {
        if (at_end())
            fail("truncated in the header");
        const auto end = text_.find('\n', position_);
        if (end == std::string::npos)
            fail("truncated in the header");
        std::string result = text_.substr(position_, end - position_);
        position_ = end + 1;
        if (!result.empty() && result.back() == '\r')
            result.pop_back();
        return result;
    }

    std::size_t count(const std::string& key, const std::string& value) const
    {
        const std::string digits = trim(value);
        if (digits.empty() || digits.size() > 12 ||
            !std::all_of(digits.begin(), digits.end(), [](unsigned char c) { return std::isdigit(c); }))
            fail("garbled header: " + key + " '" + value + "'");
        return static_cast<std::size_t>(std::stoull(digits));
    }

    // ------------------------------------------------------------------------
    // Header
    // ------------------------------------------------------------------------
    RawPlot plot()
    {
        RawPlot plot;
        bool have_plotname = false, have_flags = false;
        bool have_variable_count = false, have_point_count = false, have_variables = false;
        std::size_t variable_count = 0, point_count = 0;

        for (;;) {
            const std::string text = line();
            const auto colon = text.find(':');
            if (colon == std::string::npos)
                fail("garbled header: '" + text + "'");
            const std::string key = text.substr(0, colon);
            const std::string value = trim(text.substr(colon + 1));

            if (key == "Title") {
                plot.title = value;
            } else if (key == "Date") {
                plot.date = value;
            } else if (key == "Command" || key == "Option") {
            } else if (key == "Plotname") {
                plot.plotname = value;
                have_plotname = true;
            } else if (key == "Flags") {
                std::istringstream words(lower(value));
                std::string word;
                bool real = false;
                while (words >> word) {
                    if (word == "real")
                        real = true;
                    else if (word == "complex")
                        fail("complex data is not supported");
                    else if (word != "padded" && word != "unpadded")
                        fail("garbled header: flag '" + word + "'");
                }
                if (!real)
                    fail("garbled header: no 'real' flag");
                have_flags = true;
            } else if (key == "No. Variables") {
                variable_count = count(key, value);
                if (variable_count < 1)
                    fail("garbled header: no variables");
                have_variable_count = true;
            } else if (key == "No. Points") {
                point_count = count(key, value);
                have_point_count = true;
            } else if (key == "Dimensions") {
                fail("multi-dimensional plots are not supported");
            } else if (key == "Variables") {
                if (!have_variable_count)
                    fail("garbled header: 'Variables:' before 'No. Variables:'");
                if (!value.empty())
                    fail("garbled header: text after 'Variables:'");
                plot.variables = variables(variable_count);
                have_variables = true;
            } else if (key == "Binary" || key == "Values") {
                if (!have_plotname || !have_flags || !have_variable_count || !have_point_count || !have_variables)
                    fail("garbled header: a required line is missing before '" + key + ":'");
                if (!value.empty())
                    fail("garbled header: text after '" + key + ":'");
                plot.columns.assign(variable_count, std::vector<double>(point_count));
                if (key == "Binary")
                    binary_values(plot);
                else
                    ascii_values(plot);
                check_values(plot);
                return plot;
            } else {
                fail("garbled header: unknown line '" + text + "'");
            }
        }
    }

    std::vector<RawVariable> variables(std::size_t variable_count)
    {
        std::vector<RawVariable> result;
        for (std::size_t index = 0; index < variable_count; ++index) {
            const std::string text = line();
            std::istringstream words(text);
            std::string number;
            RawVariable variable;
            if (!(words >> number >> variable.name >> variable.type) || number != std::to_string(index))
                fail("garbled header: variable line '" + text + "'");
            result.push_back(variable);
        }
        return result;
    }

    // ------------------------------------------------------------------------
    // Values
    // ------------------------------------------------------------------------

    // Doubles point by point, in the writer's native byte order. A
    // little-endian host is assumed, as on every machine that runs ngspice here.
    void binary_values(RawPlot& plot)
    {
        const std::size_t variable_count = plot.columns.size();
        const std::size_t point_count = plot.columns.front().size();
        const std::size_t needed = variable_count * point_count * sizeof(double);
        const std::size_t left = text_.size() - position_;
        if (left < needed)
            fail("truncated: binary data holds " + std::to_string(left) + " of " + std::to_string(needed) +
                 " bytes (" + std::to_string(point_count) + " points stated)");

        for (std::size_t point = 0; point < point_count; ++point)
            for (std::size_t index = 0; index < variable_count; ++index) {
                double value;
                std::memcpy(&value, text_.data() + position_, sizeof value);
                position_ += sizeof value;
                plot.columns[index][point] = value;
            }
        end_of_data();
    }

    std::string token()
    {
        while (!at_end() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
        const std::size_t start = position_;
        while (!at_end() && !std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
        return text_.substr(start, position_ - start);
    }

    double number(const std::string& text, std::size_t point) const
    {
        if (text.empty())
            fail("truncated: values end at point " + std::to_string(point));
        if (text == "Title:")
            fail("point count does not match: data ends at point " + std::to_string(point));
        char* end = nullptr;
        const double value = std::strtod(text.c_str(), &end);
        if (end != text.c_str() + text.size())
            fail("garbled number '" + text + "' at point " + std::to_string(point));
        return value;
    }

    void ascii_values(RawPlot& plot)
    {
        const std::size_t variable_count = plot.columns.size();
        const std::size_t point_count = plot.columns.front().size();
        for (std::size_t point = 0; point < point_count; ++point) {
            const std::string index = token();
            if (index.empty())
                fail("truncated or point count does not match: data ends after " + std::to_string(point) +
                     " of " + std::to_string(point_count) + " stated points");
            if (index == "Title:")
                fail("point count does not match: " + std::to_string(point) + " points found, " +
                     std::to_string(point_count) + " stated");
            if (index != std::to_string(point))
                fail("garbled point index '" + index + "' where " + std::to_string(point) + " was expected");
            for (std::size_t variable = 0; variable < variable_count; ++variable) {
                plot.columns[variable][point] = number(token(), point);
            }
        }
        end_of_data();
    }

    // Data must end at the end of file or at the next plot's title.
    void end_of_data()
    {
        std::size_t next = position_;
        while (next < text_.size() && std::isspace(static_cast<unsigned char>(text_[next])))
            ++next;
        if (next == text_.size()) {
            position_ = next;
            return;
        }
        if (!starts_with(text_, next, "Title:"))
            fail("point count does not match: data continues after the stated number of points");
        position_ = next;
    }

    void check_values(const RawPlot& plot) const
    {
        for (std::size_t index = 0; index < plot.columns.size(); ++index)
            for (std::size_t point = 0; point < plot.columns[index].size(); ++point)
                if (!std::isfinite(plot.columns[index][point]))
                    fail("garbled number: " + plot.variables[index].name + " is not finite at point " +
                         std::to_string(point));
        if (!plot.is_transient())
            return;
        const auto& time = plot.columns.front();
        for (std::size_t point = 1; point < time.size(); ++point)
            if (time[point] < time[point - 1])
                fail("garbled number: time runs backwards at point " + std::to_string(point));
    }
};

}  // namespace

// ============================================================================
// Raw file
// ============================================================================

bool RawPlot::is_transient() const
{
    return !variables.empty() && lower(variables.front().type) == "time";
}

std::string canonical_vector_name(const std::string& name)
{
    const std::string text = lower(trim(name));
    const auto size = text.size();
    if (size > 3 && text.compare(0, 2, "v(") == 0 && text.back() == ')')
        return text.substr(2, size - 3);
    if (size > 3 && text.compare(0, 2, "i(") == 0 && text.back() == ')')
        return text;
    const std::string branch = "#branch";
    if (size > branch.size() && text.compare(size - branch.size(), branch.size(), branch) == 0)
        return "i(" + text.substr(0, size - branch.size()) + ")";
    return text;
}

RawFile RawFile::read(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error("cannot open raw file " + path);
    const std::string contents((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    if (in.bad())
        throw std::runtime_error("cannot read raw file " + path);
    return parse(contents, path);
}

RawFile RawFile::parse(const std::string& contents, const std::string& source)
{
    auto plots = Parser(contents, source).plots();

    RawFile file;
    file.source_ = source;
    std::size_t transient_count = 0;
    for (auto& plot : plots)
        if (plot.is_transient()) {
            ++transient_count;
            file.plot_ = std::move(plot);
        }
    if (transient_count == 0)
        throw std::runtime_error(source + ": no transient plot");
    if (transient_count > 1)
        throw std::runtime_error(source + ": " + std::to_string(transient_count) + " transient plots");
    if (file.points() < 2)
        throw std::runtime_error(source + ": transient plot has fewer than two points");
    return file;
}

bool RawFile::has_vector(const std::string& name) const
{
    const std::string wanted = canonical_vector_name(name);
    return std::any_of(plot_.variables.begin(), plot_.variables.end(),
                       [&](const RawVariable& variable) { return canonical_vector_name(variable.name) == wanted; });
}

const std::vector<double>& RawFile::vector(const std::string& name) const
{
    const std::string wanted = canonical_vector_name(name);
    const std::vector<double>* found = nullptr;
    for (std::size_t index = 0; index < plot_.variables.size(); ++index) {
        if (canonical_vector_name(plot_.variables[index].name) != wanted)
            continue;
        if (found)
            throw std::runtime_error(source_ + ": vector '" + name + "' is ambiguous");
        found = &plot_.columns[index];
    }
    if (!found)
        throw std::runtime_error(source_ + ": missing vector '" + name + "'");
    return *found;
}

}  // namespace hairline
