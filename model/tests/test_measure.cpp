// Tests of the measurement library and loop_measure
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <optional>
#include <regex>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "prilok/edges.hpp"
#include "prilok/error.hpp"
#include "prilok/format.hpp"
#include "prilok/loop_cli.hpp"
#include "prilok/loop_measure.hpp"
#include "prilok/waveform.hpp"
#include "prilok/worst.hpp"

namespace fs = std::filesystem;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double mA = 1e-3;
constexpr double pi = 3.14159265358979323846;

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void expect(bool condition, const std::string& what) {
    if (!condition) throw Failure(what);
}

void expect_near(double actual, double expected, double tolerance, const std::string& what) {
    if (!(std::fabs(actual - expected) <= tolerance)) {
        std::ostringstream text;
        text.precision(12);
        text << what << ": got " << actual << ", expected " << expected << " +/- " << tolerance;
        throw Failure(text.str());
    }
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

// Piecewise-linear signals

class Pwl {
public:
    void add(double time, double value) {
        if (!points_.empty() && time <= points_.back().first)
            throw Failure("test signal corners out of order");
        points_.emplace_back(time, value);
    }

    double at(double time) const {
        if (points_.empty()) throw Failure("empty test signal");
        if (time <= points_.front().first) return points_.front().second;
        if (time >= points_.back().first) return points_.back().second;
        auto upper = std::upper_bound(points_.begin(), points_.end(), time,
                                      [](double t, const auto& point) { return t < point.first; });
        auto lower = upper - 1;
        double fraction = (time - lower->first) / (upper->first - lower->first);
        return lower->second + fraction * (upper->second - lower->second);
    }

    std::vector<double> corners() const {
        std::vector<double> times;
        for (const auto& point : points_) times.push_back(point.first);
        return times;
    }

private:
    std::vector<std::pair<double, double>> points_;
};

Pwl clock_signal(const std::vector<double>& rising, double high_time, double vdd,
                 double edge_time) {
    Pwl signal;
    signal.add(0.0, 0.0);
    for (double edge : rising) {
        signal.add(edge - edge_time / 2, 0.0);
        signal.add(edge + edge_time / 2, vdd);
        signal.add(edge + high_time - edge_time / 2, vdd);
        signal.add(edge + high_time + edge_time / 2, 0.0);
    }
    return signal;
}

Pwl step_signal(double time, double before, double after, double edge_time) {
    Pwl signal;
    signal.add(0.0, before);
    signal.add(time - edge_time / 2, before);
    signal.add(time + edge_time / 2, after);
    return signal;
}

// Synthetic loop run

struct Scene {
    double vdd = 1.2;
    double period = 10 * ns;
    double first_ref = 2 * ns;
    int ref_count = 120;
    std::function<double(int)> ref_delay = [](int) { return 0.0; };
    std::function<double(int)> fb_delay = [](int) { return 0.0; };
    bool restart_edge = false;
    double out_period = 10 * ns / 8;
    double gear1_rise = 40 * ns;
    double gear0_rise = 100 * ns;
    std::optional<Pwl> gear1;
    std::optional<Pwl> gear0;
    std::optional<Pwl> ianalog;
    std::optional<Pwl> lock;
    std::vector<std::string> dropped;

    double end() const { return first_ref + ref_count * period; }
};

using Signals = std::vector<std::pair<std::string, Pwl>>;

Signals build_signals(const Scene& scene) {
    const double edge = 40 * ps;
    std::vector<double> ref_edges;
    std::vector<double> fb_edges;
    for (int k = 0; k < scene.ref_count; ++k) {
        double nominal = scene.first_ref + k * scene.period;
        ref_edges.push_back(nominal + scene.ref_delay(k));
        if (scene.restart_edge && k == 0)
            fb_edges.push_back(nominal + 3 * ns);
        else
            fb_edges.push_back(nominal + scene.fb_delay(k));
    }

    // Out starts off the ref edges so no edge sits on a period boundary
    std::vector<double> out_edges;
    for (double t = scene.first_ref + 0.3 * ns; t < scene.end() - scene.out_period;
         t += scene.out_period)
        out_edges.push_back(t);

    Signals signals;
    signals.emplace_back("ref", clock_signal(ref_edges, scene.period / 2, scene.vdd, edge));
    // A 4.6 ns high time puts the fb falling edge inside the pairing range
    signals.emplace_back("fb", clock_signal(fb_edges, 4.6 * ns, scene.vdd, edge));
    signals.emplace_back("out",
                         clock_signal(out_edges, scene.out_period / 2, scene.vdd, edge));
    signals.emplace_back("gear1", scene.gear1 ? *scene.gear1
                                              : step_signal(scene.gear1_rise, 0.0, scene.vdd,
                                                            100 * ps));
    signals.emplace_back("gear0", scene.gear0 ? *scene.gear0
                                              : step_signal(scene.gear0_rise, 0.0, scene.vdd,
                                                            100 * ps));
    signals.emplace_back("ianalog",
                         scene.ianalog ? *scene.ianalog : step_signal(50 * ns, -mA, -mA, ns));

    if (scene.lock) signals.emplace_back("lock", *scene.lock);

    Signals kept;
    for (auto& signal : signals)
        if (std::find(scene.dropped.begin(), scene.dropped.end(), signal.first) ==
            scene.dropped.end())
            kept.push_back(std::move(signal));
    return kept;
}

// Same layout and precision as ngspice wrdata
double ngspice_rounded(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.8e", value);
    return std::strtod(text, nullptr);
}

// Corners are written twice, as ngspice writes its breakpoints
void write_wave(const fs::path& path, const Signals& signals, double end) {
    std::vector<double> corners;
    for (const auto& signal : signals)
        for (double t : signal.second.corners())
            if (t >= 0.0 && t <= end) corners.push_back(ngspice_rounded(t));
    std::sort(corners.begin(), corners.end());
    corners.erase(std::unique(corners.begin(), corners.end()), corners.end());

    std::vector<double> times = corners;
    for (double t = 0.0; t <= end; t += 97 * ps) times.push_back(ngspice_rounded(t));
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    std::vector<double> rows;
    for (double t : times) {
        rows.push_back(t);
        if (std::binary_search(corners.begin(), corners.end(), t)) rows.push_back(t);
    }

    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) throw Failure("cannot write " + path.string());
    std::fprintf(file, " %-15s", "time");
    for (const auto& signal : signals) std::fprintf(file, " %-15s", signal.first.c_str());
    std::fprintf(file, "\n");
    for (double t : rows) {
        std::fprintf(file, " % .8e ", t);
        for (const auto& signal : signals) std::fprintf(file, " % .8e ", signal.second.at(t));
        std::fprintf(file, "\n");
    }
    if (std::fclose(file) != 0) throw Failure("cannot write " + path.string());
}

