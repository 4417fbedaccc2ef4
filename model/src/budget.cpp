#include "prilok/budget.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>

#include "prilok/error.hpp"
#include "prilok/worst.hpp"

namespace prilok {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double nyquist_hz = reference_hz / 2;

// Calibration and register scaling of the logic
constexpr double calibration_count_time_s = 64 * reference_period_s;
constexpr int calibration_ratio = 6;
constexpr int calibration_fine_low = 32;
constexpr int calibration_fine_high = 480;
constexpr double gain_code_lsb = 1.0 / 4096;

// Detector noise is summed over the whole sampled band, not the jitter band
constexpr double sigma_band_low_hz = 100.0;
constexpr int max_iterations = 500;
constexpr double sigma_tolerance = 1e-6;

std::complex<double> unit_delay(double f_hz) {
    return std::polar(1.0, -2 * pi * f_hz * reference_period_s);
}

// Both-edge count of fb_clk at ratio 6 over 64 reference cycles
double calibration_count(const DcoTable& dco, int band, int fine) {
    return 2.0 * dco.frequency_hz(band, fine) / calibration_ratio * calibration_count_time_s;
}

// Sampled white noise of variance v per edge as a one-sided density
double white_density(double rms_s) { return 2 * rms_s * rms_s * reference_period_s; }

}  // namespace

// Loop transfer functions

std::complex<double> open_loop(const LoopGains& gains, double f_hz) {
    std::complex<double> z_inverse = unit_delay(f_hz);
    std::complex<double> accumulate = 1.0 / (1.0 - z_inverse);
    std::complex<double> filter = gains.kp_s + gains.ki_s * accumulate;
    return gains.detector_gain_per_s * filter * z_inverse * z_inverse * accumulate;
}

std::complex<double> closed_loop(const LoopGains& gains, double f_hz) {
    std::complex<double> g = open_loop(gains, f_hz);
    return g / (1.0 + g);
}

std::complex<double> error_transfer(const LoopGains& gains, double f_hz) {
    return 1.0 / (1.0 + open_loop(gains, f_hz));
}

bool loop_stable(const LoopGains& gains) {
    double k = gains.detector_gain_per_s;
    if (!(k > 0) || !(gains.kp_s >= 0) || !(gains.ki_s >= 0)) return false;

    // Without ki a factor z - 1 cancels, leaving z^2 - z + Kd kp
    if (gains.ki_s == 0) return k * gains.kp_s > 0 && k * gains.kp_s < 1;

    // Jury test of z^3 - 2 z^2 + (1 + Kd (kp + ki)) z - Kd kp
    double a2 = -2.0;
    double a1 = 1.0 + k * (gains.kp_s + gains.ki_s);
    double a0 = -k * gains.kp_s;
    double at_plus_one = 1.0 + a2 + a1 + a0;
    double at_minus_one = -1.0 + a2 - a1 + a0;
    return at_plus_one > 0 && at_minus_one < 0 && std::fabs(a0) < 1.0 &&
           std::fabs(a0 * a0 - 1.0) > std::fabs(a0 * a2 - a1);
}

double closed_loop_bandwidth_hz(const LoopGains& gains) {
    if (!loop_stable(gains)) throw MeasureError("tracking loop is unstable at these gains");

    auto above_half_power = [&](double f) { return std::norm(closed_loop(gains, f)) >= 0.5; };
    const double f_start = 100.0;
    if (!above_half_power(f_start))
        throw MeasureError("closed loop is below -3 dB already at 100 Hz");

    // Walk up in small log steps, then bisect the first crossing
    const double step = std::pow(10.0, 1.0 / 400);
    double low = f_start;
    while (true) {
        double high = std::min(low * step, nyquist_hz);
        if (!above_half_power(high)) {
            for (int round = 0; round < 60; ++round) {
                double middle = std::sqrt(low * high);
                (above_half_power(middle) ? low : high) = middle;
            }
            return std::sqrt(low * high);
        }
        if (high >= nyquist_hz) throw MeasureError("closed loop has no -3 dB point below 50 MHz");
        low = high;
    }
}

