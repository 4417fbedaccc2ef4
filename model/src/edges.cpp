#include "prilok/edges.hpp"

#include <algorithm>
#include <cmath>

#include "prilok/error.hpp"

namespace prilok {

namespace {

double crossing(double t0, double v0, double t1, double v1, double threshold) {
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0);
}

void check_lengths(const std::vector<double>& time, const std::vector<double>& value) {
    if (time.size() != value.size())
        throw MeasureError("signal and time differ in length");
}

bool all_above(const std::vector<const std::vector<double>*>& signals, std::size_t row,
               double threshold) {
    for (const auto* signal : signals)
        if (!((*signal)[row] > threshold)) return false;
    return true;
}

}  // namespace

std::vector<double> rising_edges(const std::vector<double>& time,
                                 const std::vector<double>& value, double threshold) {
    check_lengths(time, value);
    std::vector<double> edges;
    for (std::size_t row = 1; row < time.size(); ++row) {
        if (value[row - 1] < threshold && value[row] >= threshold)
            edges.push_back(
                crossing(time[row - 1], value[row - 1], time[row], value[row], threshold));
    }
    return edges;
}

std::optional<double> first_time_all_above(const std::vector<double>& time,
                                           const std::vector<const std::vector<double>*>& signals,
                                           double threshold, double min_duration) {
    if (signals.empty()) throw MeasureError("no signals to test");
    for (const auto* signal : signals) check_lengths(time, *signal);

    std::size_t row = 0;
    while (row < time.size()) {
        if (!all_above(signals, row, threshold)) {
            ++row;
            continue;
        }

        // Start at the crossing of whichever signal rose last
        double start = time[row];
        if (row > 0) {
            start = time[row - 1];
            for (const auto* signal : signals) {
                double before = (*signal)[row - 1];
                if (!(before > threshold))
                    start = std::max(start, crossing(time[row - 1], before, time[row],
                                                     (*signal)[row], threshold));
            }
        }

        // End at the crossing of whichever signal fell first
        std::size_t last = row;
        while (last + 1 < time.size() && all_above(signals, last + 1, threshold)) ++last;
        if (last + 1 == time.size()) return start;
        double end = time[last + 1];
        for (const auto* signal : signals) {
            double after = (*signal)[last + 1];
            if (!(after > threshold))
                end = std::min(end, crossing(time[last], (*signal)[last], time[last + 1], after,
                                             threshold));
        }
        if (end - start >= min_duration) return start;
        row = last + 1;
    }
    return std::nullopt;
}

bool all_above_between(const std::vector<double>& time,
                       const std::vector<const std::vector<double>*>& signals, double threshold,
                       double start, double end) {
    for (const auto* signal : signals) check_lengths(time, *signal);
    auto first = std::lower_bound(time.begin(), time.end(), start) - time.begin();
    auto last = std::upper_bound(time.begin(), time.end(), end) - time.begin();
    for (auto row = first; row < last; ++row)
        if (!all_above(signals, static_cast<std::size_t>(row), threshold)) return false;
    return true;
}

std::vector<std::optional<double>> pair_edges(const std::vector<double>& reference,
                                              const std::vector<double>& feedback,
                                              double period, std::size_t skip) {
    std::vector<std::optional<double>> errors(reference.size());
    if (skip >= feedback.size()) return errors;
    auto begin = feedback.begin() + static_cast<std::ptrdiff_t>(skip);

    for (std::size_t index = 0; index < reference.size(); ++index) {
        double t_ref = reference[index];
        auto after = std::lower_bound(begin, feedback.end(), t_ref);
        std::optional<double> best;
        if (after != feedback.end()) best = *after - t_ref;
        if (after != begin) {
            double early = *(after - 1) - t_ref;
            if (!best || std::fabs(early) < std::fabs(*best)) best = early;
        }
        if (best && std::fabs(*best) < 0.5 * period) errors[index] = best;
    }
    return errors;
}

std::size_t count_edges(const std::vector<double>& edges, double start, double end) {
    if (end <= start) return 0;
    auto first = std::lower_bound(edges.begin(), edges.end(), start);
    auto last = std::lower_bound(edges.begin(), edges.end(), end);
    return static_cast<std::size_t>(last - first);
}

double time_average(const std::vector<double>& time, const std::vector<double>& value,
                    double start, double end) {
    check_lengths(time, value);
    if (time.empty() || !(end > start) || start < time.front() || end > time.back())
        throw MeasureError("averaging window lies outside the data");

    auto interpolate = [&](double t) {
        auto upper = std::upper_bound(time.begin(), time.end(), t) - time.begin();
        if (upper == 0) return value.front();
        if (static_cast<std::size_t>(upper) == time.size()) return value.back();
        std::size_t row = static_cast<std::size_t>(upper);
        double fraction = (t - time[row - 1]) / (time[row] - time[row - 1]);
        return value[row - 1] + fraction * (value[row] - value[row - 1]);
    };

    // Interior samples plus the two interpolated ends
    double area = 0.0;
    double t_previous = start;
    double v_previous = interpolate(start);
    auto row = std::upper_bound(time.begin(), time.end(), start) - time.begin();
    for (; static_cast<std::size_t>(row) < time.size() && time[row] < end; ++row) {
        area += 0.5 * (v_previous + value[row]) * (time[row] - t_previous);
        t_previous = time[row];
        v_previous = value[row];
    }
    area += 0.5 * (v_previous + interpolate(end)) * (end - t_previous);
    return area / (end - start);
}

}  // namespace prilok