void edit_lines(const fs::path& path, const std::function<void(std::vector<std::string>&)>& edit) {
    std::ifstream in(path);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    if (lines.size() < 100) throw Failure("test waveform too short to edit");
    edit(lines);
    std::ofstream out(path);
    for (const auto& line : lines) out << line << '\n';
    if (!out) throw Failure("cannot rewrite " + path.string());
}

// Tool runs

fs::path scratch;
int wave_number = 0;

fs::path wave_file(const Scene& scene) {
    fs::path path = scratch / ("wave" + std::to_string(++wave_number) + ".txt");
    write_wave(path, build_signals(scene), scene.end());
    return path;
}

struct Run {
    int status = 0;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;
};

Run run_tool(const std::vector<std::string>& arguments) {
    std::ostringstream out;
    std::ostringstream err;
    Run run;
    run.status = prilok::run_loop_measure(arguments, out, err);
    run.out = out.str();
    run.err = err.str();

    static const std::regex figure_line(R"(([a-z0-9_]+) = (-?[0-9]+(\.[0-9]+)?))");
    std::istringstream lines(run.out);
    for (std::string line; std::getline(lines, line);) {
        std::smatch match;
        if (!std::regex_match(line, match, figure_line))
            throw Failure("output line '" + line + "' is not 'name = number'");
        run.figures[match[1]] = std::strtod(match[2].str().c_str(), nullptr);
    }
    return run;
}

Run measure(const fs::path& wave, std::vector<std::string> extra = {}) {
    std::vector<std::string> arguments = {"--wave", wave.string(), "--vdd", "1.2", "--ratio", "8"};
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    Run run = run_tool(arguments);
    if (run.status != 0) throw Failure("loop_measure failed: " + run.err);
    return run;
}

double figure(const Run& run, const std::string& name) {
    auto found = run.figures.find(name);
    if (found == run.figures.end()) throw Failure("no figure " + name);
    return found->second;
}

void expect_figure(const Run& run, const std::string& name, double expected, double tolerance) {
    expect_near(figure(run, name), expected, tolerance, name);
}

