#include "prilok/tables.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace prilok {

namespace {

// Text layout shared by every table

struct TextRow {
    std::size_t line = 0;
    std::vector<std::string> fields;
};

struct TextTable {
    std::string source;
    std::vector<std::string> names;
    std::vector<TextRow> rows;
};

std::string where(const std::string& source, std::size_t line) {
    return source + " line " + std::to_string(line);
}

std::vector<std::string> split_fields(const std::string& line) {
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field) fields.push_back(field);
    return fields;
}

bool is_comment(const std::string& line) {
    auto first = line.find_first_not_of(" \t");
    return first != std::string::npos && line[first] == '#';
}

TextTable read_text(std::istream& in, const std::string& source) {
    TextTable table;
    table.source = source;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (is_comment(line)) continue;

        auto fields = split_fields(line);
        if (table.names.empty()) {
            if (fields.empty()) throw MeasureError(where(source, number) + " is blank");
            std::set<std::string> seen;
            for (const auto& name : fields)
                if (!seen.insert(name).second)
                    throw MeasureError(where(source, number) + ": column '" + name +
                                       "' appears twice");
            table.names = fields;
            continue;
        }
        if (fields.size() != table.names.size())
            throw MeasureError(where(source, number) + " has " + std::to_string(fields.size()) +
                               " fields, the header names " +
                               std::to_string(table.names.size()));
        table.rows.push_back({number, fields});
    }
    if (in.bad()) throw MeasureError("cannot read " + source);
    if (table.names.empty()) throw MeasureError(source + " has no header line");
    if (table.rows.empty()) throw MeasureError(source + " has no data rows");
    return table;
}

void expect_columns(const TextTable& table, const std::vector<std::string>& required,
                    const std::vector<std::string>& optional = {}) {
    for (const auto& name : required)
        if (std::find(table.names.begin(), table.names.end(), name) == table.names.end())
            throw MeasureError(table.source + " has no column '" + name + "'");
    for (const auto& name : table.names)
        if (std::find(required.begin(), required.end(), name) == required.end() &&
            std::find(optional.begin(), optional.end(), name) == optional.end())
            throw MeasureError(table.source + " has an unknown column '" + name + "'");
}

std::size_t column_index(const TextTable& table, const std::string& name) {
    return static_cast<std::size_t>(
        std::find(table.names.begin(), table.names.end(), name) - table.names.begin());
}

double parse_number(const std::string& text, const std::string& place) {
    const char* begin = text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0')
        throw MeasureError(place + ": '" + text + "' is not a number");
    if (!std::isfinite(value)) throw MeasureError(place + ": '" + text + "' is not finite");
    return value;
}

double number_at(const TextTable& table, const TextRow& row, const std::string& column) {
    return parse_number(row.fields[column_index(table, column)],
                        where(table.source, row.line) + " column " + column);
}

int code_at(const TextTable& table, const TextRow& row, const std::string& column, int limit) {
    double value = number_at(table, row, column);
    if (value != std::floor(value) || value < 0 || value >= limit)
        throw MeasureError(where(table.source, row.line) + ": " + column + " " +
                           row.fields[column_index(table, column)] +
                           " is not a whole code from 0 to " + std::to_string(limit - 1));
    return static_cast<int>(value);
}

// Tables of named values

enum class Sign { any, positive, not_negative };

struct NamedValue {
    std::string name;
    Sign sign;
    double* target;
};

void read_named(std::istream& in, const std::string& source, const std::vector<NamedValue>& wanted) {
    TextTable table = read_text(in, source);
    expect_columns(table, {"name", "value"});
    std::size_t name_column = column_index(table, "name");

    std::set<std::string> found;
    for (const auto& row : table.rows) {
        const std::string& name = row.fields[name_column];
        auto entry = std::find_if(wanted.begin(), wanted.end(),
                                  [&](const NamedValue& value) { return value.name == name; });
        if (entry == wanted.end())
            throw MeasureError(where(source, row.line) + ": unknown row '" + name + "'");
        if (!found.insert(name).second)
            throw MeasureError(where(source, row.line) + ": row '" + name + "' appears twice");

        double value = number_at(table, row, "value");
        if (entry->sign == Sign::positive && !(value > 0))
            throw MeasureError(where(source, row.line) + ": " + name + " must be positive");
        if (entry->sign == Sign::not_negative && value < 0)
            throw MeasureError(where(source, row.line) + ": " + name + " must not be negative");
        *entry->target = value;
    }

    for (const auto& entry : wanted)
        if (!found.count(entry.name))
            throw MeasureError(source + " has no row '" + entry.name + "'");
}

}  // namespace

// DCO table

