// Tests of the loop simulator, the step scenario and the comparison
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <utility>
#include <vector>

#include "prilok/compare.hpp"
#include "prilok/loop_sim.hpp"
#include "prilok/tables.hpp"

namespace fs = std::filesystem;
using namespace prilok;

namespace {

constexpr double ps = 1e-12;
constexpr double reference_period = 10e-9;
std::string scratch;

// model-test names the program it built; run by hand, the default build folder
std::string model_program() {
    const char* path = std::getenv("PRILOK_MODEL");
    return path ? path : "build/bin/prilok_model";
}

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
    } catch (const std::exception&) {
        return;
    }
    throw Failure(what + ": accepted");
}

std::string write_file(const std::string& name, const std::string& text) {
    std::string path = scratch + "/" + name;
    std::ofstream(path) << text;
    return path;
}

// Corner with a straight DCO line: 37 MHz a band, a fine step in Hz a code
CornerTables corner(double fine_step_hz = 150e3) {
    std::vector<std::vector<DcoPoint>> bands(dco_bands);
    for (int band = 0; band < dco_bands; ++band)
        for (int fine : {0, 256, 511}) {
            double frequency = 420e6 + 37e6 * band + 150e3 * 315.0 + fine_step_hz * (fine - 315.0);
            bands[static_cast<std::size_t>(band)].push_back({fine, 1.0 / frequency, 0.0});
        }
    DetectorTable detector;
    detector.offset_s = 2 * ps;
    detector.tau_s = 10 * ps;
    detector.clk_to_q_s = 60 * ps;
    detector.window_s = 0.1 * ps;
    detector.jitter_s = 0.5 * ps;
    DividerTable divider;
    divider.delay_s = 150 * ps;
    divider.restart_latency_s = 300 * ps;
    divider.jitter_s = 0.2 * ps;
    DcoNoiseTable noise;
    noise.f0_hz = 800e6;
    noise.white_c = 200.0;
    noise.flicker_c = 2e7;
    noise.kdco_hz_per_a = 1e12;
    noise.isf_rms = 0.3;
    CurrentNoiseTable current({1e3, 1e5, 1e8}, {1e-24, 5e-25, 1e-30});
    return CornerTables{"synthetic", DcoTable(std::move(bands)), detector, divider, noise, current};
}

StepStart start_at_800() {
    StepStart start;
    start.band = 9;
    start.fine = 315.0;
    start.kp = 874;
    start.ki = 17;
    start.gear_start = 0;
    start.hold_cycles = 40;
    start.gear_end = 3;
    start.cycles = 80;
    start.first_error_s = 150 * ps;
    start.ratio = 8;
    return start;
}

std::vector<CycleRecord> run_records(LoopSim& sim, long cycles) {
    std::vector<CycleRecord> records;
    sim.run(cycles, [&](const CycleRecord& record) {
        records.push_back(record);
        return true;
    });
    return records;
}

// Manual mode at ratio 8: the divider runs and the loop stays open
LoopSim& open_loop(LoopSim& sim, int band, int fine) {
    sim.reset();
    sim.run(2);
    sim.write(reg::preset_band, static_cast<unsigned>(band));
    sim.write(reg::manual_fine, static_cast<unsigned>(fine));
    sim.write(reg::ctrl, ratio_field(8) | reg::mode_manual);
    sim.run(4);
    return sim;
}