void expect_failure(const Run& run, const std::string& message) {
    expect(run.status != 0, "exit status is zero");
    expect(run.out.empty(), "figure lines printed on a failure");
    expect(run.err.find(message) != std::string::npos,
           "message lacks '" + message + "': " + run.err);
}

// Library

void test_rising_edges() {
    std::vector<double> time = {0, 1, 2, 3, 4, 5};
    std::vector<double> value = {0, 0.4, 1.0, 0.2, 0.5, 0.5};
    auto edges = prilok::rising_edges(time, value, 0.5);
    expect(edges.size() == 2, "two rising crossings");
    expect_near(edges[0], 1.0 + 0.1 / 0.6, 1e-12, "interpolated edge");
    expect_near(edges[1], 4.0, 1e-12, "edge landing on the threshold");
}

void test_gear_start() {
    std::vector<double> time = {0, 1, 2, 3, 4, 5, 6, 7, 8};
    std::vector<double> high = {0, 1, 1, 1, 1, 1, 1, 1, 1};
    std::vector<double> low = {0, 0, 1, 0, 0, 0, 0.25, 1, 1};
    std::vector<const std::vector<double>*> bits = {&high, &low};
    auto start = prilok::first_time_all_above(time, bits, 0.5, 0.0);
    expect(start.has_value(), "a start without debounce");
    expect_near(*start, 1.5, 1e-12, "glitch start without debounce");
    start = prilok::first_time_all_above(time, bits, 0.5, 1.5);
    expect(start.has_value(), "a start with debounce");
    expect_near(*start, 6 + 0.25 / 0.75, 1e-12, "start past the glitch");
    expect(!prilok::first_time_all_above(time, {&high, &high, &low}, 2.0, 0.0),
           "no start above every sample");
}

void test_pairing() {
    std::vector<double> reference = {10, 20, 30};
    std::vector<double> feedback = {10.2, 19.7, 36};
    auto errors = prilok::pair_edges(reference, feedback, 10, 0);
    expect(errors[0] && errors[1] && !errors[2], "pairs found");
    expect_near(*errors[0], 0.2, 1e-12, "late fb");
    expect_near(*errors[1], -0.3, 1e-12, "early fb");
    errors = prilok::pair_edges(reference, feedback, 10, 1);
    expect(!errors[0] && errors[1], "first fb edge skipped");
}

void test_time_average() {
    std::vector<double> time = {0, 1, 2};
    std::vector<double> value = {0, 2, 0};
    expect_near(prilok::time_average(time, value, 0.5, 1.5), 1.5, 1e-12, "trapezoid average");
    expect_near(prilok::time_average(time, value, 0.0, 2.0), 1.0, 1e-12, "whole average");
    expect_throw([&] { prilok::time_average(time, value, 1.0, 3.0); }, "window past the data");
}

void test_tracking_from_edges() {
    prilok::LoopEdges edges;
    for (int k = 0; k < 30; ++k) {
        edges.reference.push_back(k * 10 * ns);
        edges.feedback.push_back(k * 10 * ns + (k % 2 ? 3 : -1) * ps);
    }
    for (int j = 0; j < 30 * 7; ++j) edges.output.push_back(0.5 * ns + j * 10 * ns / 7);
    edges.track_start = 45 * ns;

    prilok::LoopSettings settings;
    settings.vdd = 1.2;
    settings.ratio = 7;
    settings.track_cycles = 20;
    auto figures = prilok::measure_tracking(edges, settings);
    expect_near(figures.window_start, 50 * ns, 1e-15, "window start");
    expect_near(figures.window_end, 240 * ns, 1e-15, "window end");
    expect_near(figures.limit_cycle_pp, 4 * ps, 1e-16, "peak to peak");
    expect_near(figures.phase_error_mean, 1 * ps, 1e-16, "mean");
    expect_near(figures.out_cycles_per_ref, 7.0, 1e-12, "cycles per ref");
    expect(figures.locked, "locked at 7");

    settings.ratio = 8;
    expect(!prilok::measure_tracking(edges, settings).locked, "not locked at 8");
    settings.track_cycles = 26;
    expect_throw([&] { prilok::measure_tracking(edges, settings); }, "too few edges");
}

