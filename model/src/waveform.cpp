#include "prilok/waveform.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <set>
#include <sstream>

namespace prilok {

namespace {

bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r'; }

std::vector<std::string> split_names(const std::string& line) {
    std::vector<std::string> names;
    std::istringstream stream(line);
    std::string name;
    while (stream >> name) names.push_back(name);
    return names;
}

bool looks_numeric(const std::string& text) {
    char* end = nullptr;
    std::strtod(text.c_str(), &end);
    return end != text.c_str() && *end == '\0';
}

std::string where(const std::string& source, std::size_t line) {
    return source + " line " + std::to_string(line);
}

}  // namespace

Waveform::Waveform(std::vector<std::string> names, std::vector<std::vector<double>> columns)
    : names_(std::move(names)), columns_(std::move(columns)) {
    if (names_.empty() || names_.size() != columns_.size())
        throw MeasureError("waveform has no columns or a name count unequal to its column count");

    std::set<std::string> seen;
    for (const auto& name : names_) {
        if (!seen.insert(name).second)
            throw MeasureError("column '" + name +
                               "' appears twice (is wr_singlescale set in the deck?)");
    }

    for (const auto& column : columns_) {
        if (column.size() != columns_.front().size())
            throw MeasureError("waveform columns differ in length");
    }
    if (columns_.front().empty()) throw MeasureError("waveform has no data rows");

    // Equal stamps are normal because ngspice writes breakpoints twice
    const auto& t = time();
    for (std::size_t row = 1; row < t.size(); ++row) {
        if (t[row] < t[row - 1])
            throw MeasureError("time goes backwards at data row " + std::to_string(row + 1));
    }
}

bool Waveform::has(const std::string& name) const {
    for (const auto& candidate : names_)
        if (candidate == name) return true;
    return false;
}

const std::vector<double>& Waveform::column(const std::string& name) const {
    for (std::size_t index = 0; index < names_.size(); ++index)
        if (names_[index] == name) return columns_[index];
    throw MeasureError("missing column '" + name + "'");
}

Waveform parse_wrdata(std::istream& in, const std::string& source) {
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    if (in.bad()) throw MeasureError("cannot read " + source);

    // Header
    std::size_t line_end = text.find('\n');
    std::string header = text.substr(0, line_end);
    std::vector<std::string> names = split_names(header);
    if (names.empty()) throw MeasureError(source + " has no header line of vector names");
    if (looks_numeric(names.front()))
        throw MeasureError(source + " starts with numbers, not vector names (is wr_vecnames set?)");

    // Rows
    std::vector<std::vector<double>> columns(names.size());
    std::size_t line = 1;
    std::size_t position = line_end == std::string::npos ? text.size() : line_end + 1;
    while (position < text.size()) {
        ++line;
        std::size_t end = text.find('\n', position);
        if (end == std::string::npos) end = text.size();

        const char* cursor = text.c_str() + position;
        const char* stop = text.c_str() + end;
        std::size_t field = 0;
        while (true) {
            while (cursor < stop && is_blank(*cursor)) ++cursor;
            if (cursor >= stop) break;
            char* after = nullptr;
            double value = std::strtod(cursor, &after);
            if (after == cursor || (after < stop && !is_blank(*after)) || !std::isfinite(value)) {
                const char* token_end = cursor;
                while (token_end < stop && !is_blank(*token_end)) ++token_end;
                throw MeasureError(where(source, line) + ": field '" +
                                   std::string(cursor, token_end) + "' is not a finite number");
            }
            if (field < columns.size()) columns[field].push_back(value);
            ++field;
            cursor = after;
        }
        if (field != names.size())
            throw MeasureError(where(source, line) + " has " + std::to_string(field) +
                               " fields, the header names " + std::to_string(names.size()));

        if (names.front() == "time" && columns[0].size() > 1) {
            const auto& t = columns[0];
            if (t[t.size() - 1] < t[t.size() - 2])
                throw MeasureError(where(source, line) + ": time goes backwards");
        }
        position = end + 1;
    }

    if (columns.front().empty()) throw MeasureError(source + " has no data rows");
    try {
        return Waveform(std::move(names), std::move(columns));
    } catch (const MeasureError& error) {
        throw MeasureError(source + ": " + error.what());
    }
}

Waveform read_wrdata(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw MeasureError("cannot open " + path);
    return parse_wrdata(file, path);
}

}  // namespace prilok
