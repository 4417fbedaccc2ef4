// Linear jitter budget of the tracking gear
#pragma once

#include <complex>
#include <cstddef>
#include <functional>
#include <string>
#include <vector>

#include "prilok/error.hpp"
#include "prilok/tables.hpp"

namespace prilok {

constexpr double reference_hz = 100e6;
constexpr double reference_period_s = 1.0 / reference_hz;
constexpr double crystal_jitter_s = 0.3e-12;  // rms over 10 kHz to 50 MHz
constexpr double jitter_band_low_hz = 10e3;
constexpr double jitter_band_high_hz = 50e6;
constexpr double tracking_kp_s = 0.4e-12;     // phase a reference cycle
constexpr double tracking_ki_per_ratio_hz = 80.0;  // times N, DCO frequency a cycle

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

struct BudgetSettings {
    int ratio = 8;
    double kp_s = tracking_kp_s;
    double ki_per_ratio_hz = tracking_ki_per_ratio_hz;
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

// Smallest tracking step from 0.4 ps to 0.7 ps in 0.01 ps that keeps the
// worst bandwidth over corners and ratios 30% above 1 MHz. When even 0.7 ps
// misses, met is false and the figures are those at 0.7 ps.
struct StepChoice {
    double kp_s = 0.0;
    bool met = false;
    double worst_bandwidth_hz = 0.0;
    double best_bandwidth_hz = 0.0;
    std::size_t worst_corner = 0;
    int worst_ratio = 0;
    double worst_jitter_rms_s = 0.0;
};

StepChoice choose_tracking_step(const std::vector<CornerTables>& corners,
                                const std::vector<int>& ratios = {6, 7, 8});

// Least-squares gain of decisions (+1 late, -1 early) against the phase error
// (fb_clk minus ref_clk, s). For Gaussian error this is sqrt(2 / pi) / sigma.
// Throws if the gain is not positive, which is a swapped sign or edge.
double fit_detector_gain_per_s(const std::vector<double>& phase_error_s,
                               const std::vector<bool>& early);

}  // namespace prilok
