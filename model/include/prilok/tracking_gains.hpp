// Tracking gains of the logic. scripts/set_tracking_step.py writes both arrays, and the same numbers into rtl/prilok_pkg.sv
#pragma once

namespace prilok {

// Ratios 6, 7 and 8: kp = KpTime N / D and
// ki = KiTime N / (10 D) in 2^-12 fine LSB, D being the calibration count difference
constexpr int tracking_kp_time[3] = {5559, 5559, 5559};
constexpr int tracking_ki_time[3] = {1379, 1271, 1317};

}  // namespace prilok
