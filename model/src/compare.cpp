#include "prilok/compare.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <map>
#include <sstream>

#include "prilok/loop_sim.hpp"

namespace prilok {

namespace {

double parse_number(const std::string& text, const std::string& where) {
    const char* begin = text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(value))
        throw SimError(where + ": '" + text + "' is not a finite number");
    return value;
}

// Time, in cycles, at which a curve first reaches zero, interpolated between the two
// cycles around it; the last cycle if it never does
double crossing(const std::map<long, double>& curve, double step) {
    auto previous = curve.end();
    for (auto point = curve.begin(); point != curve.end(); ++point) {
        if (point->second * step <= 0.0) {
            if (previous == curve.end() || point->first != previous->first + 1)
                return static_cast<double>(point->first);
            double share = previous->second / (previous->second - point->second);
            return static_cast<double>(previous->first) + share;
        }
        previous = point;
    }
    return static_cast<double>(curve.rbegin()->first);
}

double value_at(const std::map<long, double>& curve, double time) {
    long cycle = static_cast<long>(std::floor(time));
    auto here = curve.find(cycle);
    if (here == curve.end())
        throw SimError("compare: cycle " + std::to_string(cycle) +
                       " of the recovery is missing from a curve");
    double share = time - static_cast<double>(cycle);
    if (share == 0.0) return here->second;
    auto next = curve.find(cycle + 1);
    if (next == curve.end())
        throw SimError("compare: cycle " + std::to_string(cycle + 1) +
                       " of the recovery is missing from a curve");
    return here->second + share * (next->second - here->second);
}

}  // namespace

Curve read_curve(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw SimError(path + ": cannot open");
    Curve curve;
    bool header = false;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (!line.empty() && line[0] == '#') continue;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty()) continue;
        std::string where = path + ":" + std::to_string(number);
        if (!header) {
            if (fields != std::vector<std::string>{"cycle", "phase_error_s"})
                throw SimError(where + ": columns must be 'cycle phase_error_s'");
            header = true;
            continue;
        }
        if (fields.size() != 2) throw SimError(where + ": expected 2 fields");
        double cycle = parse_number(fields[0], where);
        if (cycle != std::floor(cycle)) throw SimError(where + ": cycle is not a whole number");
        CurvePoint point{static_cast<long>(cycle), parse_number(fields[1], where)};
        if (!curve.empty() && point.cycle <= curve.back().cycle)
            throw SimError(where + ": cycles must rise");
        curve.push_back(point);
    }
    if (!header) throw SimError(path + ": no column names");
    if (curve.empty()) throw SimError(path + ": no rows");
    return curve;
}

void write_curve(const std::string& path, const Curve& curve) {
    std::ofstream file(path);
    if (!file) throw SimError(path + ": cannot write");
    file << "cycle phase_error_s\n" << std::setprecision(9);
    for (const auto& point : curve) file << point.cycle << ' ' << point.phase_error_s << '\n';
    if (!file) throw SimError(path + ": write failed");
}

// The recovery runs from the step to the moment at which either curve first reaches
// zero, interpolated between cycles. Up to there both loops see the same one-sided
// decisions, so the curves differ only through the loop gain, and a gain off by a
// factor of two in either direction reads about 50%. Past it both curves ring into
// their limit cycles, whose phase against each other says nothing about the gain. A
// curve that never crosses leaves the window open to the end of the shorter curve.
// Between cycles both curves are taken as straight lines, so the largest difference
// lies at a cycle or at the window's end.
Comparison compare_curves(const Curve& transistor, const Curve& model) {
    if (transistor.empty() || model.empty()) throw SimError("compare: empty curve");
    if (transistor.front().cycle != model.front().cycle)
        throw SimError("compare: the curves start at cycles " +
                       std::to_string(transistor.front().cycle) + " and " +
                       std::to_string(model.front().cycle));

    std::map<long, double> measured, modelled;
    for (const auto& point : transistor) measured[point.cycle] = point.phase_error_s;
    for (const auto& point : model) modelled[point.cycle] = point.phase_error_s;

    Comparison result;
    result.step_s = transistor.front().phase_error_s;
    if (result.step_s == 0.0) throw SimError("compare: the transistor curve starts at zero error");
    result.first_cycle = transistor.front().cycle;
    double end = static_cast<double>(std::min(transistor.back().cycle, model.back().cycle));
    end = std::min(end, std::min(crossing(measured, result.step_s),
                                 crossing(modelled, result.step_s)));
    result.window_end = end;
    result.last_cycle = static_cast<long>(std::ceil(end));

    auto consider = [&](double time) {
        double difference = std::fabs(value_at(measured, time) - value_at(modelled, time));
        if (difference > result.largest_difference_s) {
            result.largest_difference_s = difference;
            result.worst_cycle = static_cast<long>(std::round(time));
        }
    };
    for (long cycle = result.first_cycle; static_cast<double>(cycle) < end; ++cycle)
        consider(static_cast<double>(cycle));
    consider(end);
    result.step_error_pct = 100.0 * result.largest_difference_s / std::fabs(result.step_s);
    return result;
}

}  // namespace prilok
