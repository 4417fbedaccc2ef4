#include "prilok/budget.hpp"

#include <algorithm>
#include <cmath>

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
constexpr double kp_numerator_per_s = 1566.0 / 0.4e-12;  // KpTime numerator for kp_s
constexpr double ki_numerator_per_hz = 31.3 / 80.0;       // KI numerator for ki/N in Hz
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

// Gains the logic sets from its calibration counts, as they act on this DCO
void set_gains(OperatingPoint& point, const DcoTable& dco, const BudgetSettings& settings) {
    int ratio = settings.ratio;
    double seconds_per_lsb = point.fine_step_hz * reference_period_s / point.dco_hz;

    if (!settings.calibrated_gains) {
        point.kp_s = settings.kp_s;
        point.ki_hz = settings.ki_per_ratio_hz * ratio;
        return;
    }

    double difference = calibration_count(dco, point.band, calibration_fine_high) -
                        calibration_count(dco, point.band, calibration_fine_low);
    point.count_difference = static_cast<int>(std::lround(difference)) + settings.count_error;
    if (point.count_difference <= 0)
        throw MeasureError("calibration count difference is not positive at band " +
                           std::to_string(point.band));

    double kp_numerator = std::round(settings.kp_s * kp_numerator_per_s);
    double ki_numerator = ki_numerator_per_hz * settings.ki_per_ratio_hz;
    point.kp_code = static_cast<int>(std::lround(kp_numerator * ratio / point.count_difference));
    point.ki_code = static_cast<int>(std::lround(ki_numerator * ratio / point.count_difference));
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
    if (!(settings.kp_s > 0) || !(settings.ki_per_ratio_hz > 0))
        throw MeasureError("tracking gains must be positive");
}

}  // namespace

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

// Tracking step

StepChoice choose_tracking_step(const std::vector<CornerTables>& corners,
                                const std::vector<int>& ratios) {
    if (corners.empty() || ratios.empty()) throw MeasureError("no corners or ratios to choose from");
    const double required_hz = 1.3e6;

    StepChoice choice;
    for (int hundredths = 40; hundredths <= 70; ++hundredths) {
        BudgetSettings settings;
        settings.kp_s = hundredths * 0.01e-12;

        std::vector<double> bandwidths_hz;
        std::vector<double> jitters_s;
        std::vector<std::pair<std::size_t, int>> cases;
        for (std::size_t corner = 0; corner < corners.size(); ++corner) {
            for (int ratio : ratios) {
                settings.ratio = ratio;
                Budget budget = solve_budget(corners[corner], settings);
                bandwidths_hz.push_back(budget.bandwidth_hz);
                jitters_s.push_back(budget.jitter_rms_s);
                cases.emplace_back(corner, ratio);
            }
        }

        std::size_t worst = worst_index(bandwidths_hz, LimitKind::minimum);
        choice.kp_s = settings.kp_s;
        choice.worst_bandwidth_hz = bandwidths_hz[worst];
        choice.best_bandwidth_hz = worst_of(bandwidths_hz, LimitKind::maximum);
        choice.worst_corner = cases[worst].first;
        choice.worst_ratio = cases[worst].second;
        choice.worst_jitter_rms_s = worst_of(jitters_s, LimitKind::maximum);
        choice.met = choice.worst_bandwidth_hz >= required_hz;
        if (choice.met) break;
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
