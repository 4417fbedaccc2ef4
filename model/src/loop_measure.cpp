#include "prilok/loop_measure.hpp"

#include <algorithm>
#include <cstdio>
#include <iterator>
#include <cmath>
#include <limits>
#include <optional>
#include <string>

#include "prilok/edges.hpp"
#include "prilok/format.hpp"

namespace prilok {

namespace {

std::string nanoseconds(double seconds) { return format_decimal(seconds * 1e9, 3) + " ns"; }

void check_sorted(const std::vector<double>& edges, const char* name) {
    if (!std::is_sorted(edges.begin(), edges.end()))
        throw MeasureError(std::string(name) + " edge times are not in order");
}

}  // namespace

void check_settings(const LoopSettings& settings) {
    if (!(settings.vdd > 0.0) || !std::isfinite(settings.vdd))
        throw MeasureError("vdd must be a positive voltage");
    if (settings.ratio < 1) throw MeasureError("ratio must be a positive integer");
    if (!(settings.reference_period > 0.0) || !std::isfinite(settings.reference_period))
        throw MeasureError("reference period must be positive");
    if (settings.track_cycles < 2)
        throw MeasureError("track cycles must be at least 2 to span one reference period");
    if (!(settings.window > 0.0) || !std::isfinite(settings.window))
        throw MeasureError("phase window must be positive");
}

TrackingFigures measure_tracking(const LoopEdges& edges, const LoopSettings& settings) {
    check_settings(settings);
    check_sorted(edges.reference, "ref");
    check_sorted(edges.feedback, "fb");
    check_sorted(edges.output, "out");

    TrackingFigures figures;
    std::vector<double> feedback;
    std::copy_if(edges.feedback.begin(), edges.feedback.end(), std::back_inserter(feedback),
                 [&](double edge) { return edge >= settings.from_time; });
    auto errors = pair_edges(edges.reference, feedback, settings.reference_period,
                             settings.skip_feedback_edges);
    for (std::size_t index = 0; index < errors.size(); ++index)
        if (edges.reference[index] < settings.from_time) errors[index].reset();

    // First paired edge
    auto first = std::find_if(errors.begin(), errors.end(),
                              [](const std::optional<double>& error) { return error.has_value(); });
    if (first == errors.end())
        throw MeasureError("no ref edge has an fb edge within half a reference period");
    figures.first_phase_error = **first;
    figures.first_edge_index = static_cast<std::size_t>(first - errors.begin());

    // Tracking window
    const auto& reference = edges.reference;
    double track_start = std::max(edges.track_start, settings.from_time);
    std::size_t begin = static_cast<std::size_t>(
        std::lower_bound(reference.begin(), reference.end(), track_start) - reference.begin()) +
        settings.settle_cycles;
    if (begin > reference.size()) begin = reference.size();
    std::size_t track_index = begin - std::min(begin, settings.settle_cycles);

    // A window read before the gear's first change of sign would hold the
    // one-sided ramp that the gear before left, not its limit cycle
    if (settings.window_from_turn) {
        std::size_t from = begin;
        while (from < reference.size() && !errors[from]) ++from;
        std::size_t turn = from + 1;
        while (turn < reference.size() &&
               !(errors[turn] && (*errors[turn] >= 0.0) != (*errors[from] >= 0.0)))
            ++turn;
        if (turn >= reference.size())
            throw MeasureError("the phase error never changes sign after " +
                               nanoseconds(reference[std::min(from, reference.size() - 1)]));
        begin = turn;
    }
    figures.turn_cycle = begin - track_index;
    std::size_t available = reference.size() - begin;
    if (available < settings.track_cycles)
        throw MeasureError("only " + std::to_string(available) + " ref edges at or after " +
                           nanoseconds(track_start) + " and " +
                           std::to_string(settings.settle_cycles) + " settling cycles where " +
                           std::to_string(settings.track_cycles) + " are needed");
    std::size_t end = begin + settings.track_cycles - 1;
    figures.window_start = reference[begin];
    figures.window_end = reference[end];

    // Phase error
    double lowest = std::numeric_limits<double>::infinity();
    double highest = -lowest;
    double sum = 0.0;
    bool every_edge_inside = true;
    for (std::size_t index = begin; index <= end; ++index) {
        if (!errors[index]) {
            every_edge_inside = false;
            continue;
        }
        double error = *errors[index];
        lowest = std::min(lowest, error);
        highest = std::max(highest, error);
        sum += error;
        ++figures.paired_edges;
        if (std::fabs(error) > settings.window) every_edge_inside = false;
    }
    if (figures.paired_edges == 0)
        throw MeasureError("no ref edge in the tracking window has an fb edge within half a "
                           "reference period");
    figures.limit_cycle_pp = highest - lowest;
    figures.phase_error_mean = sum / static_cast<double>(figures.paired_edges);
    figures.phase_error_max_abs = std::max(std::fabs(lowest), std::fabs(highest));

    // Output cycles
    std::size_t periods = settings.track_cycles - 1;
    std::size_t total = count_edges(edges.output, figures.window_start, figures.window_end);
    figures.out_cycles_min = std::numeric_limits<std::size_t>::max();
    for (std::size_t index = begin; index < end; ++index) {
        std::size_t count = count_edges(edges.output, reference[index], reference[index + 1]);
        figures.out_cycles_min = std::min(figures.out_cycles_min, count);
        figures.out_cycles_max = std::max(figures.out_cycles_max, count);
    }
    figures.out_cycles_per_ref = static_cast<double>(total) / static_cast<double>(periods);

    figures.locked =
        every_edge_inside && total == static_cast<std::size_t>(settings.ratio) * periods;

    // Curve
    for (std::size_t index = figures.first_edge_index; index <= end; ++index)
        if (errors[index])
            figures.curve.push_back({index - figures.first_edge_index, *errors[index]});

    // Correction after the first paired edge
    if (settings.correction_cycles > 0) {
        std::size_t from = figures.first_edge_index;
        std::size_t cycles = settings.correction_cycles;
        if (from + cycles >= reference.size())
            throw MeasureError("only " + std::to_string(reference.size() - from - 1) +
                               " ref edges follow the first paired edge where " +
                               std::to_string(cycles) + " are needed for the correction");
        double sign = figures.first_phase_error >= 0.0 ? 1.0 : -1.0;
        figures.correction_zero_cycle = cycles + 1;
        figures.correction_right_sign = true;
        figures.correction_count_ok = true;
        for (std::size_t k = 1; k <= cycles; ++k) {
            const auto& error = errors[from + k];
            if (!error) {
                figures.correction_right_sign = false;
                break;
            }
            if (sign * *error <= 0.0) {
                figures.correction_zero_cycle = k;
                break;
            }
        }
        if (figures.correction_zero_cycle > cycles) figures.correction_right_sign = false;
        for (std::size_t k = 0; k < cycles; ++k)
            if (count_edges(edges.output, reference[from + k], reference[from + k + 1]) !=
                static_cast<std::size_t>(settings.ratio))
                figures.correction_count_ok = false;
    }
    return figures;
}

LoopFigures measure_loop(const Waveform& wave, const LoopSettings& settings) {
    check_settings(settings);
    const auto& time = wave.time();
    const auto& ref = wave.column("ref");
    const auto& fb = wave.column("fb");
    const auto& out = wave.column("out");
    const auto& gear1 = wave.column("gear1");
    const auto& gear0 = wave.column("gear0");
    const double threshold = 0.5 * settings.vdd;
    const std::vector<const std::vector<double>*> gear_bits = {&gear1, &gear0};

    LoopFigures figures;
    LoopEdges edges;
    edges.reference = rising_edges(time, ref, threshold);
    edges.feedback = rising_edges(time, fb, threshold);
    edges.output = rising_edges(time, out, threshold);

    // Tracking gear. A 3 shorter than half a reference period is skipped,
    // because the shift from gear 1 to gear 2 moves both bits and their
    // edges can overlap for a moment.
    auto start = first_time_all_above(time, gear_bits, threshold,
                                      0.5 * settings.reference_period);
    if (!start) throw MeasureError("gear bits never read 3 (gear1 and gear0 above vdd/2)");
    edges.track_start = *start;
    figures.track_start = *start;

    figures.tracking = measure_tracking(edges, settings);
    figures.track_held = all_above_between(time, gear_bits, threshold,
                                           figures.tracking.window_start,
                                           figures.tracking.window_end);

    // Logic's lock output
    if (wave.has("lock")) {
        const auto& lock = wave.column("lock");
        figures.has_lock = true;
        auto rises = rising_edges(time, lock, threshold);
        auto rise = std::find_if(rises.begin(), rises.end(),
                                 [&](double edge) { return edge >= figures.track_start; });
        if (rise != rises.end() && lock.back() > threshold) {
            figures.lock_seen = true;
            figures.lock_rise = *rise;
            const std::vector<const std::vector<double>*> lock_bit = {&lock};
            figures.lock_held = all_above_between(time, lock_bit, threshold,
                                                  *rise + 0.5 * settings.reference_period,
                                                  time.back());
        } else {
            figures.lock_seen = rise != rises.end();
            if (figures.lock_seen) figures.lock_rise = *rise;
        }
    }

    // Analog power
    figures.correction_cycles = settings.correction_cycles;
    if (!wave.has("ianalog")) return figures;
    figures.has_power = true;
    double current = time_average(time, wave.column("ianalog"), figures.tracking.window_start,
                                  figures.tracking.window_end);
    figures.analog_power = -settings.vdd * current;
    if (figures.analog_power < 0.0)
        throw MeasureError("analog power comes out negative (" +
                           format_decimal(figures.analog_power * 1e3) +
                           " mW), so ianalog does not carry the supply current in ngspice's sign");
    return figures;
}

void write_figures(std::ostream& out, const LoopFigures& figures) {
    const auto& tracking = figures.tracking;
    auto line = [&out](const char* name, const std::string& value) {
        out << name << " = " << value << '\n';
    };
    auto count = [](std::size_t value) { return std::to_string(value); };

    line("first_phase_error_ps", format_decimal(tracking.first_phase_error * 1e12));
    line("first_edge_index", count(tracking.first_edge_index));
    line("track_start_ns", format_decimal(figures.track_start * 1e9));
    line("window_start_ns", format_decimal(tracking.window_start * 1e9));
    line("window_end_ns", format_decimal(tracking.window_end * 1e9));
    line("paired_edges", count(tracking.paired_edges));
    line("limit_cycle_pp_ps", format_decimal(tracking.limit_cycle_pp * 1e12));
    line("phase_error_mean_ps", format_decimal(tracking.phase_error_mean * 1e12));
    line("phase_error_max_abs_ps", format_decimal(tracking.phase_error_max_abs * 1e12));
    line("out_cycles_per_ref", format_decimal(tracking.out_cycles_per_ref));
    line("out_cycles_min", count(tracking.out_cycles_min));
    line("out_cycles_max", count(tracking.out_cycles_max));
    line("track_held", count(figures.track_held ? 1 : 0));
    line("locked", count(tracking.locked ? 1 : 0));
    line("curve_cycles", count(tracking.curve.size()));
    line("window_turn_cycle", count(tracking.turn_cycle));
    if (figures.correction_cycles > 0) {
        line("correction_zero_cycle", count(tracking.correction_zero_cycle));
        line("correction_right_sign", count(tracking.correction_right_sign ? 1 : 0));
        line("correction_count_ok", count(tracking.correction_count_ok ? 1 : 0));
    }
    if (figures.has_lock) {
        line("lock_seen", count(figures.lock_seen ? 1 : 0));
        if (figures.lock_seen) line("lock_rise_ns", format_decimal(figures.lock_rise * 1e9));
        line("lock_held", count(figures.lock_held ? 1 : 0));
    }
    if (figures.has_power) line("analog_power_mw", format_decimal(figures.analog_power * 1e3));
}

void write_curve(std::ostream& out, const TrackingFigures& tracking) {
    out << "cycle phase_error_s\n";
    char text[64];
    for (const auto& point : tracking.curve) {
        std::snprintf(text, sizeof text, "%zu %.6e\n", point.cycle, point.phase_error);
        out << text;
    }
}

}  // namespace prilok
