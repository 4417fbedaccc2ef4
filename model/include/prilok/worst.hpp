// Worst of the per-corner figures
#pragma once

#include <cstddef>
#include <vector>

namespace prilok {

enum class LimitKind { maximum, minimum };

// Largest value against a maximum limit, smallest against a minimum limit
double worst_of(const std::vector<double>& values, LimitKind kind);
std::size_t worst_index(const std::vector<double>& values, LimitKind kind);

// Against a range, the value with the least distance to the nearer bound
// (negative outside)
std::size_t worst_index_in_range(const std::vector<double>& values, double low, double high);

}  // namespace prilok