// The open loop's error moves by N T - Tref a cycle, and a fine step changes that
// slope at the edge that registers the new code. The edge after the step is
// worked by hand: the ph1 cycle in progress at the edge runs at the old frequency
// up to the edge and at the new one after it.
void test_fine_step_ramp() {
    CornerTables tables = corner();
    LoopSim sim(tables);
    open_loop(sim, 9, 300);
    auto before = run_records(sim, 6);
    sim.write(reg::manual_fine, 340);
    std::vector<CycleRecord> after{sim.last()};
    for (const auto& record : run_records(sim, 12)) after.push_back(record);

    double period_old = tables.dco.period_s(9, 300.0);
    double period_new = tables.dco.period_s(9, 340.0);
    for (std::size_t index = 1; index < before.size(); ++index) {
        expect(before[index].phase_error_s && before[index - 1].phase_error_s, "open loop lost fb");
        expect_near(*before[index].phase_error_s - *before[index - 1].phase_error_s,
                    8 * period_old - reference_period, 1e-16, "slope at fine 300");
    }

    // Edge at which the DAC takes the new code
    std::vector<CycleRecord> all = before;
    all.insert(all.end(), after.begin(), after.end());
    std::size_t change = 0;
    for (std::size_t index = 1; index < all.size(); ++index)
        if (all[index].fine == 340 && all[index - 1].fine == 300) change = index;
    expect(change > 0, "fine never moved to 340");
    expect(all[change].dco_frequency_hz > all[change - 1].dco_frequency_hz, "frequency did not rise");

    double edge = all[change].time_s;
    double ph1 = edge + *all[change].phase_error_s - tables.divider.delay_s;
    double next_ph1 = ph1 < edge ? edge + (8.0 - (edge - ph1) / period_old) * period_new
                                 : ph1 + 8.0 * period_new;
    double expected = next_ph1 + tables.divider.delay_s - all[change + 1].time_s;
    expect_near(*all[change + 1].phase_error_s, expected, 1e-16, "first edge after the step");
    for (std::size_t index = change + 2; index < all.size(); ++index)
        expect_near(*all[index].phase_error_s - *all[index - 1].phase_error_s,
                    8 * period_new - reference_period, 1e-16, "slope at fine 340");
}

void write_loop_folder(const std::string& folder, const CornerTables& tables,
                       const std::vector<int>& bands = {}) {
    fs::create_directories(folder);
    std::ofstream dco(folder + "/dco.tsv");
    dco << "band fine period_s\n";
    dco.precision(12);
    for (int band = 0; band < dco_bands; ++band)
        if (bands.empty() || std::find(bands.begin(), bands.end(), band) != bands.end())
            for (const auto& point : tables.dco.points(band))
            dco << band << ' ' << point.fine << ' ' << point.period_s << '\n';
    std::ofstream detector(folder + "/detector.tsv");
    detector << "name value\noffset_s " << tables.detector.offset_s << "\ntau_s "
             << tables.detector.tau_s << "\nclk_to_q_s " << tables.detector.clk_to_q_s
             << "\nwindow_s " << tables.detector.window_s << "\njitter_s "
             << tables.detector.jitter_s << '\n';
    std::ofstream divider(folder + "/divider.tsv");
    divider << "name value\ndelay_s " << tables.divider.delay_s << "\nrestart_latency_s "
            << tables.divider.restart_latency_s << "\njitter_s " << tables.divider.jitter_s << '\n';
}

// A DAC kick moves the edges after a fine step by the kick times the step, and leaves
// the slopes alone; the manual code starts at the reset code, so nothing kicks before
void test_fine_kick() {
    LoopTables plain = loop_tables(corner());
    LoopTables kicked = plain;
    kicked.fine_kick_s_per_code = 0.5 * ps;
    std::vector<std::vector<CycleRecord>> runs;
    for (const LoopTables* tables : {&plain, &kicked}) {
        LoopSim sim(*tables);
        open_loop(sim, 9, 256);
        auto records = run_records(sim, 4);
        sim.write(reg::manual_fine, 296);
        records.push_back(sim.last());
        for (const auto& record : run_records(sim, 6)) records.push_back(record);
        runs.push_back(records);
    }
    std::size_t change = 0;
    for (std::size_t index = 1; index < runs[0].size(); ++index)
        if (runs[0][index].fine == 296 && runs[0][index - 1].fine == 256) change = index;
    expect(change > 0 && change + 2 < runs[0].size(), "fine never moved to 296");
    // The edge paired with the change cycle feels the kick only if it comes after that edge
    std::size_t kicked_cycle = *runs[0][change].phase_error_s > 0.0 ? change : change + 1;
    for (std::size_t index = 1; index < runs[0].size(); ++index) {
        double before = *runs[1][index - 1].phase_error_s - *runs[0][index - 1].phase_error_s;
        double after = *runs[1][index].phase_error_s - *runs[0][index].phase_error_s;
        double expected = index == kicked_cycle ? -40 * 0.5 * ps : 0.0;
        expect_near(after - before, expected, 1e-16, "kick at cycle " + std::to_string(index));
    }
}

