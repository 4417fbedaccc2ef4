#include "prilok/worst.hpp"

#include <algorithm>
#include <cmath>

#include "prilok/error.hpp"

namespace prilok {

double worst_of(const std::vector<double>& values, LimitKind kind) {
    if (values.empty()) throw MeasureError("no corner figures to pick the worst from");
    for (double value : values)
        if (!std::isfinite(value)) throw MeasureError("a corner figure is not a finite number");

    if (kind == LimitKind::maximum) return *std::max_element(values.begin(), values.end());
    return *std::min_element(values.begin(), values.end());
}

}  // namespace prilok