double integrate_density(const std::function<double(double)>& density_per_hz, double f_low_hz,
                         double f_high_hz, int points_per_decade) {
    if (!(f_low_hz > 0 && f_high_hz > f_low_hz))
        throw MeasureError("integration band must be positive and rising");

    // Simpson's rule on u = ln f, where df = f du
    double decades = std::log10(f_high_hz / f_low_hz);
    int intervals = std::max(2, static_cast<int>(std::ceil(decades * points_per_decade)));
    if (intervals % 2) ++intervals;
    double du = std::log(f_high_hz / f_low_hz) / intervals;

    double sum = 0.0;
    for (int index = 0; index <= intervals; ++index) {
        double f = index == intervals ? f_high_hz : f_low_hz * std::exp(index * du);
        double weight = (index == 0 || index == intervals) ? 1.0 : (index % 2 ? 4.0 : 2.0);
        double value = density_per_hz(f) * f;
        if (!std::isfinite(value)) throw MeasureError("noise density is not finite");
        sum += weight * value;
    }
    return sum * du / 3;
}

double bang_bang_gain_per_s(double sigma_s) {
    if (!(sigma_s > 0)) throw MeasureError("detector input jitter must be positive");
    return std::sqrt(2 / pi) / sigma_s;
}

// Lock point

OperatingPoint find_operating_point(const DcoTable& dco, int ratio) {
    double target_hz = ratio * reference_hz;

    OperatingPoint best;
    bool found = false;
    for (int band = 0; band < dco_bands; ++band) {
        const auto& points = dco.points(band);
        for (std::size_t upper = 1; upper < points.size(); ++upper) {
            const DcoPoint& low = points[upper - 1];
            const DcoPoint& high = points[upper];
            if (high.period_s == low.period_s) continue;

            // Linear in frequency, as the table interpolates; end segments reach to 0 and 511
            double low_hz = 1.0 / low.period_s;
            double high_hz = 1.0 / high.period_s;
            double fine = low.fine + (target_hz - low_hz) / (high_hz - low_hz) * (high.fine - low.fine);
            double from = upper == 1 ? 0.0 : low.fine;
            double to = upper + 1 == points.size() ? dco_fine_codes - 1.0 : high.fine;
            if (fine < from || fine > to) continue;

            if (!found || std::fabs(fine - 256) < std::fabs(best.fine - 256)) {
                best.band = band;
                best.fine = fine;
                found = true;
            }
        }
    }
    if (!found)
        throw MeasureError("no band of the DCO table reaches " +
                           std::to_string(target_hz / 1e6) + " MHz");

    best.dco_hz = target_hz;
    best.fine_step_hz = dco.fine_step_hz(best.band, best.fine);
    if (!(best.fine_step_hz > 0))
        throw MeasureError("DCO fine step is not positive at band " + std::to_string(best.band));
    return best;
}