void test_kick_table() {
    std::string folder = scratch + "/kick_tables";
    write_loop_folder(folder, corner());
    expect(read_loop_tables(folder).fine_kick_s_per_code == 0.0, "kick without dac_kick.tsv");
    write_file("kick_tables/dac_kick.tsv", "# measured\nname value\nkick_s_per_code 1.5e-12\n");
    expect_near(read_loop_tables(folder).fine_kick_s_per_code, 1.5 * ps, 1e-20, "kick from the table");
    for (const char* text : {"name value\n", "name value\nkick 1e-12\n", "name value\nkick_s_per_code x\n",
                             "name value\nkick_s_per_code 1e-12\nkick_s_per_code 1e-12\n",
                             "kick_s_per_code 1e-12\n", "name value\nkick_s_per_code nan\n"}) {
        write_file("kick_tables/dac_kick.tsv", text);
        expect_throw([&] { read_loop_tables(folder); }, std::string("garbled kick table: ") + text);
    }
}

// Early exactly when fb_clk comes less than the offset after the reference edge
void test_detector_sign() {
    CornerTables tables = corner();
    LoopSim sim(tables);
    open_loop(sim, 9, 200);
    int checked = 0;
    for (const auto& record : run_records(sim, 300)) {
        if (!record.phase_error_s) continue;
        double error = *record.phase_error_s;
        if (std::fabs(error - tables.detector.offset_s) < 1 * ps || std::fabs(error) > 4e-9) continue;
        expect(record.early == (error < tables.detector.offset_s),
               "early wrong at a phase error of " + std::to_string(error / ps) + " ps");
        expect(!record.metastable, "decision far from the edge marked metastable");
        ++checked;
    }
    expect(checked > 100, "too few decisions checked: " + std::to_string(checked));
}

// Divide ratio from div_sel and the true frequency in the record
void test_ratio_and_frequency() {
    CornerTables tables = corner();
    LoopSim sim(tables);
    open_loop(sim, 9, 315);
    auto records = run_records(sim, 4);
    expect(records.back().div_sel == ratio_field(8), "div_sel is not ratio 8");
    expect_near(records.back().dco_frequency_hz, tables.dco.frequency_hz(9, 315.0), 1.0,
                "DCO frequency");
    expect_near(*records[3].phase_error_s - *records[2].phase_error_s,
                8.0 / tables.dco.frequency_hz(9, 315.0) - reference_period, 1e-16, "ratio 8 slope");
}

// The step starts at its first error and closes on it, in the right direction
void test_step_start() {
    CornerTables tables = corner();
    StepStart start = start_at_800();
    Curve curve = run_step(loop_tables(tables), start);
    expect(curve.size() == static_cast<std::size_t>(start.cycles), "a cycle lost its fb edge");
    expect(curve.front().cycle == 0, "curve does not start at cycle 0");
    expect_near(curve.front().phase_error_s, start.first_error_s, 0.01 * ps, "first error");
    long crossing = -1;
    for (const auto& point : curve)
        if (point.phase_error_s < 0.0) {
            crossing = point.cycle;
            break;
        }
    expect(crossing > 0 && crossing < 20, "the 64x gear did not cross zero within 20 cycles");
}

// Noise and seeds: equal seeds repeat, other seeds differ
void test_seeds() {
    CornerTables tables = corner();
    auto errors = [&](std::uint64_t seed) {
        SimOptions options;
        options.seed = seed;
        options.jitter = sim_jitter(tables, 8);
        LoopSim sim(tables, options);
        open_loop(sim, 9, 300);
        std::vector<double> values;
        for (const auto& record : run_records(sim, 20))
            values.push_back(record.phase_error_s.value_or(0.0));
        return values;
    };
    expect(errors(3) == errors(3), "one seed gave two answers");
    expect(errors(3) != errors(4), "two seeds gave one answer");
}

// Increments of the open loop's error carry the drawn noise: white frequency noise adds
// c T a cycle, and a fast Lorentzian term of rms y adds (y T)^2
void test_noise_levels() {
    CornerTables tables = corner();
    auto increment_variance = [&](const SimJitter& jitter) {
        double sum = 0.0, squares = 0.0;
        long count = 0;
        for (std::uint64_t seed = 1; seed <= 5; ++seed) {
            SimOptions options;
            options.seed = seed;
            options.jitter = jitter;
            LoopSim sim(tables, options);
            open_loop(sim, 9, 315);
            auto records = run_records(sim, 2000);
            for (std::size_t index = 1; index < records.size(); ++index) {
                double step = *records[index].phase_error_s - *records[index - 1].phase_error_s;
                // The open loop slips, so the pairing wraps by a whole period now and then
                if (std::fabs(step) > 0.5 * reference_period) continue;
                sum += step;
                squares += step * step;
                ++count;
            }
        }
        double mean = sum / count;
        return squares / count - mean * mean;
    };

    SimJitter white;
    white.dco_white_s2_per_s = 1e-16;
    expect_near(increment_variance(white) / (1e-16 * reference_period), 1.0, 0.1, "white noise");

    SimJitter pole;
    pole.dco_frequency.push_back({1e6, 1e-4});
    double expected = 1e-4 * reference_period * 1e-4 * reference_period;
    expect_near(increment_variance(pole) / expected, 1.0, 0.2, "Lorentzian term");
}

