// Linear jitter budget of the tracking gear
#pragma once

#include <array>
#include <complex>
#include <cstddef>
#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "prilok/error.hpp"
#include "prilok/tables.hpp"
#include "prilok/tracking_gains.hpp"

namespace prilok {

constexpr double reference_hz = 100e6;
constexpr double reference_period_s = 1.0 / reference_hz;
constexpr double crystal_jitter_s = 0.3e-12;  // rms over 10 kHz to 50 MHz
constexpr double jitter_band_low_hz = 10e3;
constexpr double jitter_band_high_hz = 50e6;

// Register code of a phase step kp_s is KpTime N / D, with KpTime = kp_s x this.
// One both-edge count at ratio 6 over 64 cycles is 3 / (64 T) Hz, so D counts over
// 448 codes give a fine step of 3 D / (28672 T), and kp_s / (step T / (N / T)) x 4096
// is the code.
constexpr double kp_time_per_s = 4096.0 * 28672.0 / 3.0 / reference_period_s;
// ki in DCO hertz a cycle is ki_per_ratio_hz x N, and its code KiTime N / (10 D)
constexpr double ki_time_per_hz = 10.0 * 4096.0 * 28672.0 / 3.0 * reference_period_s;
// Largest numerators whose gains fit KP_TRACK and KI_TRACK at the smallest count
// difference the calibration takes (StepLow) and ratio 8
constexpr int kp_time_max = 16383;
constexpr int ki_time_max = 10234;

// Phase-domain loop at the reference rate, phases in seconds. The decision at
// edge n moves fine at edge n+1, so it reaches the feedback phase at edge n+2.
struct LoopGains {
    double detector_gain_per_s = 0.0;  // Kd, decisions of +-1 per second of error
    double kp_s = 0.0;                 // phase step a decision
    double ki_s = 0.0;                 // integrator phase step a decision and cycle
};

// G(z) = Kd (kp + ki / (1 - 1/z)) / (z (z - 1)), evaluated at z = exp(j 2 pi f T)
std::complex<double> open_loop(const LoopGains& gains, double f_hz);
// Reference (and detector input noise) to output phase, G / (1 + G)
std::complex<double> closed_loop(const LoopGains& gains, double f_hz);
// DCO phase to output phase, 1 / (1 + G)
std::complex<double> error_transfer(const LoopGains& gains, double f_hz);
bool loop_stable(const LoopGains& gains);
// Closed-loop -3 dB frequency below the Nyquist rate, which must exist
double closed_loop_bandwidth_hz(const LoopGains& gains);

// Integral of a one-sided density over [f_low, f_high], Simpson's rule in log f
double integrate_density(const std::function<double(double)>& density_per_hz, double f_low_hz,
                         double f_high_hz, int points_per_decade = 100);

// Kd = sqrt(2 / pi) / sigma for Gaussian jitter of rms sigma at the detector
double bang_bang_gain_per_s(double sigma_s);

// Tracking step of the logic at a ratio, as it sets it from KpTime and KiTime
double logic_kp_s(int ratio);
double logic_ki_per_ratio_hz(int ratio);

struct BudgetSettings {
    int ratio = 8;
    // Unset, the logic's own gains at the ratio (KpTime and KiTime)
    std::optional<double> kp_s;
    std::optional<double> ki_per_ratio_hz;
    // Register codes from the calibration counts, applied through the table's
    // own fine step. Without it kp_s and ki are used exactly.
    bool calibrated_gains = true;
    int count_error = 0;  // added to the calibration count difference D
};

// Lock point and the gains the logic would set there
struct OperatingPoint {
    int band = 0;
    double fine = 0.0;
    double dco_hz = 0.0;
    double fine_step_hz = 0.0;   // local, from the table
    int count_difference = 0;    // D, both edges at ratio 6 over 64 cycles, fine 480 minus 32
    int kp_code = 0;             // 2^-12 fine LSB
    int ki_code = 0;
    double kp_s = 0.0;           // as realised
    double ki_hz = 0.0;          // DCO frequency a cycle, as realised
};

// Noise that a time-domain simulation draws to reproduce the budget. Edge
// levels are white from edge to edge.
struct TimeDomainLevels {
    double reference_edge_rms_s = 0.0;   // crystal, each ref edge
    double detector_edge_rms_s = 0.0;    // refbuf and detector, each decision
    double divider_edge_rms_s = 0.0;     // each fb_clk edge
    double dco_period_rms_s = 0.0;       // ring white noise, each DCO period, accumulating
    double dco_reference_period_rms_s = 0.0;  // the same over one reference period
    // Ring flicker as a time-error density S_t(f) = coefficient / f^3
    double dco_flicker_s2_hz2 = 0.0;
    // Bias and DAC noise as fractional frequency error, a first-order low-pass
    // process with this rms and corner (draw once a reference cycle)
    double current_fractional_rms = 0.0;
    double current_corner_hz = 0.0;
};

struct JitterSource {
    std::string name;  // reference, detector, divider, ring, current, dither, bang_bang
    double rms_s = 0.0;
};

struct Budget {
    OperatingPoint operating;
    LoopGains gains;               // at the solved sigma
    double detector_sigma_s = 0.0;
    int iterations = 0;
    double bandwidth_hz = 0.0;
    double jitter_rms_s = 0.0;     // root sum of squares over the sources, 10 kHz to 50 MHz
    std::vector<JitterSource> sources;
    TimeDomainLevels levels;
};

// Upper end of the search for the detector's jitter
constexpr double sigma_search_limit_s = 1e-9;

// The loop's own jitter exceeds every detector jitter up to the search limit
class NoFixedPoint : public MeasureError {
public:
    using MeasureError::MeasureError;
};

// Lock point for N x 100 MHz: the band whose code for the target lies nearest
// mid-code, and that code. Throws if no band reaches the target.
OperatingPoint find_operating_point(const DcoTable& dco, int ratio);

TimeDomainLevels time_domain_levels(const CornerTables& tables, const BudgetSettings& settings);

// Throws NoFixedPoint if the detector jitter has no fixed point below the search
// limit, and MeasureError if the loop is unstable there or a table does not cover
// the band
Budget solve_budget(const CornerTables& tables, const BudgetSettings& settings);

// The budget with the detector linearised at a given jitter and no search for the
// fixed point (detector_sigma_s is that jitter and iterations 0). At the search limit
// it bounds a loop that has no fixed point: its bandwidth is an upper bound, because
// the bandwidth falls as the jitter grows.
Budget budget_at_sigma(const CornerTables& tables, const BudgetSettings& settings, double sigma_s);

// Damping factor of the linearised loop, from the two poles of 1 + G(z) nearest
// z = 1 taken to s = ln(z) / T. Throws if the loop is unstable.
double loop_damping(const LoopGains& gains);

// Integral step (ki_s) that gives the damping at Kd and kp
double ki_for_damping(double detector_gain_per_s, double kp_s, double damping);

// Tracking step search. Each step on the grid gets ki for a damping of 1 at the
// typical corner's own fixed point at each ratio, and every corner is solved at
// those gains. One step for every ratio is kept when some step holds every corner
// and ratio inside the window, the one whose typical bandwidths (geometric mean
// over the ratios) lie nearest the aim; otherwise each ratio gets its own step,
// chosen the same way over its corners.
struct StepSearch {
    double from_s = 0.4e-12;
    double to_s = 2.5e-12;
    double grid_s = 0.01e-12;
    double aim_hz = 2e6;
    double low_hz = 1.3e6;
    double high_hz = 3.1e6;
    double damping = 1.0;
    std::vector<int> ratios = {6, 7, 8};
};

struct StepCase {
    std::size_t corner = 0;
    int ratio = 0;
    bool fixed_point = false;   // false: no detector jitter fixed point below 1 ns
    double bandwidth_hz = 0.0;  // 0 without a fixed point
    double jitter_rms_s = 0.0;
    double detector_sigma_s = 0.0;
    double damping = 0.0;
    std::string problem;        // why the budget could not be solved, other than no fixed point
};

struct RatioStep {
    int ratio = 0;
    double kp_s = 0.0;
    double ki_per_ratio_hz = 0.0;
    int kp_time = 0;            // register numerators of the logic
    int ki_time = 0;
    bool met = false;           // every corner inside the window
    std::vector<StepCase> cases;
};

struct StepChoice {
    bool one_step = false;      // the same kp at every ratio
    bool met = false;
    std::vector<RatioStep> ratios;
    // Corners and ratios with no fixed point at any step of the search
    std::vector<std::pair<std::size_t, int>> never_fixed;
    std::size_t worst_corner = 0;  // nearest a window edge, or outside it
    int worst_ratio = 0;
    double worst_bandwidth_hz = 0.0;
    double lowest_bandwidth_hz = 0.0;
    double highest_bandwidth_hz = 0.0;
    double worst_jitter_rms_s = 0.0;
};

// The first corner is the typical one
StepChoice choose_tracking_step(const std::vector<CornerTables>& corners,
                                const StepSearch& search = StepSearch{});

// Least-squares gain of decisions (+1 late, -1 early) against the phase error
// (fb_clk minus ref_clk, s). For Gaussian error this is sqrt(2 / pi) / sigma.
// Throws if the gain is not positive, which is a swapped sign or edge.
double fit_detector_gain_per_s(const std::vector<double>& phase_error_s,
                               const std::vector<bool>& early);

}  // namespace prilok