namespace {

// Register numerators for the settings: the logic's own, or those of a given step
int kp_time_of(const BudgetSettings& settings) {
    if (!settings.kp_s) return tracking_kp_time[settings.ratio - 6];
    return static_cast<int>(std::lround(*settings.kp_s * kp_time_per_s));
}

int ki_time_of(const BudgetSettings& settings) {
    if (!settings.ki_per_ratio_hz) return tracking_ki_time[settings.ratio - 6];
    return static_cast<int>(std::lround(*settings.ki_per_ratio_hz * ki_time_per_hz));
}

// Gains the logic sets from its calibration counts, as they act on this DCO
void set_gains(OperatingPoint& point, const DcoTable& dco, const BudgetSettings& settings) {
    int ratio = settings.ratio;
    double seconds_per_lsb = point.fine_step_hz * reference_period_s / point.dco_hz;

    if (!settings.calibrated_gains) {
        point.kp_s = settings.kp_s ? *settings.kp_s : logic_kp_s(ratio);
        point.ki_hz = (settings.ki_per_ratio_hz ? *settings.ki_per_ratio_hz : logic_ki_per_ratio_hz(ratio)) *
                      ratio;
        return;
    }

    double difference = calibration_count(dco, point.band, calibration_fine_high) -
                        calibration_count(dco, point.band, calibration_fine_low);
    point.count_difference = static_cast<int>(std::lround(difference)) + settings.count_error;
    if (point.count_difference <= 0)
        throw MeasureError("calibration count difference is not positive at band " +
                           std::to_string(point.band));

    // The logic's dividers round to nearest
    double kp_numerator = kp_time_of(settings);
    double ki_numerator = ki_time_of(settings);
    point.kp_code = static_cast<int>(std::lround(kp_numerator * ratio / point.count_difference));
    point.ki_code = static_cast<int>(std::lround(ki_numerator * ratio / (10.0 * point.count_difference)));
    if (point.kp_code <= 0 || point.ki_code <= 0)
        throw MeasureError("calibrated tracking gains round to zero");

    point.kp_s = point.kp_code * gain_code_lsb * seconds_per_lsb;
    point.ki_hz = point.ki_code * gain_code_lsb * point.fine_step_hz;
}

// One-sided time-error densities, s^2/Hz, at the lock point, each with the
// place where it enters the loop
enum class Entry {
    input,     // with the reference: H to the output, 1 - H to the detector
    dco,       // at the DCO: 1 - H to both
    decision,  // after the detector's gain: H / Kd to both
};

struct Source {
    std::string name;
    Entry entry;
    std::function<double(double)> density;
};

struct NoiseModel {
    std::vector<Source> sources;
    TimeDomainLevels levels;
};

NoiseModel build_noise(const CornerTables& tables, const OperatingPoint& point) {
    NoiseModel model;
    TimeDomainLevels& levels = model.levels;
    const double carrier_hz = point.dco_hz;
    const double f0_hz = tables.dco_noise.f0_hz;

    // Crystal, flat over the band and beyond it (estimate)
    double reference_density = crystal_jitter_s * crystal_jitter_s /
                               (jitter_band_high_hz - jitter_band_low_hz);
    levels.reference_edge_rms_s = std::sqrt(reference_density * nyquist_hz);
    model.sources.push_back({"reference", Entry::input, [=](double) { return reference_density; }});

    // Refbuf, detector and divider, white from edge to edge
    levels.detector_edge_rms_s = tables.detector.jitter_s;
    levels.divider_edge_rms_s = tables.divider.jitter_s;
    double detector_density = white_density(tables.detector.jitter_s);
    double divider_density = white_density(tables.divider.jitter_s);
    model.sources.push_back({"detector", Entry::input, [=](double) { return detector_density; }});
    model.sources.push_back({"divider", Entry::input, [=](double) { return divider_density; }});

    // Ring devices. The coefficients are moved from f0 to the carrier as
    // S_phi ~ f, a ring at fixed swing whose current follows its frequency
    // (estimate). White FM is a random walk of the edge time from one
    // reference edge to the next, which keeps its aliases, and the output is
    // taken at the reference edges only (estimate).
    double scale = carrier_hz / f0_hz;
    double radians_to_s2 = 1.0 / std::pow(2 * pi * carrier_hz, 2);
    double white_c = tables.dco_noise.white_c * scale;
    double flicker_s2_hz2 = tables.dco_noise.flicker_c * scale * radians_to_s2;
    double walk_variance_s2 = white_c * reference_period_s / (2 * carrier_hz * carrier_hz);
    levels.dco_period_rms_s = std::sqrt(white_c / (2 * std::pow(carrier_hz, 3)));
    levels.dco_reference_period_rms_s = std::sqrt(walk_variance_s2);
    levels.dco_flicker_s2_hz2 = flicker_s2_hz2;
    model.sources.push_back({"ring", Entry::dco, [=](double f) {
                                 double walk = 2 * walk_variance_s2 * reference_period_s /
                                               std::norm(1.0 - unit_delay(f));
                                 return walk + flicker_s2_hz2 / (f * f * f);
                             }});

    // Bias and DAC current as fractional frequency noise, which we take to be
    // the same at every carrier (estimate). Below the table's first frequency
    // the density is held, which matters only for the detector's own sigma.
    const CurrentNoiseTable& current = tables.idco_noise;
    double fractional_per_a = tables.dco_noise.kdco_hz_per_a / f0_hz;
    auto fractional_density = [=](double f) {
        double held = std::max(f, current.freq_hz().front());
        return fractional_per_a * fractional_per_a * current.density_a2_per_hz(held);
    };
    model.sources.push_back({"current", Entry::dco, [=](double f) {
                                 return fractional_density(f) / std::pow(2 * pi * f, 2);
                             }});

    // First-order low-pass fitted for the time-domain draw (estimate)
    double low_density = fractional_density(jitter_band_low_hz);
    double corner_hz = current.freq_hz().back();
    for (double f = jitter_band_low_hz; f < current.freq_hz().back(); f *= 1.01) {
        if (fractional_density(f) <= low_density / 2) {
            corner_hz = f;
            break;
        }
    }
    levels.current_corner_hz = corner_hz;
    levels.current_fractional_rms = std::sqrt(low_density * corner_hz * pi / 2);

    // First-order delta-sigma of the fine code: the error (1 - 1/z) q in
    // frequency integrates to white phase q, with q uniform in one LSB (estimate)
    double seconds_per_lsb = point.fine_step_hz * reference_period_s / carrier_hz;
    double dither_density = white_density(seconds_per_lsb / std::sqrt(12.0));
    model.sources.push_back({"dither", Entry::dco, [=](double) { return dither_density; }});

    // Bussgang: the sign of a Gaussian input leaves 1 - 2/pi of its unit power
    // uncorrelated with the input, taken as white from decision to decision.
    // This is the limit cycle of the proportional step (estimate).
    double decision_density = white_density(std::sqrt(1 - 2 / pi));
    model.sources.push_back({"bang_bang", Entry::decision,
                             [=](double) { return decision_density; }});
    return model;
}

double transfer(Entry entry, const LoopGains& gains, double f_hz, bool at_detector) {
    switch (entry) {
        case Entry::input:
            return at_detector ? std::norm(error_transfer(gains, f_hz))
                               : std::norm(closed_loop(gains, f_hz));
        case Entry::dco:
            return std::norm(error_transfer(gains, f_hz));
        case Entry::decision:
            return std::norm(closed_loop(gains, f_hz)) /
                   (gains.detector_gain_per_s * gains.detector_gain_per_s);
    }
    return 0.0;
}

double source_variance_s2(const Source& source, const LoopGains& gains, bool at_detector,
                          double f_low_hz, double f_high_hz) {
    return integrate_density(
        [&](double f) { return transfer(source.entry, gains, f, at_detector) * source.density(f); },
        f_low_hz, f_high_hz);
}

// Jitter at the detector's input over the whole sampled band
double detector_sigma_s(const NoiseModel& model, const LoopGains& gains) {
    double variance_s2 = 0.0;
    for (const auto& source : model.sources)
        variance_s2 += source_variance_s2(source, gains, true, sigma_band_low_hz, nyquist_hz);
    return std::sqrt(variance_s2);
}

LoopGains gains_at(const OperatingPoint& point, double sigma_s) {
    LoopGains gains;
    gains.detector_gain_per_s = bang_bang_gain_per_s(sigma_s);
    gains.kp_s = point.kp_s;
    gains.ki_s = point.ki_hz * reference_period_s / point.dco_hz;
    return gains;
}

void check_settings(const BudgetSettings& settings) {
    if (settings.ratio < 6 || settings.ratio > 8)
        throw MeasureError("ratio must be 6, 7 or 8");
    if ((settings.kp_s && !(*settings.kp_s > 0)) ||
        (settings.ki_per_ratio_hz && !(*settings.ki_per_ratio_hz > 0)))
        throw MeasureError("tracking gains must be positive");
}

}  // namespace

