// Edge times and window averages on sampled waveforms
#pragma once

#include <cstddef>
#include <optional>
#include <vector>

namespace prilok {

// Rising crossings of the threshold, interpolated linearly between samples
std::vector<double> rising_edges(const std::vector<double>& time,
                                 const std::vector<double>& value, double threshold);

// Start of the first stretch in which every signal is above the threshold for
// at least min_duration, or that runs to the end of the data
std::optional<double> first_time_all_above(const std::vector<double>& time,
                                           const std::vector<const std::vector<double>*>& signals,
                                           double threshold, double min_duration);

// True when every sample from start to end has every signal above the threshold
bool all_above_between(const std::vector<double>& time,
                       const std::vector<const std::vector<double>*>& signals,
                       double threshold, double start, double end);

// For each reference edge, feedback minus reference for the nearest feedback
// edge less than half a period away, after dropping the first skip feedback edges
std::vector<std::optional<double>> pair_edges(const std::vector<double>& reference,
                                              const std::vector<double>& feedback,
                                              double period, std::size_t skip);

// Edges in [start, end)
std::size_t count_edges(const std::vector<double>& edges, double start, double end);

// Trapezoid average over [start, end], which must lie within the data
double time_average(const std::vector<double>& time, const std::vector<double>& value,
                    double start, double end);

}  // namespace prilok