// Normal mode from reset, no noise: lock within the cycle limit, and the DCO then runs
// at N x 100 MHz on average over the next 64 cycles
void test_lock_from_reset() {
    CornerTables tables = corner();
    for (int ratio : {6, 8}) {
        LoopSim sim(tables);
        sim.reset();
        sim.run(2);
        if (ratio != 8) sim.write(reg::ctrl, ratio_field(ratio) | reg::restart);
        bool locked = false;
        sim.run(3000, [&](const CycleRecord& record) {
            locked = record.lock;
            return !locked;
        });
        expect(locked, "no lock at ratio " + std::to_string(ratio));
        double sum = 0.0;
        for (const auto& record : run_records(sim, 64)) sum += record.dco_frequency_hz;
        expect_near(sum / 64, ratio * 100e6, 100e3, "frequency at lock, ratio " + std::to_string(ratio));
    }
}

void test_compare_identical() {
    Curve curve = run_step(loop_tables(corner()), start_at_800());
    Comparison result = compare_curves(curve, curve);
    expect(result.step_error_pct == 0.0, "identical curves differ");
}

// A DCO gain off by two, either way, must read about 50% and fail the 20% row
void test_compare_gain_off() {
    StepStart start = start_at_800();
    Curve transistor = run_step(loop_tables(corner(150e3)), start);
    for (double fine_step : {300e3, 75e3}) {
        Curve model = run_step(loop_tables(corner(fine_step)), start);
        Comparison result = compare_curves(transistor, model);
        std::cout << "      fine step " << fine_step * 1e-3 << " kHz against 150 kHz: step_error_pct "
                  << result.step_error_pct << '\n';
        expect(result.step_error_pct > 20.0, "gain off by two passes 20%");
        expect(result.step_error_pct > 35.0 && result.step_error_pct < 70.0,
               "gain off by two should read about 50%");
    }
}

// Straight ramps: a curve twice as steep reaches zero halfway, 50% away from the other;
// between cycles the crossing is interpolated
void test_compare_known() {
    auto ramp = [](double slope) {
        Curve curve;
        for (long cycle = 0; cycle <= 15; ++cycle) curve.push_back({cycle, 150 * ps - slope * cycle});
        return curve;
    };
    Comparison half = compare_curves(ramp(15 * ps), ramp(30 * ps));
    expect_near(half.step_error_pct, 50.0, 1e-9, "twice as steep");
    expect_near(half.window_end, 5.0, 1e-9, "window end at the crossing");
    Comparison between = compare_curves(ramp(15 * ps), ramp(40 * ps));
    expect_near(between.window_end, 3.75, 1e-9, "crossing between cycles");
    expect_near(between.step_error_pct, 62.5, 1e-9, "difference at the crossing");
    Comparison slower = compare_curves(ramp(30 * ps), ramp(15 * ps));
    expect_near(slower.step_error_pct, 50.0, 1e-9, "half as steep");
}

void test_curve_files() {
    Curve curve = {{0, 150 * ps}, {1, 120 * ps}, {2, -3 * ps}};
    std::string path = scratch + "/curve.tsv";
    write_curve(path, curve);
    Curve back = read_curve(path);
    expect(back.size() == 3 && back[2].cycle == 2, "curve did not survive a round trip");
    expect_near(back[1].phase_error_s, 120 * ps, 1e-20, "curve value");
}