double logic_kp_s(int ratio) {
    if (ratio < 6 || ratio > 8) throw MeasureError("ratio must be 6, 7 or 8");
    return tracking_kp_time[ratio - 6] / kp_time_per_s;
}

double logic_ki_per_ratio_hz(int ratio) {
    if (ratio < 6 || ratio > 8) throw MeasureError("ratio must be 6, 7 or 8");
    return tracking_ki_time[ratio - 6] / ki_time_per_hz;
}

TimeDomainLevels time_domain_levels(const CornerTables& tables, const BudgetSettings& settings) {
    check_settings(settings);
    OperatingPoint point = find_operating_point(tables.dco, settings.ratio);
    return build_noise(tables, point).levels;
}

namespace {

struct Prepared {
    Budget budget;
    NoiseModel model;
};

Prepared prepare_budget(const CornerTables& tables, const BudgetSettings& settings) {
    check_settings(settings);
    const auto& current = tables.idco_noise.freq_hz();
    if (current.front() > jitter_band_low_hz * (1 + 1e-9) ||
        current.back() < jitter_band_high_hz * (1 - 1e-9))
        throw MeasureError("current noise table does not cover 10 kHz to 50 MHz");

    Prepared prepared;
    prepared.budget.operating = find_operating_point(tables.dco, settings.ratio);
    set_gains(prepared.budget.operating, tables.dco, settings);
    prepared.model = build_noise(tables, prepared.budget.operating);
    prepared.budget.levels = prepared.model.levels;
    return prepared;
}

// Gains, bandwidth and output jitter at a detector jitter
void finish_budget(Budget& budget, const NoiseModel& model, double sigma_s) {
    budget.detector_sigma_s = sigma_s;
    budget.gains = gains_at(budget.operating, sigma_s);
    if (!loop_stable(budget.gains))
        throw MeasureError("tracking loop is unstable at a detector jitter of " +
                           std::to_string(sigma_s * 1e12) + " ps");
    budget.bandwidth_hz = closed_loop_bandwidth_hz(budget.gains);

    // Output jitter over the band
    double total_s2 = 0.0;
    for (const auto& source : model.sources) {
        double variance_s2 = source_variance_s2(source, budget.gains, false, jitter_band_low_hz,
                                                jitter_band_high_hz);
        budget.sources.push_back({source.name, std::sqrt(variance_s2)});
        total_s2 += variance_s2;
    }
    budget.jitter_rms_s = std::sqrt(total_s2);
}

}  // namespace

