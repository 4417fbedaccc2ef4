// Tracking-gear figures of a closed loop run
#pragma once

#include <cstddef>
#include <ostream>
#include <vector>

#include "prilok/waveform.hpp"

namespace prilok {

// SI units throughout
struct LoopSettings {
    double vdd = 0.0;
    int ratio = 0;
    double reference_period = 10e-9;
    std::size_t track_cycles = 100;
    double window = 100e-12;
    std::size_t skip_feedback_edges = 0;
    double from_time = 0.0;             // edges before it are not paired or tracked
    std::size_t correction_cycles = 0;  // 0: no correction figures
    std::size_t settle_cycles = 0;      // tracking cycles left out before the window
    bool window_from_turn = false;      // window from the first change of sign after those
};

struct LoopEdges {
    std::vector<double> reference;
    std::vector<double> feedback;
    std::vector<double> output;
    double track_start = 0.0;
};

struct CurvePoint {
    std::size_t cycle = 0;
    double phase_error = 0.0;
};

struct TrackingFigures {
    double first_phase_error = 0.0;
    std::size_t first_edge_index = 0;
    double window_start = 0.0;
    double window_end = 0.0;
    std::size_t paired_edges = 0;
    double limit_cycle_pp = 0.0;
    double phase_error_mean = 0.0;
    double phase_error_max_abs = 0.0;
    double out_cycles_per_ref = 0.0;
    std::size_t out_cycles_min = 0;
    std::size_t out_cycles_max = 0;
    bool locked = false;
    std::size_t turn_cycle = 0;  // window start, in cycles from the tracking gear's first edge

    // Phase error a cycle from the first paired edge to the end of the window
    std::vector<CurvePoint> curve;

    // First cycles after the first paired edge: the first cycle whose error
    // has left the first error's sign (correction_cycles + 1 when none has),
    // whether that came within the cycles (a correction of the wrong sign
    // runs away instead), and whether every reference period held exactly
    // ratio output cycles
    std::size_t correction_zero_cycle = 0;
    bool correction_right_sign = false;
    bool correction_count_ok = false;
};

struct LoopFigures {
    double track_start = 0.0;
    TrackingFigures tracking;
    bool track_held = false;
    bool has_lock = false;
    bool lock_seen = false;        // the logic's lock output rose in the tracking gear
    double lock_rise = 0.0;
    bool lock_held = false;        // and stayed high to the end of the run
    bool has_power = false;
    double analog_power = 0.0;
    std::size_t correction_cycles = 0;
};

void check_settings(const LoopSettings& settings);

// Edge-list part, shared with the event-driven model
TrackingFigures measure_tracking(const LoopEdges& edges, const LoopSettings& settings);

// Whole waveform with columns time, ref, fb, out, gear1 and gear0, lock for the
// logic's own lock output, and ianalog for the power when the run has an
// analog supply
LoopFigures measure_loop(const Waveform& wave, const LoopSettings& settings);

void write_figures(std::ostream& out, const LoopFigures& figures);

// Lines 'cycle phase_error_s' under a header, in seconds
void write_curve(std::ostream& out, const TrackingFigures& tracking);

}  // namespace prilok