void test_worst() {
    using prilok::LimitKind;
    expect(prilok::worst_of({12.5, 30.0}, LimitKind::maximum) == 30.0, "max, rising order");
    expect(prilok::worst_of({30.0, 12.5}, LimitKind::maximum) == 30.0, "max, falling order");
    expect(prilok::worst_of({12.5, 30.0}, LimitKind::minimum) == 12.5, "min, rising order");
    expect(prilok::worst_of({30.0, 12.5}, LimitKind::minimum) == 12.5, "min, falling order");
    expect(prilok::worst_of({2.0, -1.0, 3.0}, LimitKind::maximum) == 3.0, "max of three");
    expect(prilok::worst_of({2.0, -1.0, 3.0}, LimitKind::minimum) == -1.0, "min of three");
    expect_throw([] { prilok::worst_of({}, LimitKind::maximum); }, "no corners");
    expect_throw([] { prilok::worst_of({1.0, std::nan("")}, LimitKind::minimum); }, "nan corner");
}

void test_format() {
    expect(prilok::format_decimal(1.2) == "1.2", "1.2");
    expect(prilok::format_decimal(20.0) == "20", "20");
    expect(prilok::format_decimal(-0.0000001) == "0", "negative zero");
    expect(prilok::format_decimal(1e-5) == "0.00001", "no exponent");
    expect(prilok::format_decimal(-3.25) == "-3.25", "negative");
    expect_throw([] { prilok::format_decimal(std::nan("")); }, "nan figure");
}

void test_parse_table() {
    auto parse = [](const std::string& text) {
        std::istringstream in(text);
        return prilok::parse_wrdata(in, "table");
    };
    auto wave = parse(" time  a  \n 0 1 \n 1e-9 2\n");
    expect(wave.rows() == 2 && wave.column("a")[1] == 2.0, "small table");
    expect_throw([&] { wave.column("b"); }, "missing column");
    expect_throw([&] { parse(""); }, "empty table");
    expect_throw([&] { parse(" time a\n"); }, "header only");
    expect_throw([&] { parse(" 0 1\n 1 2\n"); }, "no header");
    expect_throw([&] { parse(" time a time b\n 0 1 0 2\n"); }, "repeated time column");
    expect_throw([&] { parse(" time a\n 0 nan\n"); }, "nan field");
    expect_throw([&] { parse(" time a\n 0 1\n\n 2 3\n"); }, "blank row");
    expect_throw([&] { parse(" time a\n 0 1\n 1 1e999\n"); }, "overflowing field");
    expect_throw([&] { parse(" a time\n 1 1\n 1 0\n"); }, "time in a later column");
    expect(parse(" time a\n 0 1\n 1 2\n 1 3\n 2 4\n").rows() == 4, "repeated time stamp");
}

// Tool on synthetic runs

void test_fb_late() {
    Scene scene;
    scene.fb_delay = [](int) { return 20 * ps; };
    Run run = measure(wave_file(scene));
    expect_figure(run, "first_phase_error_ps", 20, 0.05);
    expect_figure(run, "phase_error_mean_ps", 20, 0.05);
    expect_figure(run, "phase_error_max_abs_ps", 20, 0.05);
    expect_figure(run, "limit_cycle_pp_ps", 0, 0.05);
    expect_figure(run, "track_start_ns", 100, 1e-4);
    expect_figure(run, "window_start_ns", 102, 1e-4);
    expect_figure(run, "window_end_ns", 1092, 1e-4);
    expect_figure(run, "paired_edges", 100, 0);
    expect_figure(run, "locked", 1, 0);
}

void test_ref_late() {
    Scene scene;
    scene.ref_delay = [](int) { return 20 * ps; };
    Run run = measure(wave_file(scene));
    expect_figure(run, "first_phase_error_ps", -20, 0.05);
    expect_figure(run, "phase_error_mean_ps", -20, 0.05);
    expect_figure(run, "phase_error_max_abs_ps", 20, 0.05);
}

void test_sine_modulation() {
    Scene scene;
    scene.fb_delay = [](int k) { return 5 * ps * std::sin(2 * pi * k / 20); };
    Run run = measure(wave_file(scene));
    expect_figure(run, "limit_cycle_pp_ps", 10, 0.2);
    expect_figure(run, "phase_error_mean_ps", 0, 0.2);
    expect_figure(run, "phase_error_max_abs_ps", 5, 0.1);
}

void test_phase_window() {
    Scene scene;
    scene.fb_delay = [](int) { return 150 * ps; };
    auto path = wave_file(scene);
    expect_figure(measure(path), "locked", 0, 0);
    expect_figure(measure(path, {"--window-ps", "200"}), "locked", 1, 0);
}