Budget budget_at_sigma(const CornerTables& tables, const BudgetSettings& settings, double sigma_s) {
    if (!(sigma_s > 0)) throw MeasureError("detector jitter must be positive");
    Prepared prepared = prepare_budget(tables, settings);
    finish_budget(prepared.budget, prepared.model, sigma_s);
    return prepared.budget;
}

Budget solve_budget(const CornerTables& tables, const BudgetSettings& settings) {
    Prepared prepared = prepare_budget(tables, settings);
    Budget& budget = prepared.budget;
    const NoiseModel& model = prepared.model;

    // Scan up from the stability edge to the first sigma that the loop's own
    // jitter falls below, then iterate down from there. Should there be more
    // than one fixed point, this finds the lowest, which is where a loop that
    // acquires through the gears settles.
    double sigma_s = 0.0;
    for (double trial_s = 0.05e-12; trial_s < sigma_search_limit_s; trial_s *= 1.1) {
        LoopGains gains = gains_at(budget.operating, trial_s);
        if (loop_stable(gains) && detector_sigma_s(model, gains) <= trial_s) {
            sigma_s = trial_s;
            break;
        }
    }
    if (!(sigma_s > 0)) throw NoFixedPoint("detector jitter has no fixed point below 1 ns");

    bool converged = false;
    for (int iteration = 1; iteration <= max_iterations && !converged; ++iteration) {
        LoopGains gains = gains_at(budget.operating, sigma_s);
        if (!loop_stable(gains))
            throw MeasureError("tracking loop is unstable at a detector jitter of " +
                               std::to_string(sigma_s * 1e12) + " ps");
        double next_s = detector_sigma_s(model, gains);
        converged = std::fabs(next_s - sigma_s) <= sigma_tolerance * sigma_s;
        sigma_s = next_s;
        budget.iterations = iteration;
    }
    if (!converged) throw MeasureError("detector jitter did not settle to a fixed point");

    finish_budget(budget, model, sigma_s);
    return budget;
}

// Damping of the linearised loop

