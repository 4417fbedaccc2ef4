#include "prilok/worst.hpp"

#include <algorithm>
#include <cmath>

#include "prilok/error.hpp"

namespace prilok {

namespace {

void check_values(const std::vector<double>& values) {
    if (values.empty()) throw MeasureError("no corner figures to pick the worst from");
    for (double value : values)
        if (!std::isfinite(value)) throw MeasureError("a corner figure is not a finite number");
}

}  // namespace

std::size_t worst_index(const std::vector<double>& values, LimitKind kind) {
    check_values(values);
    auto worst = kind == LimitKind::maximum ? std::max_element(values.begin(), values.end())
                                            : std::min_element(values.begin(), values.end());
    return static_cast<std::size_t>(worst - values.begin());
}

double worst_of(const std::vector<double>& values, LimitKind kind) {
    return values[worst_index(values, kind)];
}

std::size_t worst_index_in_range(const std::vector<double>& values, double low, double high) {
    check_values(values);
    if (!(low < high)) throw MeasureError("range limit has its low bound at or above its high");

    std::size_t worst = 0;
    double worst_margin = 0.0;
    for (std::size_t index = 0; index < values.size(); ++index) {
        double margin = std::min(values[index] - low, high - values[index]);
        if (index == 0 || margin < worst_margin) {
            worst = index;
            worst_margin = margin;
        }
    }
    return worst;
}

}  // namespace prilok