void test_out_ratio() {
    Scene scene;
    Run run = measure(wave_file(scene));
    expect_figure(run, "out_cycles_per_ref", 8, 1e-9);
    expect_figure(run, "out_cycles_min", 8, 0);
    expect_figure(run, "out_cycles_max", 8, 0);
    expect_figure(run, "locked", 1, 0);
}

void test_out_half_rate() {
    Scene scene;
    scene.out_period = scene.period / 4;
    Run run = measure(wave_file(scene));
    expect_figure(run, "out_cycles_per_ref", 4, 1e-9);
    expect_figure(run, "locked", 0, 0);
}

void test_out_off_frequency() {
    Scene scene;
    scene.out_period = scene.period / 8 * 1.003;
    Run run = measure(wave_file(scene));
    double per_ref = figure(run, "out_cycles_per_ref");
    expect(per_ref < 7.99 && per_ref > 7.9, "slow out shows fewer cycles per ref");
    expect_figure(run, "out_cycles_min", 7, 0);
    expect_figure(run, "out_cycles_max", 8, 0);
    expect_figure(run, "locked", 0, 0);
}

void test_power() {
    Scene scene;
    expect_figure(measure(wave_file(scene)), "analog_power_mw", 1.2, 1e-6);

    // Heavier current before the tracking gear lies outside the window
    scene.ianalog = step_signal(99 * ns, -2 * mA, -mA, ns);
    expect_figure(measure(wave_file(scene)), "analog_power_mw", 1.2, 1e-6);

    Pwl ramp;
    ramp.add(0.0, -mA);
    ramp.add(102 * ns, -mA);
    ramp.add(1092 * ns, -3 * mA);
    scene.ianalog = ramp;
    expect_figure(measure(wave_file(scene)), "analog_power_mw", 2.4, 1e-6);
}

void test_power_sign() {
    Scene scene;
    scene.ianalog = step_signal(50 * ns, mA, mA, ns);
    expect_failure(run_tool({"--wave", wave_file(scene).string(), "--vdd", "1.2", "--ratio", "8"}),
                   "negative");
}

void test_restart_edge() {
    Scene scene;
    scene.restart_edge = true;
    scene.fb_delay = [](int) { return 20 * ps; };
    auto path = wave_file(scene);
    expect_figure(measure(path), "first_phase_error_ps", 3000, 0.05);
    expect_figure(measure(path, {"--skip-fb-edges", "1"}), "first_phase_error_ps", 20, 0.05);
}

void test_gear_glitch() {
    Scene scene;
    Pwl gear0;
    gear0.add(0.0, 0.0);
    gear0.add(50 * ns, 0.0);
    gear0.add(50.01 * ns, 1.2);
    gear0.add(50.03 * ns, 1.2);
    gear0.add(50.04 * ns, 0.0);
    gear0.add(99.95 * ns, 0.0);
    gear0.add(100.05 * ns, 1.2);
    scene.gear0 = gear0;
    Run run = measure(wave_file(scene));
    expect_figure(run, "track_start_ns", 100, 1e-4);
    expect_figure(run, "track_held", 1, 0);
}

void test_gear_drop() {
    Scene scene;
    Pwl gear0;
    gear0.add(0.0, 0.0);
    gear0.add(99.95 * ns, 0.0);
    gear0.add(100.05 * ns, 1.2);
    gear0.add(500 * ns, 1.2);
    gear0.add(500.1 * ns, 0.0);
    gear0.add(520 * ns, 0.0);
    gear0.add(520.1 * ns, 1.2);
    scene.gear0 = gear0;
    Run run = measure(wave_file(scene));
    expect_figure(run, "track_start_ns", 100, 1e-4);
    expect_figure(run, "track_held", 0, 0);
}

void test_output_lines() {
    Scene scene;
    Run run = measure(wave_file(scene));
    for (const char* name :
         {"first_phase_error_ps", "track_start_ns", "limit_cycle_pp_ps", "phase_error_mean_ps",
          "phase_error_max_abs_ps", "out_cycles_per_ref", "out_cycles_min", "out_cycles_max",
          "locked", "analog_power_mw"})
        figure(run, name);
    expect(run.err.empty(), "nothing on stderr");
}


void test_fb_early() {
    Scene scene;
    scene.fb_delay = [](int) { return -150 * ps; };
    auto path = wave_file(scene);
    Run run = measure(path);
    expect_figure(run, "phase_error_mean_ps", -150, 0.05);
    expect_figure(run, "out_cycles_per_ref", 8, 1e-9);
    expect_figure(run, "locked", 0, 0);
    expect_figure(measure(path, {"--window-ps", "200"}), "locked", 1, 0);
}