double loop_damping(const LoopGains& gains) {
    if (!(gains.ki_s > 0)) throw MeasureError("damping needs an integral path");
    if (!loop_stable(gains)) throw MeasureError("tracking loop is unstable at these gains");

    // Roots of 1 + G(z) = z^3 - 2 z^2 + (1 + Kd (kp + ki)) z - Kd kp. A stable
    // loop has a real root in (-1, 1), found by bisection, and the quadratic left
    // gives the other two exactly as a real or a complex pair.
    double k = gains.detector_gain_per_s;
    const double c1 = 1.0 + k * (gains.kp_s + gains.ki_s);
    const double c0 = -k * gains.kp_s;
    auto cubic = [&](double z) { return ((z - 2.0) * z + c1) * z + c0; };
    double low = -1.0;
    double high = 1.0;
    for (int round = 0; round < 200; ++round) {
        double middle = 0.5 * (low + high);
        (cubic(middle) < 0 ? low : high) = middle;
    }
    double real_root = 0.5 * (low + high);
    double b1 = -2.0 + real_root;
    double b0 = c1 + real_root * b1;
    std::complex<double> root_of_discriminant = std::sqrt(std::complex<double>(b1 * b1 - 4 * b0, 0.0));
    std::array<std::complex<double>, 2> pair = {(-b1 + root_of_discriminant) / 2.0,
                                                (-b1 - root_of_discriminant) / 2.0};
    auto to_s = [](std::complex<double> z) { return std::log(z) / reference_period_s; };
    std::complex<double> real_s = to_s(real_root);
    std::array<std::complex<double>, 2> pair_s = {to_s(pair[0]), to_s(pair[1])};

    // The pair nearest z = 1 in the s-plane. For s^2 + 2 zeta wn s + wn^2 the
    // roots give zeta = -(s1 + s2) / (2 sqrt(s1 s2)), which holds for a real pair
    // (zeta above 1) and a complex pair (zeta = -Re s / |s|) alike. In the
    // continuous limit this is zeta = kp sqrt(Kd / ki) / 2, so ki = Kd kp^2 / 4
    // for a damping of 1.
    std::array<std::complex<double>, 2> s = pair_s;
    if (b1 * b1 - 4 * b0 >= 0) {
        // Three real poles: the two slowest
        std::array<std::complex<double>, 3> all = {real_s, pair_s[0], pair_s[1]};
        std::sort(all.begin(), all.end(),
                  [](const auto& x, const auto& y) { return std::abs(x) < std::abs(y); });
        s = {all[0], all[1]};
    } else if (std::abs(real_s) < std::abs(pair_s[0])) {
        throw MeasureError("a real pole is slower than the complex pair");
    }
    double product = std::abs(s[0] * s[1]);
    if (!(product > 0)) throw MeasureError("a pole lies at z = 1");
    return -(s[0] + s[1]).real() / (2 * std::sqrt(product));
}

double ki_for_damping(double detector_gain_per_s, double kp_s, double damping) {
    if (!(detector_gain_per_s > 0 && kp_s > 0 && damping > 0))
        throw MeasureError("damping search needs positive Kd, kp and damping");
    auto damping_at = [&](double ki_s) {
        LoopGains gains{detector_gain_per_s, kp_s, ki_s};
        return loop_stable(gains) ? loop_damping(gains) : 0.0;
    };

    // Damping falls as ki rises; bisect in log ki about the continuous rule
    double rule_s = detector_gain_per_s * kp_s * kp_s / (4 * damping * damping);
    double low = rule_s / 100;
    double high = rule_s * 100;
    if (!(damping_at(low) > damping && damping_at(high) < damping))
        throw MeasureError("no integral step gives the damping");
    for (int round = 0; round < 60; ++round) {
        double middle = std::sqrt(low * high);
        (damping_at(middle) > damping ? low : high) = middle;
    }
    return std::sqrt(low * high);
}

// Tracking step

