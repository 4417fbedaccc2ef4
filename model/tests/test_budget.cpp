// Tests of the jitter budget, the tracking step choice and the worst-corner pick
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <optional>
#include <random>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "prilok/budget.hpp"
#include "prilok/edges.hpp"
#include "prilok/error.hpp"
#include "prilok/tables.hpp"
#include "prilok/worst.hpp"

namespace fs = std::filesystem;
using prilok::Budget;
using prilok::BudgetSettings;
using prilok::CornerTables;
using prilok::LimitKind;
using prilok::LoopGains;

namespace {

constexpr double ps = 1e-12;
constexpr double pi = 3.14159265358979323846;
constexpr double T = prilok::reference_period_s;

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

fs::path scratch;

void expect(bool condition, const std::string& what) {
    if (!condition) throw Failure(what);
}

void expect_near(double actual, double expected, double tolerance, const std::string& what) {
    if (!(std::fabs(actual - expected) <= tolerance)) {
        std::ostringstream text;
        text.precision(9);
        text << what << ": got " << actual << ", expected " << expected << " +/- " << tolerance;
        throw Failure(text.str());
    }
}

void expect_relative(double actual, double expected, double fraction, const std::string& what) {
    expect_near(actual, expected, std::fabs(expected) * fraction, what);
}

template <typename Action>
void expect_throw(Action action, const std::string& what) {
    try {
        action();
    } catch (const prilok::MeasureError&) {
        return;
    }
    throw Failure(what + ": no MeasureError");
}

// Corner fixtures

struct CornerSpec {
    std::string name;
    double fine_step_hz = 0.15e6;
    double detector_jitter_s = 0.4 * ps;
    double divider_jitter_s = 0.2 * ps;
    double white_c = 200;
    double flicker_c = 2e7;
    double current_a2_per_hz = 1e-22;  // below the gate-line filter's 100 kHz corner
    double band_base_hz = 430e6;
};

double spec_frequency_hz(const CornerSpec& spec, int band, int fine) {
    return spec.band_base_hz + 37e6 * band + spec.fine_step_hz * fine;
}

CornerTables make_corner(const CornerSpec& spec) {
    fs::path folder = scratch / spec.name;
    fs::create_directories(folder);

    std::ofstream dco(folder / "dco.tsv");
    dco.precision(12);
    dco << "band fine period_s\n";
    for (int band = 0; band < prilok::dco_bands; ++band)
        for (int fine : {0, 256, 511})
            dco << band << ' ' << fine << ' ' << 1 / spec_frequency_hz(spec, band, fine) << '\n';

    std::ofstream detector(folder / "detector.tsv");
    detector << "name value\noffset_s 1e-12\ntau_s 8e-12\nclk_to_q_s 60e-12\nwindow_s 2e-12\n"
             << "jitter_s " << spec.detector_jitter_s << '\n';

    std::ofstream divider(folder / "divider.tsv");
    divider << "name value\ndelay_s 150e-12\nrestart_latency_s 400e-12\n"
            << "jitter_s " << spec.divider_jitter_s << '\n';

    std::ofstream noise(folder / "dco_noise.tsv");
    noise << "name value\nf0_hz 800e6\nwhite_c " << spec.white_c << "\nflicker_c "
          << spec.flicker_c << "\nkdco_hz_per_a 4e12\nisf_rms 0.2\n";

    std::ofstream current(folder / "idco_noise.tsv");
    current.precision(12);
    current << "freq_hz s_a2_per_hz\n";
    for (int row = 0; row < 16; ++row) {
        double f = 1e3 * std::pow(1e5, row / 15.0);
        current << f << ' ' << spec.current_a2_per_hz / (1 + f * f / 1e10) << '\n';
    }

    for (auto* file : {&dco, &detector, &divider, &noise, &current}) file->close();
    return prilok::read_corner_tables(folder.string());
}

CornerSpec typical_spec() {
    CornerSpec spec;
    spec.name = "typical";
    return spec;
}

CornerSpec slow_spec() {
    CornerSpec spec;
    spec.name = "slow";
    spec.fine_step_hz = 0.11e6;
    spec.detector_jitter_s = 0.6 * ps;
    spec.white_c = 300;
    spec.current_a2_per_hz = 2e-22;
    return spec;
}

// White ring noise, refbuf, detector and divider only, with the current
// noise far below anything that counts
CornerSpec white_spec() {
    CornerSpec spec;
    spec.name = "white";
    spec.flicker_c = 0;
    spec.current_a2_per_hz = 1e-40;
    spec.detector_jitter_s = 0.5 * ps;
    spec.divider_jitter_s = 0.3 * ps;
    return spec;
}

// The first loop's step, 0.4 ps and 80N Hz a cycle
BudgetSettings fixed_step(int ratio = 8) {
    BudgetSettings settings;
    settings.ratio = ratio;
    settings.kp_s = 0.4 * ps;
    settings.ki_per_ratio_hz = 80.0;
    return settings;
}

double source_rms_s(const Budget& budget, const std::string& name) {
    for (const auto& source : budget.sources)
        if (source.name == name) return source.rms_s;
    throw Failure("budget has no source " + name);
}

// The loop stepped cycle by cycle with a linear detector. A decision at edge
// n is registered at n + 1 and moves the phase at n + 2. Returns the output
// phase for an input phase sequence and a sequence of DCO phase increments.
std::vector<double> step_linear_loop(const LoopGains& gains, const std::vector<double>& input,
                                     const std::vector<double>& dco_increment, int cycles) {
    std::vector<double> output(static_cast<std::size_t>(cycles));
    double phase = 0.0;
    double integral = 0.0;
    double registered = 0.0;
    for (int n = 0; n < cycles; ++n) {
        output[n] = phase;
        double in = n < static_cast<int>(input.size()) ? input[n] : 0.0;
        double increment = n < static_cast<int>(dco_increment.size()) ? dco_increment[n] : 0.0;

        double decision = gains.detector_gain_per_s * (in - phase);
        integral += gains.ki_s * decision;
        double next = gains.kp_s * decision + integral;
        phase += registered + increment;
        registered = next;
    }
    return output;
}

double energy(const std::vector<double>& sequence) {
    double sum = 0.0;
    for (double value : sequence) sum += value * value;
    return sum;
}

std::vector<double> difference_from_input(const std::vector<double>& output) {
    std::vector<double> error(output.size());
    for (std::size_t n = 0; n < output.size(); ++n) error[n] = (n == 0 ? 1.0 : 0.0) - output[n];
    return error;
}

constexpr int response_cycles = 200000;

// Integration against closed forms

void test_integrate_lowpass() {
    // White density through a first-order low-pass
    const double s0 = 3e-24;
    const double corner_hz = 1e6;
    auto lowpass = [&](double f) { return s0 / (1 + (f / corner_hz) * (f / corner_hz)); };
    double exact = s0 * corner_hz * (std::atan(50e6 / corner_hz) - std::atan(10e3 / corner_hz));
    expect_relative(prilok::integrate_density(lowpass, 10e3, 50e6), exact, 1e-5, "low-pass");

    // Random-walk phase, c / f^2
    auto walk = [](double f) { return 2e-12 / (f * f); };
    expect_relative(prilok::integrate_density(walk, 10e3, 50e6), 2e-12 * (1 / 10e3 - 1 / 50e6),
                    1e-5, "1/f^2");
    expect_throw([&] { prilok::integrate_density(walk, 50e6, 10e3); }, "falling band");
}

// Bandwidth against closed forms

// -3 dB of the proportional path alone, H = a / (z^2 - z + a), a = Kd kp
double proportional_bandwidth_hz(double a) {
    double b = 2 + 2 * a;
    double cosine = (b - std::sqrt(b * b - 16 * a * (2 - 2 * a - a * a))) / (8 * a);
    return std::acos(cosine) / (2 * pi * T);
}

void test_proportional_bandwidth() {
    for (double sigma_s : {3.5 * ps, 4 * ps, 6 * ps}) {
        LoopGains gains{prilok::bang_bang_gain_per_s(sigma_s), 0.4 * ps, 0.0};
        double a = gains.detector_gain_per_s * gains.kp_s;
        expect_relative(prilok::closed_loop_bandwidth_hz(gains), proportional_bandwidth_hz(a), 1e-6,
                        "proportional bandwidth");
    }

    // Kd kp / (2 pi T) gives 1.27 MHz at 4 ps and 0.85 MHz at 6 ps. The cycle
    // of latency peaks the response and widens it by 10 to 15%.
    for (double sigma_s : {4 * ps, 6 * ps}) {
        LoopGains gains{prilok::bang_bang_gain_per_s(sigma_s), 0.4 * ps, 0.0};
        double first_order_hz = gains.detector_gain_per_s * gains.kp_s / (2 * pi * T);
        double bandwidth_hz = prilok::closed_loop_bandwidth_hz(gains);
        expect(bandwidth_hz > 1.05 * first_order_hz && bandwidth_hz < 1.2 * first_order_hz,
               "latency widens the proportional loop by 5 to 20%");
    }
}

void test_stability() {
    double kd = prilok::bang_bang_gain_per_s(4 * ps);
    std::vector<LoopGains> cases = {
        {kd, 0.4 * ps, 8e-15},    {kd, 4.9 * ps, 8e-15},  {kd, 5.2 * ps, 8e-15},
        {kd, 0.4 * ps, 0.3 * ps}, {kd, 0.4 * ps, 0.45 * ps}, {kd, 0.4 * ps, 0.0},
        {kd, 5.1 * ps, 0.0}};
    for (const auto& gains : cases) {
        // Stepped response to an input impulse dies away, or does not
        auto response = step_linear_loop(gains, {1.0}, {}, 20000);
        bool decays = true;
        for (int n = 19000; n < 20000; ++n)
            if (!(std::fabs(response[n]) < 1e-6)) decays = false;
        std::ostringstream what;
        what << "stability at kp " << gains.kp_s / ps << " ps, ki " << gains.ki_s / ps << " ps";
        expect(prilok::loop_stable(gains) == decays, what.str());
    }
}

// Each source through its own transfer, against the loop stepped in time

struct WhiteCorner {
    CornerTables tables = make_corner(white_spec());
    Budget budget;
    std::vector<double> input_response;   // output for an input impulse (H)
    std::vector<double> walk_response;    // output for one DCO phase step
    std::vector<double> phase_response;   // output for a DCO phase impulse (1 - H)

