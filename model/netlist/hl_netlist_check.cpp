// ============================================================================
// hl_netlist_check.cpp  two nodes and a value on every R and C line
// ============================================================================
#include <cctype>
#include <fstream>
#include <iostream>
#include <regex>
#include <string>
#include <vector>

namespace {

struct Line {
    int number;
    std::string text;
};

// Comments dropped, continuation lines joined to the line they continue
std::vector<Line> logical_lines(std::istream& in) {
    std::vector<Line> lines;
    std::string text;
    for (int number = 1; std::getline(in, text); ++number) {
        for (std::size_t i = 0; i < text.size(); ++i)
            if (text[i] == '$' && (i == 0 || std::isspace(static_cast<unsigned char>(text[i - 1])))) {
                text.resize(i);
                break;
            }
        const std::size_t first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos || text[first] == '*') continue;
        if (text[first] == '+' && !lines.empty()) lines.back().text += " " + text.substr(first + 1);
        else lines.push_back({number, text.substr(first)});
    }
    return lines;
}

// Whitespace-separated fields, a braced expression kept whole
std::vector<std::string> fields(const std::string& text) {
    std::vector<std::string> out;
    std::size_t i = 0;
    while (true) {
        i = text.find_first_not_of(" \t\r", i);
        if (i == std::string::npos) return out;
        std::size_t end = text[i] == '{' ? text.find('}', i) : text.find_first_of(" \t\r", i);
        if (end != std::string::npos && text[i] == '{') ++end;
        out.push_back(text.substr(i, end == std::string::npos ? std::string::npos : end - i));
        i = end;
    }
}

const std::regex kNumber(R"([+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?[a-zA-Z]*)");
const std::regex kNode(R"([^{}=()'"]+)");
const std::regex kParameter(R"([a-zA-Z]\w*=\S+)");

bool well_formed(const std::vector<std::string>& f) {
    if (f.size() < 4 || !std::regex_match(f[1], kNode) || !std::regex_match(f[2], kNode)) return false;
    const bool braced = f[3].size() > 2 && f[3].front() == '{' && f[3].back() == '}';
    if (!braced && !std::regex_match(f[3], kNumber)) return false;
    for (std::size_t k = 4; k < f.size(); ++k)
        if (!std::regex_match(f[k], kParameter)) return false;
    return true;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::cerr << "usage: hl_netlist_check FILE...\n";
        return 2;
    }

    int checked = 0, malformed = 0;
    for (int a = 1; a < argc; ++a) {
        std::ifstream in(argv[a]);
        if (!in) {
            std::cerr << "hl_netlist_check: cannot open " << argv[a] << "\n";
            return 2;
        }

        // A control section holds commands, not elements
        bool control = false;
        for (const Line& line : logical_lines(in)) {
            const std::vector<std::string> f = fields(line.text);
            std::string name = f[0];
            for (char& c : name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
            if (name == ".control" || name == ".endc") control = name == ".control";
            if (control || (name[0] != 'r' && name[0] != 'c')) continue;
            ++checked;
            if (well_formed(f)) continue;
            ++malformed;
            std::cerr << argv[a] << ":" << line.number << ": " << f[0] << " does not name two nodes and a value\n";
        }
    }

    if (checked == 0) {
        std::cerr << "hl_netlist_check: no resistor or capacitor lines read\n";
        return 1;
    }
    if (malformed > 0) {
        std::cerr << malformed << " of " << checked << " resistor and capacitor lines malformed\n";
        return 1;
    }
    std::cout << "passive_lines = " << checked << "\n";
    return 0;
}