namespace {

StepCase solve_case(const CornerTables& tables, std::size_t corner, const BudgetSettings& settings) {
    StepCase result;
    result.corner = corner;
    result.ratio = settings.ratio;
    try {
        Budget budget = solve_budget(tables, settings);
        result.fixed_point = true;
        result.bandwidth_hz = budget.bandwidth_hz;
        result.jitter_rms_s = budget.jitter_rms_s;
        result.detector_sigma_s = budget.detector_sigma_s;
        result.damping = loop_damping(budget.gains);
    } catch (const NoFixedPoint&) {
    } catch (const MeasureError& error) {
        // Gains that round to zero or an unstable loop rule the step out
        result.fixed_point = false;
        result.problem = error.what();
    }
    return result;
}

// One ratio at one step: ki for the damping at the typical corner, then every corner
RatioStep evaluate_step(const std::vector<CornerTables>& corners, const StepSearch& search,
                        int ratio, double kp_s) {
    BudgetSettings settings;
    settings.ratio = ratio;
    settings.kp_s = kp_s;

    // Continuous rule at a detector jitter of 8 ps to start, then the fixed point's own.
    // Where no ki gives the damping (a proportional loop that rings on its own,
    // far above the window) the step is ruled out.
    double kd_start = bang_bang_gain_per_s(8e-12);
    double ki_per_ratio_hz = kd_start * kp_s * kp_s / (4 * search.damping * search.damping) /
                             (reference_period_s * reference_period_s);
    std::string problem;
    for (int round = 0; round < 6; ++round) {
        settings.ki_per_ratio_hz = ki_per_ratio_hz;
        try {
            Budget typical = solve_budget(corners.front(), settings);
            double ki_s = ki_for_damping(typical.gains.detector_gain_per_s, typical.gains.kp_s,
                                         search.damping);
            double next = ki_per_ratio_hz * ki_s / typical.gains.ki_s;
            bool settled = std::fabs(next - ki_per_ratio_hz) <= 0.005 * ki_per_ratio_hz;
            ki_per_ratio_hz = next;
            if (settled) break;
        } catch (const NoFixedPoint&) {
            break;
        } catch (const MeasureError& error) {
            problem = error.what();
            break;
        }
    }

    RatioStep step;
    step.ratio = ratio;
    step.kp_time = static_cast<int>(std::lround(kp_s * kp_time_per_s));
    step.ki_time = static_cast<int>(std::lround(ki_per_ratio_hz * ki_time_per_hz));
    step.kp_s = step.kp_time / kp_time_per_s;
    step.ki_per_ratio_hz = step.ki_time / ki_time_per_hz;
    settings.kp_s = step.kp_s;
    settings.ki_per_ratio_hz = step.ki_per_ratio_hz;
    if (problem.empty() && (step.kp_time > kp_time_max || step.ki_time > ki_time_max))
        problem = "KpTime or KiTime beyond the register widths";
    step.met = problem.empty();
    for (std::size_t corner = 0; corner < corners.size(); ++corner) {
        StepCase result = solve_case(corners[corner], corner, settings);
        if (!problem.empty()) {
            result.fixed_point = false;
            result.problem = "step ruled out: " + problem;
        }
        step.met = step.met && result.fixed_point && result.bandwidth_hz >= search.low_hz &&
                   result.bandwidth_hz <= search.high_hz;
        step.cases.push_back(result);
    }
    return step;
}

// Log distance of the typical bandwidths from the aim; infinite without a fixed point
double aim_distance(const std::vector<RatioStep>& steps, double aim_hz) {
    double sum = 0.0;
    for (const auto& step : steps) {
        const StepCase& typical = step.cases.front();
        if (!typical.fixed_point) return std::numeric_limits<double>::infinity();
        sum += std::log(typical.bandwidth_hz / aim_hz);
    }
    return std::fabs(sum / static_cast<double>(steps.size()));
}

bool all_met(const std::vector<RatioStep>& steps) {
    return std::all_of(steps.begin(), steps.end(), [](const RatioStep& step) { return step.met; });
}

// Best of a set of candidates, each the steps of some ratios at one kp: met
// before missed, then nearest the aim, then the larger step (nearer a fixed point)
std::size_t best_candidate(const std::vector<std::vector<RatioStep>>& candidates, double aim_hz) {
    std::size_t best = 0;
    for (std::size_t index = 1; index < candidates.size(); ++index) {
        bool met = all_met(candidates[index]);
        bool best_met = all_met(candidates[best]);
        double distance = aim_distance(candidates[index], aim_hz);
        double best_distance = aim_distance(candidates[best], aim_hz);
        if (met != best_met) {
            if (met) best = index;
        } else if (distance < best_distance ||
                   (distance == best_distance && std::isinf(distance))) {
            best = index;
        }
    }
    return best;
}

// Grid search over kp for a set of ratios sharing one step, coarse then fine
std::vector<RatioStep> search_ratios(const std::vector<CornerTables>& corners, const StepSearch& search,
                                     const std::vector<int>& ratios,
                                     std::vector<std::vector<RatioStep>>& seen) {
    auto at = [&](double kp_s) {
        std::vector<RatioStep> steps;
        for (int ratio : ratios) steps.push_back(evaluate_step(corners, search, ratio, kp_s));
        seen.push_back(steps);
        return steps;
    };
    auto grid_points = [&](double from_s, double to_s, double grid_s) {
        std::vector<double> points;
        long count = std::lround((to_s - from_s) / grid_s);
        for (long index = 0; index <= count; ++index) points.push_back(from_s + index * grid_s);
        return points;
    };

    const double coarse_s = 5 * search.grid_s;
    std::vector<double> coarse = grid_points(search.from_s, search.to_s, coarse_s);
    std::vector<std::vector<RatioStep>> candidates;
    for (double kp_s : coarse) candidates.push_back(at(kp_s));
    double centre_s = coarse[best_candidate(candidates, search.aim_hz)];

    std::vector<std::vector<RatioStep>> fine;
    double from_s = std::max(search.from_s, centre_s - coarse_s + search.grid_s);
    double to_s = std::min(search.to_s, centre_s + coarse_s - search.grid_s);
    for (double kp_s : grid_points(from_s, to_s, search.grid_s)) fine.push_back(at(kp_s));
    return fine[best_candidate(fine, search.aim_hz)];
}

}  // namespace