void test_bad_curves() {
    const std::vector<std::string> texts = {
        "",
        "# comment only\n",
        "cycle phase_error_s\n",
        "cycle error\n0 1e-10\n",
        "cycle phase_error_s\n0 1e-10 3\n",
        "cycle phase_error_s\n0 abc\n",
        "cycle phase_error_s\n0 nan\n",
        "cycle phase_error_s\n0 inf\n",
        "cycle phase_error_s\n0.5 1e-10\n",
        "cycle phase_error_s\n1 1e-10\n0 2e-10\n",
        "cycle phase_error_s\n0 1e-10x\n",
    };
    for (std::size_t index = 0; index < texts.size(); ++index) {
        std::string path = write_file("bad_curve_" + std::to_string(index), texts[index]);
        expect_throw([&] { read_curve(path); }, "garbled curve " + std::to_string(index));
    }
    expect_throw([] { read_curve(scratch + "/no_such_curve"); }, "missing curve");

    // Curves that cannot be compared
    Curve good = {{0, 150 * ps}, {1, 100 * ps}, {2, -10 * ps}};
    Curve late = {{1, 150 * ps}, {2, 100 * ps}};
    Curve gap = {{0, 150 * ps}, {2, -10 * ps}};
    Curve zero = {{0, 0.0}, {1, 0.0}};
    expect_throw([&] { compare_curves(good, late); }, "curves from other cycles");
    expect_throw([&] { compare_curves(good, gap); }, "gap in the recovery");
    expect_throw([&] { compare_curves(zero, zero); }, "zero step");
    expect_throw([&] { compare_curves(good, Curve{}); }, "empty curve");
}

const char* good_start =
    "name value\nband 9\nfine 315.25\nkp 874\nki 17\ngear_start 0\nhold_cycles 40\n"
    "gear_end 3\ngear16_cycles 0\ngear4_cycles 0\ncycles 80\nfirst_error_s 150e-12\nratio 8\n";

void test_start_file() {
    StepStart start = read_step_start(write_file("start.tsv", good_start));
    expect(start.band == 9 && start.kp == 874 && start.cycles == 80 && start.ratio == 8,
           "start fields");
    expect_near(start.fine, 315.25, 1e-12, "start fine");
    expect_near(start.first_error_s, 150 * ps, 1e-20, "start first error");
}

void test_bad_starts() {
    std::string good = good_start;
    auto without = [&](const std::string& row) {
        std::string text = good;
        auto at = text.find(row);
        return text.erase(at, text.find('\n', at) + 1 - at);
    };
    const std::vector<std::string> texts = {
        "",
        "band 9\n",
        without("kp 874"),
        without("first_error_s 150e-12"),
        good + "kp 900\n",
        good + "colour 3\n",
        good + "extra\n",
        good + "gain 1 2\n",
        std::string(good).replace(good.find("ratio 8"), 7, "ratio 9"),
        std::string(good).replace(good.find("band 9"), 6, "band x"),
        std::string(good).replace(good.find("band 9"), 6, "band 9.5"),
        std::string(good).replace(good.find("fine 315.25"), 11, "fine nan"),
        std::string(good).replace(good.find("fine 315.25"), 11, "fine 600"),
        std::string(good).replace(good.find("hold_cycles 40"), 14, "hold_cycles 90"),
        std::string(good).replace(good.find("first_error_s 150e-12"), 21, "first_error_s 0"),
        std::string(good).replace(good.find("gear_end 3"), 10, "gear_end 4"),
        without("gear4_cycles 0"),
        std::string(good).replace(good.find("gear16_cycles 0"), 15, "gear16_cycles -1"),
        std::string(good).replace(good.find("gear_end 3"), 10, "gear_end 2")
            .replace(good.find("gear16_cycles 0"), 15, "gear16_cycles 5"),
    };
    for (std::size_t index = 0; index < texts.size(); ++index) {
        std::string path = write_file("bad_start_" + std::to_string(index), texts[index]);
        expect_throw([&] { read_step_start(path); }, "garbled start " + std::to_string(index));
    }
    expect_throw([] { read_step_start(scratch + "/no_such_start"); }, "missing start");
}

// The step reads only the DCO, detector and divider tables, and each of them must be there
void test_step_tables() {
    std::string folder = scratch + "/step_tables";
    write_loop_folder(folder, corner());
    Curve from_files = run_step(read_loop_tables(folder), start_at_800());
    Curve direct = run_step(loop_tables(corner()), start_at_800());
    expect(from_files.size() == direct.size(), "step from files differs in length");
    for (std::size_t index = 0; index < direct.size(); ++index)
        expect_near(from_files[index].phase_error_s, direct[index].phase_error_s, 0.01 * ps,
                    "step from files at cycle " + std::to_string(index));
    for (const char* name : {"dco.tsv", "detector.tsv", "divider.tsv"}) {
        std::string partial = scratch + "/without_" + name;
        write_loop_folder(partial, corner());
        fs::remove(partial + "/" + name);
        expect_throw([&] { read_loop_tables(partial); }, std::string("folder without ") + name);
    }
}

