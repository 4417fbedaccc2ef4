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

// First cycle whose error has left the step's sign
long crossing(const std::map<long, double>& curve, double step) {
    for (const auto& [cycle, error] : curve)
        if (error * step <= 0.0) return cycle;
    return curve.rbegin()->first;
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

// The recovery runs from the step to the first cycle at which either curve reaches
// zero or crosses it. Up to there both loops see the same one-sided decisions, so
// the curves differ only through the loop gain, and a gain off by a factor of two
// in either direction reads about 50%. Past it both curves ring into their limit
// cycles, whose phase against each other says nothing about the gain. A curve that
// never crosses leaves the window open to the end of the shorter curve.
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
    long end = std::min(transistor.back().cycle, model.back().cycle);
    result.last_cycle = std::min(end, std::min(crossing(measured, result.step_s),
                                               crossing(modelled, result.step_s)));

    for (long cycle = result.first_cycle; cycle <= result.last_cycle; ++cycle) {
        auto left = measured.find(cycle);
        auto right = modelled.find(cycle);
        if (left == measured.end() || right == modelled.end())
            throw SimError("compare: cycle " + std::to_string(cycle) +
                           " of the recovery is missing from a curve");
        double difference = std::fabs(left->second - right->second);
        if (difference > result.largest_difference_s) {
            result.largest_difference_s = difference;
            result.worst_cycle = cycle;
        }
    }
    result.step_error_pct = 100.0 * result.largest_difference_s / std::fabs(result.step_s);
    return result;
}

}  // namespace prilok