StepChoice choose_tracking_step(const std::vector<CornerTables>& corners, const StepSearch& search) {
    if (corners.empty() || search.ratios.empty()) throw MeasureError("no corners or ratios to choose from");
    for (int ratio : search.ratios)
        if (ratio < 6 || ratio > 8) throw MeasureError("ratio must be 6, 7 or 8");
    if (!(search.from_s > 0 && search.to_s > search.from_s && search.grid_s > 0 &&
          search.low_hz < search.aim_hz && search.aim_hz < search.high_hz && search.damping > 0))
        throw MeasureError("step search range, grid or window is not ordered");

    StepChoice choice;
    std::vector<std::vector<RatioStep>> seen;
    choice.ratios = search_ratios(corners, search, search.ratios, seen);
    choice.one_step = true;
    if (!all_met(choice.ratios) && search.ratios.size() > 1) {
        choice.one_step = false;
        choice.ratios.clear();
        for (int ratio : search.ratios)
            choice.ratios.push_back(search_ratios(corners, search, {ratio}, seen).front());
    }
    choice.met = all_met(choice.ratios);

    // Corners and ratios that never had a fixed point
    for (std::size_t corner = 0; corner < corners.size(); ++corner) {
        for (int ratio : search.ratios) {
            bool fixed = false;
            for (const auto& steps : seen)
                for (const auto& step : steps)
                    if (step.ratio == ratio) fixed = fixed || step.cases[corner].fixed_point;
            if (!fixed) choice.never_fixed.emplace_back(corner, ratio);
        }
    }

    // Worst case: least log margin inside the window, negative outside it
    double worst_margin = std::numeric_limits<double>::infinity();
    choice.lowest_bandwidth_hz = std::numeric_limits<double>::infinity();
    for (const auto& step : choice.ratios) {
        for (const auto& result : step.cases) {
            double margin = result.fixed_point
                                ? std::min(std::log(result.bandwidth_hz / search.low_hz),
                                           std::log(search.high_hz / result.bandwidth_hz))
                                : -std::numeric_limits<double>::infinity();
            if (margin < worst_margin) {
                worst_margin = margin;
                choice.worst_corner = result.corner;
                choice.worst_ratio = result.ratio;
                choice.worst_bandwidth_hz = result.bandwidth_hz;
            }
            choice.lowest_bandwidth_hz = std::min(choice.lowest_bandwidth_hz, result.bandwidth_hz);
            choice.highest_bandwidth_hz = std::max(choice.highest_bandwidth_hz, result.bandwidth_hz);
            if (result.fixed_point)
                choice.worst_jitter_rms_s = std::max(choice.worst_jitter_rms_s, result.jitter_rms_s);
        }
    }
    return choice;
}


// Detector trace

double fit_detector_gain_per_s(const std::vector<double>& phase_error_s,
                               const std::vector<bool>& early) {
    if (phase_error_s.size() != early.size())
        throw MeasureError("detector trace has unequal error and decision counts");
    if (phase_error_s.size() < 2) throw MeasureError("detector trace is too short");

    double count = static_cast<double>(phase_error_s.size());
    double error_mean = 0.0;
    double decision_mean = 0.0;
    for (std::size_t index = 0; index < phase_error_s.size(); ++index) {
        if (!std::isfinite(phase_error_s[index]))
            throw MeasureError("detector trace holds a non-finite error");
        error_mean += phase_error_s[index] / count;
        decision_mean += (early[index] ? -1.0 : 1.0) / count;
    }

    double covariance = 0.0;
    double variance = 0.0;
    for (std::size_t index = 0; index < phase_error_s.size(); ++index) {
        double error = phase_error_s[index] - error_mean;
        covariance += error * ((early[index] ? -1.0 : 1.0) - decision_mean);
        variance += error * error;
    }
    if (!(variance > 0)) throw MeasureError("detector trace has no spread of phase error");

    double gain = covariance / variance;
    if (!(gain > 0))
        throw MeasureError("detector decisions fall as fb_clk comes later (swapped sign or edge)");
    return gain;
}

}  // namespace prilok