DcoTable::DcoTable(std::vector<std::vector<DcoPoint>> bands, bool has_idco, DcoBands needed)
    : bands_(std::move(bands)), has_idco_(has_idco) {
    if (bands_.size() != static_cast<std::size_t>(dco_bands))
        throw MeasureError("DCO table must hold bands 0 to 31");
    bool any = false;
    for (std::size_t band = 0; band < bands_.size(); ++band) {
        auto& points = bands_[band];
        std::sort(points.begin(), points.end(),
                  [](const DcoPoint& a, const DcoPoint& b) { return a.fine < b.fine; });
        if (points.empty() && needed == DcoBands::listed) continue;
        any = true;
        if (points.size() < 2)
            throw MeasureError("DCO band " + std::to_string(band) +
                               " has fewer than two fine codes");
        for (std::size_t index = 0; index < points.size(); ++index) {
            if (points[index].fine < 0 || points[index].fine >= dco_fine_codes)
                throw MeasureError("DCO band " + std::to_string(band) + " has fine code " +
                                   std::to_string(points[index].fine) + " out of range");
            if (!(points[index].period_s > 0) || !std::isfinite(points[index].period_s))
                throw MeasureError("DCO band " + std::to_string(band) +
                                   " has a period that is not positive");
            if (index > 0 && points[index].fine == points[index - 1].fine)
                throw MeasureError("DCO band " + std::to_string(band) + " lists fine code " +
                                   std::to_string(points[index].fine) + " twice");
        }
    }
    if (!any) throw MeasureError("DCO table holds no band");
}

bool DcoTable::has_band(int band) const {
    return band >= 0 && band < dco_bands && !bands_[static_cast<std::size_t>(band)].empty();
}

const std::vector<DcoPoint>& DcoTable::points(int band) const {
    if (band < 0 || band >= dco_bands)
        throw MeasureError("band " + std::to_string(band) + " is outside 0 to 31");
    const auto& found = bands_[static_cast<std::size_t>(band)];
    if (found.empty())
        throw MeasureError("DCO table holds no points in band " + std::to_string(band));
    return found;
}

namespace {

// Segment of the band that holds the code, or the end segment beyond it
std::pair<const DcoPoint*, const DcoPoint*> segment(const std::vector<DcoPoint>& points,
                                                    double fine) {
    if (!(fine >= 0.0 && fine <= dco_fine_codes - 1))
        throw MeasureError("fine code " + std::to_string(fine) + " is outside 0 to 511");
    std::size_t upper = 1;
    while (upper + 1 < points.size() && fine > points[upper].fine) ++upper;
    return {&points[upper - 1], &points[upper]};
}

}  // namespace

// The fine DAC adds current linearly and the ring's frequency follows the current closely
// over a band, so we interpolate in frequency, as the block bench does.
double DcoTable::period_s(int band, double fine) const {
    auto [low, high] = segment(points(band), fine);
    double fraction = (fine - low->fine) / (high->fine - low->fine);
    double frequency = 1.0 / low->period_s + fraction * (1.0 / high->period_s - 1.0 / low->period_s);
    if (!(frequency > 0))
        throw MeasureError("DCO frequency extrapolated to a non-positive value in band " +
                           std::to_string(band));
    return 1.0 / frequency;
}

double DcoTable::fine_step_hz(int band, double fine) const {
    auto [low, high] = segment(points(band), fine);
    return (1.0 / high->period_s - 1.0 / low->period_s) / (high->fine - low->fine);
}

double DcoTable::idco_a(int band, double fine) const {
    if (!has_idco_) throw MeasureError("DCO table has no idco_a column");
    auto [low, high] = segment(points(band), fine);
    double fraction = (fine - low->fine) / (high->fine - low->fine);
    return low->idco_a + fraction * (high->idco_a - low->idco_a);
}

DcoTable parse_dco_table(std::istream& in, const std::string& source, DcoBands needed) {
    TextTable table = read_text(in, source);
    expect_columns(table, {"band", "fine", "period_s"}, {"idco_a"});
    bool has_idco = column_index(table, "idco_a") < table.names.size();

    std::vector<std::vector<DcoPoint>> bands(dco_bands);
    std::set<std::pair<int, int>> seen;
    for (const auto& row : table.rows) {
        DcoPoint point;
        int band = code_at(table, row, "band", dco_bands);
        point.fine = code_at(table, row, "fine", dco_fine_codes);
        point.period_s = number_at(table, row, "period_s");
        if (!(point.period_s > 0))
            throw MeasureError(where(source, row.line) + ": period_s must be positive");
        if (has_idco) {
            point.idco_a = number_at(table, row, "idco_a");
            if (!(point.idco_a > 0))
                throw MeasureError(where(source, row.line) + ": idco_a must be positive");
        }
        if (!seen.insert({band, point.fine}).second)
            throw MeasureError(where(source, row.line) + ": band " + std::to_string(band) +
                               " fine " + std::to_string(point.fine) + " appears twice");
        bands[static_cast<std::size_t>(band)].push_back(point);
    }

    try {
        return DcoTable(std::move(bands), has_idco, needed);
    } catch (const MeasureError& error) {
        throw MeasureError(source + ": " + error.what());
    }
}

// Named-value tables

