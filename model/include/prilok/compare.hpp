// Phase-error curves and the model against transistor comparison
#pragma once

#include <string>
#include <vector>

namespace prilok {

struct CurvePoint {
    long cycle = 0;
    double phase_error_s = 0.0;
};

using Curve = std::vector<CurvePoint>;

// Columns 'cycle phase_error_s', cycles rising; throws SimError on anything else
Curve read_curve(const std::string& path);
void write_curve(const std::string& path, const Curve& curve);

struct Comparison {
    double step_s = 0.0;          // first transistor error
    long first_cycle = 0;
    double window_end = 0.0;      // end of the recovery window, in cycles
    long last_cycle = 0;          // first whole cycle at or after it
    long worst_cycle = 0;
    double largest_difference_s = 0.0;
    double step_error_pct = 0.0;
};

Comparison compare_curves(const Curve& transistor, const Curve& model);

}  // namespace prilok