    WhiteCorner() {
        BudgetSettings settings = fixed_step();
        budget = prilok::solve_budget(tables, settings);
        input_response = step_linear_loop(budget.gains, {1.0}, {}, response_cycles);
        walk_response = step_linear_loop(budget.gains, {}, {1.0}, response_cycles);
        phase_response = step_linear_loop(budget.gains, {}, {1.0, -1.0}, response_cycles);
    }
};

const WhiteCorner& white_corner() {
    static const WhiteCorner corner;
    return corner;
}

void test_detector_source() {
    const auto& corner = white_corner();
    double expected = 0.5 * ps * std::sqrt(energy(corner.input_response));
    expect_relative(source_rms_s(corner.budget, "detector"), expected, 0.02, "detector jitter");
    expected = 0.3 * ps * std::sqrt(energy(corner.input_response));
    expect_relative(source_rms_s(corner.budget, "divider"), expected, 0.02, "divider jitter");
}

void test_ring_source() {
    const auto& corner = white_corner();

    // S_phi = c / f^2 makes a random walk of c T / (2 f0^2) s^2 a reference cycle
    const double carrier_hz = 800e6;
    double variance_s2 = 200 * T / (2 * carrier_hz * carrier_hz);
    double expected = std::sqrt(variance_s2 * energy(corner.walk_response));
    expect_relative(source_rms_s(corner.budget, "ring"), expected, 0.02, "ring jitter");
}

void test_dither_and_decision_sources() {
    const auto& corner = white_corner();

    // A fine LSB held for one cycle moves the phase by step T / f0
    double lsb_s = corner.budget.operating.fine_step_hz * T / 800e6;
    double expected = lsb_s / std::sqrt(12.0) * std::sqrt(energy(corner.phase_response));
    expect_relative(source_rms_s(corner.budget, "dither"), expected, 0.02, "dither jitter");

    double kd = corner.budget.gains.detector_gain_per_s;
    expected = std::sqrt(1 - 2 / pi) / kd * std::sqrt(energy(corner.input_response));
    expect_relative(source_rms_s(corner.budget, "bang_bang"), expected, 0.02, "decision noise");
}

void test_sigma_fixed_point() {
    const auto& corner = white_corner();
    const auto& budget = corner.budget;
    const auto& levels = budget.levels;

    double input_s2 = levels.reference_edge_rms_s * levels.reference_edge_rms_s +
                      0.5 * ps * 0.5 * ps + 0.3 * ps * 0.3 * ps;
    double lsb_s = budget.operating.fine_step_hz * T / 800e6;
    double kd = budget.gains.detector_gain_per_s;
    double sigma_s2 = input_s2 * energy(difference_from_input(corner.input_response)) +
                      200 * T / (2 * 800e6 * 800e6) * energy(corner.walk_response) +
                      lsb_s * lsb_s / 12 * energy(corner.phase_response) +
                      (1 - 2 / pi) / (kd * kd) * energy(corner.input_response);
    expect_relative(budget.detector_sigma_s, std::sqrt(sigma_s2), 0.01, "sigma at its fixed point");
    expect(budget.iterations > 0 && budget.iterations < 500, "iteration count");

    double sum_s2 = 0.0;
    for (const auto& source : budget.sources) sum_s2 += source.rms_s * source.rms_s;
    expect_relative(budget.jitter_rms_s, std::sqrt(sum_s2), 1e-12, "root sum of squares");
}

void test_levels() {
    const auto& levels = white_corner().budget.levels;
    expect_relative(levels.dco_period_rms_s, std::sqrt(200 / (2 * std::pow(800e6, 3))), 1e-9,
                    "ring jitter a DCO period");
    expect_relative(levels.dco_reference_period_rms_s, std::sqrt(200 * T / (2 * 800e6 * 800e6)),
                    1e-9, "ring jitter a reference period");
    expect_relative(levels.reference_edge_rms_s, 0.3 * ps, 1e-3, "crystal each edge");
    expect_relative(levels.detector_edge_rms_s, 0.5 * ps, 1e-12, "detector each decision");
    expect(levels.dco_flicker_s2_hz2 == 0, "no flicker in the white corner");

    // Flicker and the bias's low-pass at 100 kHz in the typical corner
    auto typical = prilok::time_domain_levels(make_corner(typical_spec()), BudgetSettings{});
    expect_relative(typical.dco_flicker_s2_hz2, 2e7 / std::pow(2 * pi * 800e6, 2), 1e-9,
                    "flicker as time error");
    double fractional_density = std::pow(4e12 / 800e6, 2) * 1e-22 / (1 + 1e4 * 1e4 / 1e10);
    expect_relative(typical.current_corner_hz, 1e5, 0.05, "current noise corner");
    expect_relative(typical.current_fractional_rms, std::sqrt(fractional_density * 1e5 * pi / 2),
                    0.05, "current noise as fractional frequency");
}

// The loop with a true sign detector and delta-sigma, stepped in time

struct NonlinearResult {
    double sigma_s;
    double output_rms_s;
};

NonlinearResult step_bang_bang_loop(const CornerTables& tables, const Budget& budget, int cycles) {
    const auto& point = budget.operating;
    const auto& levels = budget.levels;
    double lsb_s = point.fine_step_hz * T / point.dco_hz;
    double kp_lsb = point.kp_code / 4096.0;
    double ki_lsb = point.ki_code / 4096.0;

    std::mt19937_64 random(20261222);
    std::normal_distribution<double> normal(0.0, 1.0);

    double phase_s = 0.0;
    double integral = point.fine;
    double accumulator = 0.0;
    double registered = std::floor(point.fine);
    double sum = 0, sum_squares = 0, out_sum = 0, out_squares = 0;
    const int settle = 20000;
    for (int n = 0; n < cycles + settle; ++n) {
        double reference_s = levels.reference_edge_rms_s * normal(random);
        double error_s = phase_s + tables.divider.jitter_s * normal(random) - reference_s +
                         tables.detector.jitter_s * normal(random);
        double late = error_s > 0 ? 1.0 : -1.0;

        // Filter and first-order delta-sigma on the top 8 fractional bits
        integral += ki_lsb * late;
        double control = std::floor((integral + kp_lsb * late) * 256) / 256;
        double dithered = control + accumulator;
        double code = std::floor(dithered);
        accumulator = dithered - code;

        phase_s += levels.dco_reference_period_rms_s * normal(random) -
                   (registered - point.fine) * lsb_s;
        registered = code;

        if (n >= settle) {
            sum += error_s;
            sum_squares += error_s * error_s;
            out_sum += phase_s;
            out_squares += phase_s * phase_s;
        }
    }
    double mean = sum / cycles;
    double out_mean = out_sum / cycles;
    return {std::sqrt(sum_squares / cycles - mean * mean),
            std::sqrt(out_squares / cycles - out_mean * out_mean)};
}

void test_nonlinear_loop() {
    const auto& corner = white_corner();
    auto result = step_bang_bang_loop(corner.tables, corner.budget, 1000000);
    std::cout << "      sign detector: sigma " << result.sigma_s / ps << " ps, output "
              << result.output_rms_s / ps << " ps; linear budget: sigma "
              << corner.budget.detector_sigma_s / ps << " ps, output "
              << corner.budget.jitter_rms_s / ps << " ps\n";
    expect_relative(result.sigma_s, corner.budget.detector_sigma_s, 0.15, "detector sigma");
    expect_relative(result.output_rms_s, corner.budget.jitter_rms_s, 0.15, "output jitter");
}

// Lock point and calibrated gains

void test_lock_point() {
    CornerSpec spec = typical_spec();
    auto tables = make_corner(spec);

    BudgetSettings settings = fixed_step();
    auto point = prilok::find_operating_point(tables.dco, 8);
    expect(point.band == 9, "800 MHz in band 9, got " + std::to_string(point.band));
    double linear_code = (800e6 - spec_frequency_hz(spec, 9, 0)) / spec.fine_step_hz;
    expect_near(point.fine, linear_code, 1.0, "fine code for 800 MHz");
    expect_relative(tables.dco.frequency_hz(point.band, point.fine), 800e6, 1e-9, "lock frequency");

    // D from counts of 2 f / 6 over 640 ns, and the register codes from D
    auto budget = prilok::solve_budget(tables, settings);
    double counts = 2.0 / 6 * 640e-9 *
                    (tables.dco.frequency_hz(9, 480) - tables.dco.frequency_hz(9, 32));
    expect(budget.operating.count_difference == static_cast<int>(std::lround(counts)), "D");
    expect(budget.operating.kp_code == static_cast<int>(std::lround(1566.0 * 8 / std::lround(counts))),
           "KP code");
    expect_relative(budget.operating.kp_s, 0.4 * ps, 0.10, "kp near 0.4 ps");
    expect_relative(budget.operating.ki_hz, 640.0, 0.10, "ki near 640 Hz");

    // Nominal gains are taken as they are
    settings.calibrated_gains = false;
    auto nominal = prilok::solve_budget(tables, settings);
    expect_relative(nominal.gains.kp_s, 0.4 * ps, 1e-12, "nominal kp");
    expect_relative(nominal.gains.ki_s, 80.0 * T * T, 1e-12, "nominal ki");

    // Counts forced low raise the gains, and none left is an error
    settings.calibrated_gains = true;
    settings.count_error = -2;
    auto low = prilok::solve_budget(tables, settings);
    expect(low.operating.kp_s > budget.operating.kp_s, "fewer counts, larger kp");
    expect(low.bandwidth_hz > budget.bandwidth_hz, "fewer counts, wider loop");
    settings.count_error = -budget.operating.count_difference;
    expect_throw([&] { prilok::solve_budget(tables, settings); }, "count difference of zero");

    CornerSpec slow_ring = spec;
    slow_ring.name = "no_800";
    slow_ring.band_base_hz = 100e6;
    slow_ring.fine_step_hz = 0.01e6;
    auto short_range = make_corner(slow_ring);
    settings.count_error = 0;
    expect_throw([&] { prilok::solve_budget(short_range, settings); }, "no band reaches 800 MHz");
}

void test_current_band_cover() {
    auto tables = make_corner(typical_spec());
    tables.idco_noise = prilok::CurrentNoiseTable({20e3, 100e6}, {1e-22, 1e-30});
    expect_throw([&] { prilok::solve_budget(tables, BudgetSettings{}); }, "table from 20 kHz");
}

// Worst corner, both orders

void test_worst_corner() {
    auto typical = make_corner(typical_spec());
    auto slow = make_corner(slow_spec());
    BudgetSettings settings = fixed_step();
    auto typical_budget = prilok::solve_budget(typical, settings);
    auto slow_budget = prilok::solve_budget(slow, settings);
    expect(slow_budget.jitter_rms_s > typical_budget.jitter_rms_s, "slow corner is noisier");
    expect(slow_budget.bandwidth_hz < typical_budget.bandwidth_hz, "slow corner is narrower");

    std::vector<double> jitter = {typical_budget.jitter_rms_s, slow_budget.jitter_rms_s};
    std::vector<double> bandwidth = {typical_budget.bandwidth_hz, slow_budget.bandwidth_hz};
    expect(prilok::worst_index(jitter, LimitKind::maximum) == 1, "jitter, slow second");
    expect(prilok::worst_index(bandwidth, LimitKind::minimum) == 1, "bandwidth, slow second");
    std::reverse(jitter.begin(), jitter.end());
    std::reverse(bandwidth.begin(), bandwidth.end());
    expect(prilok::worst_index(jitter, LimitKind::maximum) == 0, "jitter, slow first");
    expect(prilok::worst_index(bandwidth, LimitKind::minimum) == 0, "bandwidth, slow first");

    // Against the 1 to 4 MHz range the nearer bound counts
    expect(prilok::worst_index_in_range({1.3e6, 3.8e6}, 1e6, 4e6) == 1, "range, high second");
    expect(prilok::worst_index_in_range({3.8e6, 1.3e6}, 1e6, 4e6) == 0, "range, high first");
    expect(prilok::worst_index_in_range({0.9e6, 2e6}, 1e6, 4e6) == 0, "range, low first");
    expect(prilok::worst_index_in_range({2e6, 0.9e6}, 1e6, 4e6) == 1, "range, low second");
    expect_throw([] { prilok::worst_index({}, LimitKind::maximum); }, "no corners");
    expect_throw([] { prilok::worst_index_in_range({1.0}, 4.0, 1.0); }, "inverted range");
}

// Damping of the linearised loop

void test_damping() {
    // Near the continuous limit zeta = kp sqrt(Kd / ki) / 2
    double kd = prilok::bang_bang_gain_per_s(8 * ps);
    double kp_s = 0.1 * ps;
    double rule_s = kd * kp_s * kp_s / 4;
    expect_relative(prilok::loop_damping({kd, kp_s, rule_s}), 1.0, 0.03, "damping at the continuous rule");
    expect_relative(prilok::loop_damping({kd, kp_s, 4 * rule_s}), 0.5, 0.03, "four times ki halves it");
    expect_relative(prilok::loop_damping({kd, kp_s, rule_s / 4}), 2.0, 0.05, "a quarter of ki doubles it");
    expect_relative(prilok::ki_for_damping(kd, kp_s, 1.0), rule_s, 0.05, "ki for a damping of 1");

    // At a tracking loop's gains (Kd kp of 0.1) the sampled loop takes about 12% more
    kp_s = 1.0 * ps;
    rule_s = kd * kp_s * kp_s / 4;
    double ki_s = prilok::ki_for_damping(kd, kp_s, 1.0);
    expect(ki_s > 1.05 * rule_s && ki_s < 1.2 * rule_s, "sampled loop: ki above the continuous rule");
    expect_relative(prilok::loop_damping({kd, kp_s, ki_s}), 1.0, 1e-6, "damping at the ki found");

    expect_throw([&] { prilok::loop_damping({kd, kp_s, 0.0}); }, "no integral path");
    expect_throw([&] { prilok::loop_damping({kd, 40 * ps, ki_s}); }, "unstable loop");
    expect_throw([&] { prilok::ki_for_damping(kd, -kp_s, 1.0); }, "negative kp");
}

// The logic's gains against the register package and the register widths

void test_logic_gains() {
    std::ifstream package("rtl/prilok_pkg.sv");
    expect(package.good(), "rtl/prilok_pkg.sv opens (run from the repository root)");
    std::stringstream text;
    text << package.rdbuf();
    std::string source = text.str();
    auto value = [&](const std::string& name) {
        std::string key = "localparam int " + name + " ";
        auto at = source.find(key);
        if (at == std::string::npos) throw Failure("no " + name + " in rtl/prilok_pkg.sv");
        auto equals = source.find_first_not_of(' ', at + key.size());
        if (equals == std::string::npos || source[equals] != '=')
            throw Failure("no value for " + name + " in rtl/prilok_pkg.sv");
        return std::stoi(source.substr(equals + 1));
    };
    for (int ratio : {6, 7, 8}) {
        int kp = prilok::tracking_kp_time[ratio - 6];
        int ki = prilok::tracking_ki_time[ratio - 6];
        expect(value("KpTime" + std::to_string(ratio)) == kp, "KpTime at ratio " + std::to_string(ratio));
        expect(value("KiTime" + std::to_string(ratio)) == ki, "KiTime at ratio " + std::to_string(ratio));
        expect(kp > 0 && kp <= prilok::kp_time_max && ki > 0 && ki <= prilok::ki_time_max,
               "numerators within the register widths");
        expect_relative(prilok::logic_kp_s(ratio), kp / prilok::kp_time_per_s, 1e-12, "step in time");
    }
    expect(value("StepLow") == 8 && value("KpWidth") == 14 && value("KiWidth") == 10, "register limits");
    expect((prilok::kp_time_max * 8 + 4) / 8 < (1 << 14) && (prilok::ki_time_max * 8 + 40) / 80 < (1 << 10),
           "largest gains at D = 8 and ratio 8 fit");

    // 0.4 ps is KpTime 1566 and 80N Hz is KiTime 313, the first loop's numbers
    expect(std::lround(0.4 * ps * prilok::kp_time_per_s) == 1566, "KpTime of 0.4 ps");
    expect(std::lround(80.0 * prilok::ki_time_per_hz) == 313, "KiTime of 80 Hz");
    expect_throw([] { prilok::logic_kp_s(9); }, "ratio 9");
}

// Tracking step search

prilok::StepSearch quick_search() {
    prilok::StepSearch search;
    search.grid_s = 0.02 * ps;
    return search;
}

CornerSpec fast_spec() {
    CornerSpec spec;
    spec.name = "fast";
    spec.fine_step_hz = 0.2e6;
    spec.white_c = 150;
    spec.flicker_c = 1e7;
    return spec;
}

void test_tracking_step() {
    CornerSpec noisy_typical = typical_spec();
    noisy_typical.name = "typical_noisy";
    noisy_typical.white_c = 1000;
    noisy_typical.flicker_c = 3e8;
    CornerSpec noisy_slow = slow_spec();
    noisy_slow.name = "slow_noisy";
    noisy_slow.white_c = 1100;
    noisy_slow.flicker_c = 3.3e8;
    CornerSpec noisy_fast = fast_spec();
    noisy_fast.name = "fast_noisy";
    noisy_fast.white_c = 950;
    noisy_fast.flicker_c = 2.8e8;
    auto typical = make_corner(noisy_typical);
    auto slow = make_corner(noisy_slow);
    auto fast = make_corner(noisy_fast);

    auto search = quick_search();
    auto forward = prilok::choose_tracking_step({typical, slow, fast}, search);
    auto backward = prilok::choose_tracking_step({typical, fast, slow}, search);
    for (const auto& step : forward.ratios)
        std::cout << "      ratio " << step.ratio << ": step " << step.kp_s / ps << " ps, ki "
                  << step.ki_per_ratio_hz << " Hz, " << step.cases[0].bandwidth_hz / 1e6 << ", "
                  << step.cases[1].bandwidth_hz / 1e6 << " and " << step.cases[2].bandwidth_hz / 1e6
                  << " MHz, damping " << step.cases[0].damping << "\n";

    expect(forward.met && forward.one_step, "one step holds every corner and ratio");
    expect(forward.ratios.size() == 3 && backward.ratios.size() == 3, "three ratios");
    for (std::size_t index = 0; index < 3; ++index) {
        const auto& step = forward.ratios[index];
        expect(step.kp_time == backward.ratios[index].kp_time, "same step in both orders");
        expect(step.kp_s >= 0.4 * ps && step.kp_s <= 2.5 * ps, "step within 0.4 to 2.5 ps");
        expect_relative(step.cases[0].damping, 1.0, 0.05, "damping near 1 at the typical corner");
        for (const auto& result : step.cases)
            expect(result.fixed_point && result.bandwidth_hz >= 1.3e6 && result.bandwidth_hz <= 3.1e6,
                   "every corner inside 1.3 to 3.1 MHz");
        expect(step.cases[1].bandwidth_hz < step.cases[0].bandwidth_hz, "slow corner narrower");
    }
    expect(forward.ratios[0].kp_time == forward.ratios[2].kp_time, "one step for every ratio");

    // Typical bandwidths centred on 2 MHz: a geometric mean within one grid step of it
    double log_sum = 0.0;
    for (const auto& step : forward.ratios) log_sum += std::log(step.cases[0].bandwidth_hz / 2e6);
    expect(std::fabs(log_sum / 3) < 0.05, "typical bandwidth about 2 MHz");

    // The slow corner is the narrowest, found at its own place in either order
    expect(forward.worst_corner == 1 && backward.worst_corner == 2, "slow corner is the worst in both orders");
    expect_relative(forward.worst_bandwidth_hz, backward.worst_bandwidth_hz, 1e-9, "same worst bandwidth");

    // The budget at the step found agrees with the search
    BudgetSettings settings;
    settings.ratio = 8;
    settings.kp_s = forward.ratios[2].kp_s;
    settings.ki_per_ratio_hz = forward.ratios[2].ki_per_ratio_hz;
    expect_relative(prilok::solve_budget(typical, settings).bandwidth_hz,
                    forward.ratios[2].cases[0].bandwidth_hz, 1e-9, "budget at the chosen step");

    // A window too narrow for one step over the ratios gives a step for each ratio
    search.low_hz = 1.9e6;
    search.high_hz = 2.1e6;
    auto each = prilok::choose_tracking_step({typical}, search);
    expect(!each.one_step, "a step for each ratio");
    for (const auto& step : each.ratios)
        expect(std::fabs(std::log(step.cases[0].bandwidth_hz / 2e6)) < 0.05, "each ratio at about 2 MHz");
    expect(each.ratios[0].kp_time != each.ratios[2].kp_time, "ratios 6 and 8 differ");
}

void test_tracking_step_without_fixed_point() {
    CornerSpec loud = typical_spec();
    loud.name = "loud";
    loud.white_c = 1e5;
    loud.flicker_c = 3e11;
    auto typical = make_corner(loud);
    auto search = quick_search();
    search.ratios = {8};
    auto choice = prilok::choose_tracking_step({typical}, search);
    expect(!choice.met, "no step is met");
    expect(choice.never_fixed.size() == 1 && choice.never_fixed[0] == std::make_pair(std::size_t{0}, 8),
           "the corner without a fixed point is named");
    expect(!choice.ratios[0].cases[0].fixed_point, "no fixed point at the step kept");

    expect_throw([] { prilok::choose_tracking_step({}); }, "no corners");
    auto inverted = quick_search();
    inverted.low_hz = 4e6;
    expect_throw([&] { prilok::choose_tracking_step({typical}, inverted); }, "window not ordered");
    auto bad_ratio = quick_search();
    bad_ratio.ratios = {5};
    expect_throw([&] { prilok::choose_tracking_step({typical}, bad_ratio); }, "ratio 5");
}

// Detector traces

void test_detector_trace() {
    const double sigma_s = 4 * ps;
    std::mt19937_64 random(7);
    std::normal_distribution<double> normal(0.0, sigma_s);

    // Edges of a loop at 100 MHz with Gaussian phase error, fb late positive
    std::vector<double> reference;
    std::vector<double> feedback;
    for (int n = 0; n < 20000; ++n) {
        reference.push_back(1e-9 + n * T);
        feedback.push_back(1e-9 + n * T + normal(random));
    }
    auto paired = prilok::pair_edges(reference, feedback, T, 0);
    std::vector<double> error_s;
    std::vector<bool> early;
    for (const auto& error : paired) {
        expect(error.has_value(), "every edge paired");
        error_s.push_back(*error);
        early.push_back(*error < 0);
    }
    expect_relative(prilok::fit_detector_gain_per_s(error_s, early),
                    prilok::bang_bang_gain_per_s(sigma_s), 0.05, "gain of a sign detector");

    // Inverted decisions
    std::vector<bool> inverted(early.size());
    for (std::size_t n = 0; n < early.size(); ++n) inverted[n] = !early[n];
    expect_throw([&] { prilok::fit_detector_gain_per_s(error_s, inverted); }, "swapped sign");

    // Edges swapped in the pairing give ref minus fb
    auto swapped = prilok::pair_edges(feedback, reference, T, 0);
    std::vector<double> swapped_s;
    for (const auto& error : swapped) swapped_s.push_back(*error);
    expect_throw([&] { prilok::fit_detector_gain_per_s(swapped_s, early); }, "swapped edges");

    expect_throw([&] { prilok::fit_detector_gain_per_s({1e-12}, {true}); }, "one decision");
    expect_throw([&] { prilok::fit_detector_gain_per_s({1e-12, 2e-12}, {true}); }, "unequal lengths");
}

}  // namespace

