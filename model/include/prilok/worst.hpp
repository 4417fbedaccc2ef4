// Worst of the per-corner figures
#pragma once

#include <vector>

namespace prilok {

enum class LimitKind { maximum, minimum };

// Largest value against a maximum limit, smallest against a minimum limit
double worst_of(const std::vector<double>& values, LimitKind kind);

}  // namespace prilok