// Runs the model program, keeping its stdout and the first line of its stderr
int run_program(const std::string& command, std::string& output, std::string& error) {
    std::string program = model_program();
    expect(fs::exists(program), program + " is not built");
    int status = std::system((program + " " + command + " > " + scratch + "/out.txt 2> " +
                              scratch + "/err.txt")
                                 .c_str());
    std::ifstream out_file(scratch + "/out.txt");
    output.assign(std::istreambuf_iterator<char>(out_file), std::istreambuf_iterator<char>());
    std::ifstream error_file(scratch + "/err.txt");
    error.clear();
    std::getline(error_file, error);
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// A DCO table of the preset band alone serves the step, gives the whole table's curve,
// and is refused by every command that can change band
void test_partial_dco_table() {
    std::string folder = scratch + "/band_9";
    write_loop_folder(folder, corner(), {9});
    write_file("band_9/dco_noise.tsv",
               "name value\nf0_hz 800e6\nwhite_c 200\nflicker_c 2e7\nkdco_hz_per_a 1e12\nisf_rms 0.3\n");
    write_file("band_9/idco_noise.tsv", "freq_hz s_a2_per_hz\n1e3 1e-24\n1e5 5e-25\n1e8 1e-30\n");
    expect_throw([&] { read_loop_tables(folder); }, "one band read as a whole table");

    LoopTables partial = read_loop_tables(folder, DcoBands::listed);
    expect(partial.dco.has_band(9) && !partial.dco.has_band(8), "bands of the partial table");
    Curve alone = run_step(partial, start_at_800());
    Curve whole = run_step(loop_tables(corner()), start_at_800());
    expect(alone.size() == whole.size() && alone.size() > 40, "partial step length");
    for (std::size_t index = 0; index < whole.size(); ++index)
        expect_near(alone[index].phase_error_s, whole[index].phase_error_s, 0.01 * ps,
                    "partial step at cycle " + std::to_string(index));

    std::string start = write_file("band_9_start.tsv", "name value\nband 9\nfine 315\nkp 874\n"
                                   "ki 17\ngear_start 0\nhold_cycles 40\ngear_end 3\n"
                                   "gear16_cycles 0\ngear4_cycles 0\ncycles 80\n"
                                   "first_error_s 150e-12\nratio 8\n");
    std::string output, error;
    int status = run_program("step --tables " + folder + " --start " + start + " --out " +
                                 scratch + "/band_9.curve",
                             output, error);
    expect(status == 0 && output.find("model_first_error_ps = ") != std::string::npos,
           "step on one band: " + error);
    for (const std::string& command : {"budget --tables " + folder + " --ratio 8",
                                       "lock --tables " + folder + " --ratio 8 --seeds 1",
                                       "relock --tables " + folder + " --from 6 --to 8 --seeds 1"}) {
        status = run_program(command, output, error);
        expect(status == 1 && error.find("dco.tsv") != std::string::npos &&
                   error.find("band 0 ") != std::string::npos,
               "'" + command + "' on one band: " + error);
    }

    // The start's band must be in the table
    std::string other = scratch + "/band_10";
    write_loop_folder(other, corner(), {10, 11});
    expect_throw([&] { run_step(read_loop_tables(other, DcoBands::listed), start_at_800()); },
                 "step outside the table's bands");
    status = run_program("step --tables " + other + " --start " + start + " --out " + scratch +
                             "/band_10.curve",
                         output, error);
    expect(status == 1 && error.find("band 9") != std::string::npos,
           "step without its band: " + error);
}

// Without a detector jitter fixed point the budget still gives its figures, as bounds
void test_budget_bound() {
    std::string program = model_program();
    expect(fs::exists(program), program + " is not built");
    std::string folder = scratch + "/noisy_tables";
    write_loop_folder(folder, corner());
    write_file("noisy_tables/dco_noise.tsv",
               "name value\nf0_hz 800e6\nwhite_c 1e6\nflicker_c 1e12\nkdco_hz_per_a 1e12\nisf_rms 0.3\n");
    write_file("noisy_tables/idco_noise.tsv",
               "freq_hz s_a2_per_hz\n1e3 1e-20\n1e6 1e-20\n1e8 1e-20\n");
    int status = std::system((program + " budget --tables " + folder + " --ratio 8 > " + scratch +
                              "/budget.txt 2> " + scratch + "/budget_error.txt")
                                 .c_str());
    std::ifstream output(scratch + "/budget.txt");
    std::string text((std::istreambuf_iterator<char>(output)), std::istreambuf_iterator<char>());
    expect(WIFEXITED(status) && WEXITSTATUS(status) == 0, "budget without a fixed point failed");
    expect(text.find("# no detector jitter fixed point below 1000 ps") != std::string::npos,
           "no bound comment: " + text);
    expect(text.find("\njitter_rms_ps = 1000\n") != std::string::npos, "no jitter bound: " + text);
    expect(text.find("\nbandwidth_mhz = ") != std::string::npos, "no bandwidth: " + text);
    expect(text.find("jitter_ring_ps") == std::string::npos, "sources listed at the bound");
}

// The program turns every error into exit status 1 and one stderr line
void test_program_errors() {
    std::string program = model_program();
    expect(fs::exists(program), program + " is not built");
    std::string curve = scratch + "/curve_ok.tsv";
    write_curve(curve, {{0, 150 * ps}, {1, -10 * ps}});
    std::string garbled = write_file("garbled_curve.tsv", "cycle phase_error_s\n0 abc\n");
    const std::vector<std::string> commands = {
        "",
        "nonsense",
        "compare --transistor " + scratch + "/no_such_curve --model " + curve,
        "compare --transistor " + garbled + " --model " + curve,
        "compare --transistor " + curve,
        "step --tables " + scratch + "/no_tables --start " + scratch + "/start.tsv --out " +
            scratch + "/out.tsv",
        "lock --tables " + scratch + "/no_tables --ratio 8 --seeds 1",
        "lock --tables " + scratch + "/no_tables --ratio 9 --seeds 1",
        "budget --tables " + scratch + "/no_tables --ratio 8",
        "relock --tables " + scratch + "/no_tables --from 6 --to 6 --seeds 1",
    };
    for (const auto& command : commands) {
        std::string error_path = scratch + "/stderr.txt";
        int status = std::system((program + " " + command + " > /dev/null 2> " + error_path).c_str());
        std::ifstream error_file(error_path);
        std::string first_line;
        std::getline(error_file, first_line);
        expect(WIFEXITED(status) && WEXITSTATUS(status) == 1, "exit status for '" + command + "'");
        expect(first_line.rfind("prilok_model: error: ", 0) == 0, "message for '" + command + "'");
    }
    int status = std::system((program + " compare --transistor " + curve + " --model " + curve +
                              " > " + scratch + "/stdout.txt")
                                 .c_str());
    std::ifstream output(scratch + "/stdout.txt");
    std::string text((std::istreambuf_iterator<char>(output)), std::istreambuf_iterator<char>());
    expect(WIFEXITED(status) && WEXITSTATUS(status) == 0, "compare of one curve failed");
    expect(text.find("step_error_pct = 0\n") != std::string::npos, "compare output: " + text);
}

}  // namespace