std::vector<std::string> arguments_for(const fs::path& path);

Pwl levels(const std::vector<std::pair<double, double>>& steps, double vdd) {
    Pwl signal;
    signal.add(0.0, 0.0);
    for (const auto& [time, level] : steps) {
        signal.add(time - 50 * ps, level > 0.5 ? 0.0 : vdd);
        signal.add(time + 50 * ps, level > 0.5 ? vdd : 0.0);
    }
    return signal;
}

void test_gear_sequence() {
    // Gears 00, 01, 10 and 11 in turn; only 11 starts the tracking window
    Scene scene;
    scene.gear1 = levels({{70 * ns, 1}}, scene.vdd);
    scene.gear0 = levels({{40 * ns, 1}, {70 * ns, 0}, {100 * ns, 1}}, scene.vdd);
    scene.fb_delay = [](int k) { return k < 10 ? 400 * ps : 20 * ps; };
    Run run = measure(wave_file(scene));
    expect_figure(run, "track_start_ns", 100, 1e-4);
    expect_figure(run, "window_start_ns", 102, 1e-4);
    expect_figure(run, "phase_error_max_abs_ps", 20, 0.05);
    expect_figure(run, "track_held", 1, 0);
    expect_figure(run, "locked", 1, 0);

    // A loop left in 01 or 10 never reaches the tracking gear
    scene.gear0 = levels({{40 * ns, 1}, {70 * ns, 0}}, scene.vdd);
    expect_failure(run_tool(arguments_for(wave_file(scene))), "never read 3");
}

void test_from_time() {
    Scene scene;
    scene.restart_edge = true;
    scene.fb_delay = [](int) { return 20 * ps; };
    Run run = measure(wave_file(scene), {"--from-ns", "10"});
    expect_figure(run, "first_phase_error_ps", 20, 0.05);
    expect_figure(run, "first_edge_index", 1, 0);
}

void test_correction() {
    Scene scene;
    // Latency lets the error grow for two cycles before it turns
    scene.fb_delay = [](int k) {
        if (k < 2) return (150 + 4 * k) * ps;
        return k < 7 ? (230 - 40 * k) * ps : (k % 2 ? 3 : -3) * ps;
    };
    Run run = measure(wave_file(scene), {"--correction-cycles", "10"});
    expect_figure(run, "first_phase_error_ps", 150, 0.05);
    expect_figure(run, "correction_zero_cycle", 6, 0);
    expect_figure(run, "correction_right_sign", 1, 0);
    expect_figure(run, "correction_count_ok", 1, 0);

    // An error that grows is a correction of the wrong sign
    scene.fb_delay = [](int k) { return (150 + 10 * k) * ps; };
    run = measure(wave_file(scene), {"--correction-cycles", "10"});
    expect_figure(run, "correction_zero_cycle", 11, 0);
    expect_figure(run, "correction_right_sign", 0, 0);

    // Seven output cycles a reference cycle is the wrong count
    scene.fb_delay = [](int k) { return k < 6 ? (150 - 40 * k) * ps : 0.0; };
    scene.out_period = scene.period / 7;
    run = measure(wave_file(scene), {"--correction-cycles", "10"});
    expect_figure(run, "correction_right_sign", 1, 0);
    expect_figure(run, "correction_count_ok", 0, 0);
}

void test_curve() {
    Scene scene;
    scene.fb_delay = [](int k) { return (k % 2 ? 5 : -5) * ps; };
    fs::path curve = scratch / "loop.curve";
    Run run = measure(wave_file(scene), {"--curve", curve.string()});
    std::ifstream in(curve);
    std::string header;
    std::getline(in, header);
    expect(header == "cycle phase_error_s", "curve header: " + header);
    std::size_t lines = 0;
    std::size_t cycle = 0;
    double error = 0.0;
    while (in >> cycle >> error) {
        expect(cycle == lines, "curve cycles in order");
        expect_near(error, (cycle % 2 ? 5 : -5) * ps, 0.05 * ps, "curve error");
        ++lines;
    }
    expect(lines == 110, "curve runs to the window end: " + std::to_string(lines));
    expect_figure(run, "curve_cycles", 110, 0);
}