DetectorTable parse_detector_table(std::istream& in, const std::string& source) {
    DetectorTable detector;
    read_named(in, source,
               {{"offset_s", Sign::any, &detector.offset_s},
                {"tau_s", Sign::positive, &detector.tau_s},
                {"clk_to_q_s", Sign::positive, &detector.clk_to_q_s},
                {"window_s", Sign::positive, &detector.window_s},
                {"jitter_s", Sign::not_negative, &detector.jitter_s}});
    return detector;
}

DividerTable parse_divider_table(std::istream& in, const std::string& source) {
    DividerTable divider;
    read_named(in, source,
               {{"delay_s", Sign::positive, &divider.delay_s},
                {"restart_latency_s", Sign::positive, &divider.restart_latency_s},
                {"jitter_s", Sign::not_negative, &divider.jitter_s}});
    return divider;
}

DcoNoiseTable parse_dco_noise_table(std::istream& in, const std::string& source) {
    DcoNoiseTable noise;
    read_named(in, source,
               {{"f0_hz", Sign::positive, &noise.f0_hz},
                {"white_c", Sign::not_negative, &noise.white_c},
                {"flicker_c", Sign::not_negative, &noise.flicker_c},
                {"kdco_hz_per_a", Sign::positive, &noise.kdco_hz_per_a},
                {"isf_rms", Sign::not_negative, &noise.isf_rms}});
    return noise;
}

// Current noise

CurrentNoiseTable::CurrentNoiseTable(std::vector<double> freq_hz, std::vector<double> s_a2_per_hz)
    : freq_hz_(std::move(freq_hz)), s_a2_per_hz_(std::move(s_a2_per_hz)) {
    if (freq_hz_.size() != s_a2_per_hz_.size() || freq_hz_.size() < 2)
        throw MeasureError("current noise needs at least two frequencies");
    for (std::size_t row = 0; row < freq_hz_.size(); ++row) {
        if (!(freq_hz_[row] > 0) || !(s_a2_per_hz_[row] > 0) || !std::isfinite(freq_hz_[row]) ||
            !std::isfinite(s_a2_per_hz_[row]))
            throw MeasureError("current noise frequency and density must be positive");
        if (row > 0 && !(freq_hz_[row] > freq_hz_[row - 1]))
            throw MeasureError("current noise frequencies must rise from row to row");
    }
}

double CurrentNoiseTable::density_a2_per_hz(double f_hz) const {
    // Tolerance of a part in 1e9 keeps the band edges inside after rounding
    const double slack = 1e-9;
    if (!(f_hz >= freq_hz_.front() * (1 - slack) && f_hz <= freq_hz_.back() * (1 + slack)))
        throw MeasureError("current noise is not given at " + std::to_string(f_hz) + " Hz");
    f_hz = std::clamp(f_hz, freq_hz_.front(), freq_hz_.back());

    std::size_t upper = 1;
    while (upper + 1 < freq_hz_.size() && f_hz > freq_hz_[upper]) ++upper;
    double fraction = std::log(f_hz / freq_hz_[upper - 1]) /
                      std::log(freq_hz_[upper] / freq_hz_[upper - 1]);
    return s_a2_per_hz_[upper - 1] *
           std::pow(s_a2_per_hz_[upper] / s_a2_per_hz_[upper - 1], fraction);
}

CurrentNoiseTable parse_idco_noise_table(std::istream& in, const std::string& source) {
    TextTable table = read_text(in, source);
    expect_columns(table, {"freq_hz", "s_a2_per_hz"});

    std::vector<double> freq_hz;
    std::vector<double> density;
    for (const auto& row : table.rows) {
        double f = number_at(table, row, "freq_hz");
        double s = number_at(table, row, "s_a2_per_hz");
        if (!(f > 0)) throw MeasureError(where(source, row.line) + ": freq_hz must be positive");
        if (!(s > 0))
            throw MeasureError(where(source, row.line) + ": s_a2_per_hz must be positive");
        if (!freq_hz.empty() && !(f > freq_hz.back()))
            throw MeasureError(where(source, row.line) + ": freq_hz must rise from row to row");
        freq_hz.push_back(f);
        density.push_back(s);
    }
    if (freq_hz.size() < 2) throw MeasureError(source + " needs at least two frequencies");
    return CurrentNoiseTable(std::move(freq_hz), std::move(density));
}

// Run folder

namespace {

template <typename Parser>
auto read_file(const std::string& folder, const std::string& name, Parser parser) {
    std::string path = folder + "/" + name;
    std::ifstream file(path, std::ios::binary);
    if (!file) throw MeasureError("cannot open " + path);
    return parser(file, path);
}

}  // namespace

CornerTables read_corner_tables(const std::string& folder) {
    return CornerTables{folder,
                        read_file(folder, "dco.tsv",
                                  [](std::istream& in, const std::string& source) {
                                      return parse_dco_table(in, source);
                                  }),
                        read_file(folder, "detector.tsv", parse_detector_table),
                        read_file(folder, "divider.tsv", parse_divider_table),
                        read_file(folder, "dco_noise.tsv", parse_dco_noise_table),
                        read_file(folder, "idco_noise.tsv", parse_idco_noise_table)};
}

}  // namespace prilok