int main() {
    const std::vector<std::pair<std::string, std::function<void()>>> tests = {
        {"fine_step_ramp", test_fine_step_ramp},
        {"fine_kick", test_fine_kick},
        {"kick_table", test_kick_table},
        {"detector_sign", test_detector_sign},
        {"ratio_and_frequency", test_ratio_and_frequency},
        {"step_start", test_step_start},
        {"step_tables", test_step_tables},
        {"partial_dco_table", test_partial_dco_table},
        {"seeds", test_seeds},
        {"lock_from_reset", test_lock_from_reset},
        {"noise_levels", test_noise_levels},
        {"compare_identical", test_compare_identical},
        {"compare_gain_off", test_compare_gain_off},
        {"compare_known", test_compare_known},
        {"curve_files", test_curve_files},
        {"bad_curves", test_bad_curves},
        {"start_file", test_start_file},
        {"bad_starts", test_bad_starts},
        {"program_errors", test_program_errors},
        {"budget_bound", test_budget_bound},
    };

    // Scratch folder
    std::string pattern = (fs::temp_directory_path() / "prilok_sim_XXXXXX").string();
    if (!mkdtemp(pattern.data())) {
        std::cerr << "test_sim: cannot make a scratch folder under " << fs::temp_directory_path()
                  << '\n';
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