void test_settle_cycles() {
    // A glide over the first 20 tracking cycles is left out of the window
    Scene scene;
    scene.fb_delay = [](int k) {
        if (k < 10) return 0.0;
        if (k < 30) return (30 - k) * ps;
        return (k % 2 ? 2 : -2) * ps;
    };
    auto path = wave_file(scene);
    expect_figure(measure(path, {"--track-cycles", "30"}), "limit_cycle_pp_ps", 22, 0.05);
    Run run = measure(path, {"--track-cycles", "30", "--settle-cycles", "20"});
    expect_figure(run, "limit_cycle_pp_ps", 4, 0.05);
    expect_figure(run, "window_start_ns", 302, 1e-4);
    expect_failure(run_tool({"--wave", path.string(), "--vdd", "1.2", "--ratio", "8",
                             "--track-cycles", "100", "--settle-cycles", "20"}),
                   "20 settling cycles");
}

void test_window_turn() {
    // The window opens at the first change of sign after the ramp
    Scene scene;
    scene.fb_delay = [](int k) {
        if (k < 10) return 0.0;
        if (k < 30) return (30 - k) * ps;
        return (k % 2 ? 2 : -2) * ps;
    };
    auto path = wave_file(scene);
    Run run = measure(path, {"--track-cycles", "30", "--window-start", "turn"});
    expect_figure(run, "limit_cycle_pp_ps", 4, 0.05);
    expect_figure(run, "window_start_ns", 302, 1e-4);
    expect_figure(run, "window_turn_cycle", 20, 0);
    expect_failure(run_tool({"--wave", path.string(), "--vdd", "1.2", "--ratio", "8",
                             "--window-start", "late"}),
                   "gear or turn");

    Scene one_sided;
    one_sided.fb_delay = [](int k) { return k < 10 ? 0.0 : 5 * ps; };
    expect_failure(run_tool({"--wave", wave_file(one_sided).string(), "--vdd", "1.2", "--ratio",
                             "8", "--track-cycles", "10", "--window-start", "turn"}),
                   "never changes sign");
}

void test_no_power_column() {
    Scene scene;
    scene.dropped = {"ianalog"};
    Run run = measure(wave_file(scene));
    expect(run.figures.count("analog_power_mw") == 0, "no power without ianalog");
    expect_figure(run, "locked", 1, 0);
}

void test_lock_output() {
    Scene scene;
    Run run = measure(wave_file(scene));
    expect(run.figures.count("lock_seen") == 0, "no lock figures without a lock column");

    scene.lock = levels({{500 * ns, 1}}, scene.vdd);
    run = measure(wave_file(scene));
    expect_figure(run, "lock_seen", 1, 0);
    expect_figure(run, "lock_rise_ns", 500, 1e-4);
    expect_figure(run, "lock_held", 1, 0);

    // Lock that falls again is not held
    scene.lock = levels({{500 * ns, 1}, {800 * ns, 0}, {900 * ns, 1}}, scene.vdd);
    expect_figure(measure(wave_file(scene)), "lock_held", 0, 0);

    // Lock before the tracking gear does not count
    scene.lock = levels({{50 * ns, 1}, {80 * ns, 0}}, scene.vdd);
    run = measure(wave_file(scene));
    expect_figure(run, "lock_seen", 0, 0);
    expect_figure(run, "lock_held", 0, 0);
}

// Tool failures

std::vector<std::string> arguments_for(const fs::path& path) {
    return {"--wave", path.string(), "--vdd", "1.2", "--ratio", "8"};
}

void test_missing_column() {
    Scene scene;
    scene.dropped = {"fb"};
    expect_failure(run_tool(arguments_for(wave_file(scene))), "missing column 'fb'");
}

void test_garbled_field() {
    auto path = wave_file(Scene());
    edit_lines(path, [](std::vector<std::string>& lines) {
        lines[40].replace(lines[40].find("e-"), 2, "x-");
    });
    expect_failure(run_tool(arguments_for(path)), "line 41");
}

void test_short_row() {
    auto path = wave_file(Scene());
    edit_lines(path, [](std::vector<std::string>& lines) {
        lines[60].erase(lines[60].find_last_not_of(' ') - 15);
    });
    expect_failure(run_tool(arguments_for(path)), "line 61 has 6 fields");
}

void test_time_order() {
    auto path = wave_file(Scene());
    edit_lines(path, [](std::vector<std::string>& lines) { std::swap(lines[70], lines[75]); });
    expect_failure(run_tool(arguments_for(path)), "time goes backwards");
}

void test_no_gear3() {
    Scene scene;
    scene.gear0_rise = 2 * scene.end();
    expect_failure(run_tool(arguments_for(wave_file(scene))), "never read 3");
}