int main() {
    const std::vector<std::pair<std::string, std::function<void()>>> tests = {
        {"integrate_lowpass", test_integrate_lowpass},
        {"proportional_bandwidth", test_proportional_bandwidth},
        {"stability", test_stability},
        {"detector_source", test_detector_source},
        {"ring_source", test_ring_source},
        {"dither_and_decision_sources", test_dither_and_decision_sources},
        {"sigma_fixed_point", test_sigma_fixed_point},
        {"levels", test_levels},
        {"nonlinear_loop", test_nonlinear_loop},
        {"lock_point", test_lock_point},
        {"current_band_cover", test_current_band_cover},
        {"worst_corner", test_worst_corner},
        {"damping", test_damping},
        {"logic_gains", test_logic_gains},
        {"tracking_step", test_tracking_step},
        {"tracking_step_without_fixed_point", test_tracking_step_without_fixed_point},
        {"detector_trace", test_detector_trace},
    };

    std::string pattern = (fs::temp_directory_path() / "prilok_budget_XXXXXX").string();
    if (!mkdtemp(pattern.data())) {
        std::cerr << "test_budget: cannot make a scratch folder\n";
        std::cout << "0 passed, " << tests.size() << " failed\n";
        return 1;
    }
    scratch = pattern;

    int passed = 0;
    int failed = 0;
    for (const auto& [name, test] : tests) {
        try {
            test();
            ++passed;
            std::cout << "ok    " << name << '\n';
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "FAIL  " << name << ": " << error.what() << '\n';
        }
    }

    std::error_code ignored;
    fs::remove_all(scratch, ignored);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