void test_too_few_cycles() {
    auto path = wave_file(Scene());
    expect_figure(measure(path, {"--track-cycles", "110"}), "window_end_ns", 1192, 1e-4);
    auto arguments = arguments_for(path);
    arguments.insert(arguments.end(), {"--track-cycles", "111"});
    expect_failure(run_tool(arguments), "only 110 ref edges");
}

void test_missing_file() {
    expect_failure(run_tool(arguments_for(scratch / "absent.txt")), "cannot open");
}

void test_bad_arguments() {
    auto path = wave_file(Scene()).string();
    std::vector<std::vector<std::string>> cases = {
        {},
        {"--wave", path, "--vdd", "1.2"},
        {"--wave", path, "--ratio", "8"},
        {"--vdd", "1.2", "--ratio", "8"},
        {"--wave", path, "--vdd", "1.2", "--ratio", "9"},
        {"--wave", path, "--vdd", "1.2", "--ratio", "8x"},
        {"--wave", path, "--vdd", "-1.2", "--ratio", "8"},
        {"--wave", path, "--vdd", "1.2V", "--ratio", "8"},
        {"--wave", path, "--vdd", "1.2", "--ratio", "8", "--track-cycles", "1"},
        {"--wave", path, "--vdd", "1.2", "--ratio", "8", "--window-ps", "0"},
        {"--wave", path, "--vdd", "1.2", "--ratio", "8", "--ref-period-ns", "-10"},
        {"--wave", path, "--vdd", "1.2", "--ratio", "8", "--skip-fb-edges", "-1"},
        {"--wave", path, "--vdd", "1.2", "--ratio", "8", "--skip-fb-edges"},
        {"--wave", path, "--vdd", "1.2", "--ratio", "8", "--ratio", "7"},
        {"--wave", path, "--vdd", "1.2", "--ratio", "8", "--corner", "tt"},
        {"--wave", "--vdd", "1.2", "--ratio", "8"},
        {"--wave", path, "--vdd", "1.2", "--ratio", "8", "--from-ns", "-1"},
        {"--wave", path, "--vdd", "1.2", "--ratio", "8", "--correction-cycles", "0"},
        {"--wave", path, "--vdd", "1.2", "--ratio", "8", "--curve"},
    };
    for (const auto& arguments : cases) {
        Run run = run_tool(arguments);
        expect(run.status == 2 && run.out.empty() && run.err.find("usage:") != std::string::npos,
               "bad arguments accepted: " + std::to_string(&arguments - cases.data()));
    }
}

}  // namespace

int main() {
    const std::vector<std::pair<std::string, std::function<void()>>> tests = {
        {"rising_edges", test_rising_edges},
        {"gear_start", test_gear_start},
        {"pairing", test_pairing},
        {"time_average", test_time_average},
        {"tracking_from_edges", test_tracking_from_edges},
        {"worst", test_worst},
        {"format", test_format},
        {"parse_table", test_parse_table},
        {"fb_late", test_fb_late},
        {"ref_late", test_ref_late},
        {"sine_modulation", test_sine_modulation},
        {"phase_window", test_phase_window},
        {"out_ratio", test_out_ratio},
        {"out_half_rate", test_out_half_rate},
        {"out_off_frequency", test_out_off_frequency},
        {"power", test_power},
        {"power_sign", test_power_sign},
        {"restart_edge", test_restart_edge},
        {"gear_glitch", test_gear_glitch},
        {"gear_drop", test_gear_drop},
        {"output_lines", test_output_lines},
        {"fb_early", test_fb_early},
        {"gear_sequence", test_gear_sequence},
        {"from_time", test_from_time},
        {"correction", test_correction},
        {"curve", test_curve},
        {"settle_cycles", test_settle_cycles},
        {"window_turn", test_window_turn},
        {"no_power_column", test_no_power_column},
        {"lock_output", test_lock_output},
        {"missing_column", test_missing_column},
        {"garbled_field", test_garbled_field},
        {"short_row", test_short_row},
        {"time_order", test_time_order},
        {"no_gear3", test_no_gear3},
        {"too_few_cycles", test_too_few_cycles},
        {"missing_file", test_missing_file},
        {"bad_arguments", test_bad_arguments},
    };

    // Scratch folder
    std::string pattern = (fs::temp_directory_path() / "prilok_measure_XXXXXX").string();
    if (!mkdtemp(pattern.data())) {
        std::cerr << "test_measure: cannot make a scratch folder under "
                  << fs::temp_directory_path() << '\n';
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
