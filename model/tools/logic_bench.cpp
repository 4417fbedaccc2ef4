// Self-checking logic bench: the Verilated logic closes its loops around the model
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <ctime>
#include <deque>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <optional>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "prilok/loop_sim.hpp"

using namespace prilok;

namespace {

// Limits of the checks
constexpr long lock_limit_cycles = 1000;         // 10 us from reset release
constexpr long lock_hold_cycles = 256;           // lock must then hold this long
constexpr long slow_lock_cycles = 3000;          // where a case judges lock, not its time
constexpr double lock_frequency_error_hz = 100e3;
constexpr long frequency_window_cycles = 128;    // two lock windows
constexpr double limit_cycle_pp_s = 30e-12;
constexpr long limit_cycle_cycles = 100;
constexpr double drift_relative = 0.016;         // fast, 1.14 V, 105 C at a fixed code
constexpr long drift_ramp_cycles = 100000;       // -40 to 105 C in 1 ms
constexpr long drift_settle_cycles = 5000;
constexpr double step_hz = 5e6;
constexpr long lol_limit_cycles = 1000;
constexpr long restart_limit_cycles = 16000;     // four searches, calibrations and acquisitions
constexpr long stop_limit_cycles = 2000;
constexpr long gears_limit_cycles = 1000;
constexpr int seeds = 100;

// Sequencer states (STATUS[11:8])
constexpr unsigned state_power_up = 1, state_search = 2, state_calibrate = 3, state_close = 5,
                   state_locked = 7, state_stopped = 9;

// Error codes and refused-write codes (ERROR[3:0], ERROR[7:4])
constexpr unsigned error_band_end = 1;
constexpr unsigned refused_ratio = 1, refused_mode = 2, refused_band = 3, refused_ratio_write = 4;

constexpr unsigned status_lock = 1u << 0, status_lol = 1u << 1, status_cal_err = 1u << 2;

double ps(double seconds) { return seconds * 1e12; }
double us(double seconds) { return seconds * 1e6; }

std::string fixed(double value, int digits = 2) {
    std::ostringstream text;
    text.setf(std::ios::fixed);
    text.precision(digits);
    text << value;
    return text.str();
}

int ratio_of_field(unsigned field) { return 6 + static_cast<int>(field & 3u); }

// Table folders listed by the generator
struct Table {
    std::string name;
    std::string kind;
    std::string corner;
    int ratio = 0;
    double position = 0.0;
    CornerTables tables;
};

std::vector<Table> read_cases(const std::string& folder) {
    std::string path = folder + "/cases.tsv";
    std::ifstream file(path);
    if (!file) throw SimError(path + ": cannot open");
    std::vector<Table> tables;
    bool header = false;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (!line.empty() && line[0] == '#') continue;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        std::string where = path + ":" + std::to_string(number);
        if (!header) {
            if (fields != std::vector<std::string>{"folder", "kind", "corner", "ratio", "position"})
                throw SimError(where + ": columns must be 'folder kind corner ratio position'");
            header = true;
            continue;
        }
        if (fields.size() != 5) throw SimError(where + ": expected 5 fields");
        std::size_t used = 0;
        int ratio = std::stoi(fields[3], &used);
        if (used != fields[3].size()) throw SimError(where + ": bad ratio");
        double position = std::stod(fields[4], &used);
        if (used != fields[4].size()) throw SimError(where + ": bad position");
        tables.push_back({fields[0], fields[1], fields[2], ratio, position,
                          read_corner_tables(folder + "/" + fields[0])});
    }
    if (!header) throw SimError(path + ": no column names");
    return tables;
}

// Check bookkeeping, one line a failed check
class Bench {
public:
    void group(const std::string& name) {
        finish_group();
        group_ = name;
        group_checks_ = group_failures_ = 0;
        group_start_ = std::clock();
    }

    void check(const std::string& name, bool passed, const std::string& detail = {}) {
        ++checks_;
        ++group_checks_;
        if (!passed) {
            ++failures_;
            ++group_failures_;
            std::cout << "# fail: " << group_ << ": " << name;
            if (!detail.empty()) std::cout << ": " << detail;
            std::cout << "\n";
        }
    }

    void note(const std::string& text) { std::cout << "# " << group_ << ": " << text << "\n"; }

    void finish_group() {
        if (group_.empty()) return;
        double cpu = static_cast<double>(std::clock() - group_start_) / CLOCKS_PER_SEC;
        std::cout << "# " << group_ << ": " << group_checks_ << " checks, " << group_failures_
                  << " failed, " << fixed(cpu, 1) << " s CPU\n";
        group_.clear();
    }

    int checks() const { return checks_; }
    int failures() const { return failures_; }

private:
    std::string group_;
    int checks_ = 0;
    int failures_ = 0;
    int group_checks_ = 0;
    int group_failures_ = 0;
    std::clock_t group_start_ = 0;
};

// What a run showed, cycle by cycle
struct Watch {
    double release_s = 0.0;
    std::deque<double> frequencies;
    double frequency_sum = 0.0;
    int window_ratio = 0;

    std::optional<double> lock_time_s;   // first lock since the watch began, from release
    double worst_lock_error_hz = 0.0;    // windowed DCO frequency against N x 100 MHz while locked
    long judged_cycles = 0;
    bool closed_seen = false;
    bool lol_seen = false;
    long searches_after_close = 0;
    bool band_changed_while_locked = false;
    bool cal_err_seen = false;
    bool div_sel_rule_broken = false;
    std::string div_sel_detail;
    std::string bypass_detail;
    unsigned last_state = 0;
    std::optional<CycleRecord> previous;

    // Phase error over the first tracking-gear cycles
    std::vector<double> tracking_phase;
    bool tracking_seen = false;

    // Phase amplitude over each window that ended in a shift
    std::deque<double> recent_phase;
    struct Shift {
        unsigned from_gear = 0;
        double amplitude_s = 0.0;
    };
    std::vector<Shift> shifts;

    void observe(const CycleRecord& record) {
        int ratio = ratio_of_field(record.div_sel);
        if (ratio != window_ratio) {
            frequencies.clear();
            frequency_sum = 0.0;
            window_ratio = ratio;
        }
        frequencies.push_back(record.dco_frequency_hz);
        frequency_sum += record.dco_frequency_hz;
        if (static_cast<long>(frequencies.size()) > frequency_window_cycles) {
            frequency_sum -= frequencies.front();
            frequencies.pop_front();
        }

        if (record.lock) {
            if (!lock_time_s) lock_time_s = record.time_s - release_s;
            if (static_cast<long>(frequencies.size()) == frequency_window_cycles) {
                double mean = frequency_sum / static_cast<double>(frequencies.size());
                worst_lock_error_hz =
                    std::max(worst_lock_error_hz, std::fabs(mean - ratio * reference_hz));
                ++judged_cycles;
            }
        }
        if (record.lol) lol_seen = true;
        if (record.cal_err) cal_err_seen = true;
        if ((record.status >> 5) & 1u) closed_seen = true;
        if (closed_seen && record.sequencer == state_search && last_state != state_search)
            ++searches_after_close;

        // Filter bypassed from power-up to the close, and in the loop while closed
        bool closed = (record.status >> 5) & 1u;
        bool opening = record.sequencer >= state_power_up && record.sequencer <= state_close;
        bool bypass_wrong = (closed && record.filter_bypass) || (!closed && opening && !record.filter_bypass) ||
                            record.filter_bypass != static_cast<bool>((record.status >> 7) & 1u);
        if (bypass_wrong && bypass_detail.empty())
            bypass_detail = "filter_bypass " + std::to_string(record.filter_bypass) + " in state " +
                            std::to_string(record.sequencer) + ", closed " + std::to_string(closed) +
                            ", STATUS[7] " + std::to_string((record.status >> 7) & 1u) + " at cycle " +
                            std::to_string(record.cycle);

        if (previous) {
            if (previous->lock && record.band != previous->band) band_changed_while_locked = true;
            if (record.div_sel != previous->div_sel && !(previous->div_rst && record.div_rst) &&
                !div_sel_rule_broken) {
                div_sel_rule_broken = true;
                div_sel_detail = "div_sel moved from " + std::to_string(previous->div_sel) + " to " +
                                 std::to_string(record.div_sel) + " at cycle " +
                                 std::to_string(record.cycle) + " without div_rst held";
            }
            if (record.gear != previous->gear && record.gear == previous->gear + 1) {
                // The whole window before the shift
                std::size_t window = previous->gear < 2 ? 32 : 64;
                double amplitude = 0.0;
                for (std::size_t index = recent_phase.size() > window ? recent_phase.size() - window : 0;
                     index < recent_phase.size(); ++index)
                    amplitude = std::max(amplitude, std::fabs(recent_phase[index]));
                shifts.push_back({previous->gear, amplitude});
            }
        }

        if (record.phase_error_s) {
            recent_phase.push_back(*record.phase_error_s);
            if (recent_phase.size() > 64) recent_phase.pop_front();
        }
        if (record.gear != (previous ? previous->gear : record.gear) || record.div_rst)
            recent_phase.clear();

        if (record.gear == 3 && ((record.status >> 5) & 1u)) {
            tracking_seen = true;
            if (static_cast<long>(tracking_phase.size()) < limit_cycle_cycles && record.phase_error_s)
                tracking_phase.push_back(*record.phase_error_s);
        }
        last_state = record.sequencer;
        previous = record;
    }

    double tracking_peak_to_peak_s() const {
        auto [low, high] = std::minmax_element(tracking_phase.begin(), tracking_phase.end());
        return *high - *low;
    }
};

// The bench's loop runs
class Runner {
public:
    explicit Runner(const std::vector<Table>& tables) : tables_(tables) {}

    const Table& corner(const std::string& name) const {
        for (const auto& table : tables_)
            if (table.kind == "corner" && table.corner == name) return table;
        throw SimError("no corner table for " + name);
    }

    // The budget's random jitter of the table's own corner at the ratio
    const SimJitter& jitter(const Table& table, int ratio) {
        auto key = std::make_pair(table.corner, ratio);
        auto found = jitter_.find(key);
        if (found == jitter_.end())
            found = jitter_.emplace(key, sim_jitter(corner(table.corner).tables, ratio)).first;
        return found->second;
    }

    struct Start {
        std::uint64_t seed = 1;
        int ratio = 8;
        std::function<double(double)> offset;
        double phase = -1.0;
    };

    // Normal mode from reset at a ratio; the reset ratio is 8, another is written as
    // soon as the logic takes writes
    std::unique_ptr<LoopSim> normal(const Table& table, const Start& start, Watch& watch,
                                    bool random_jitter = true) {
        SimOptions options;
        options.seed = start.seed;
        if (random_jitter) options.jitter = jitter(table, start.ratio);
        options.frequency_offset = start.offset;
        options.initial_dco_phase = start.phase;
        auto sim = std::make_unique<LoopSim>(table.tables, options);
        sim->reset();
        watch.release_s = sim->reset_release_s();
        sim->run(2);
        if (start.ratio != 8) {
            sim->write(reg::ctrl, ratio_field(start.ratio) | reg::mode_normal | reg::restart);
            if (sim->read(reg::status) & reg::status_refused)
                throw SimError("the ratio write after reset was refused");
        }
        return sim;
    }

private:
    const std::vector<Table>& tables_;
    std::map<std::pair<std::string, int>, SimJitter> jitter_;
};

// Runs until lock (true) or the limit
bool run_to_lock(LoopSim& sim, Watch& watch, long limit) {
    bool locked = false;
    sim.run(limit, [&](const CycleRecord& record) {
        watch.observe(record);
        locked = record.lock;
        return !locked;
    });
    return locked;
}

// Lock must then hold without loss of lock; returns the cycles it held
long hold_lock(LoopSim& sim, Watch& watch, long cycles) {
    long held = 0;
    bool holding = true;
    sim.run(cycles, [&](const CycleRecord& record) {
        watch.observe(record);
        if (holding && record.lock && !record.lol)
            ++held;
        else
            holding = false;
        return true;
    });
    return held;
}

std::string where(const LoopSim& sim) {
    const CycleRecord& last = sim.last();
    return "state " + std::to_string(last.sequencer) + ", band " + std::to_string(last.band) +
           ", fine " + std::to_string(last.fine) + ", gear " + std::to_string(last.gear) +
           ", cal_err " + std::to_string(last.cal_err) + " at " + fixed(us(last.time_s), 2) + " us";
}

double band_step_hz(const DcoTable& dco, int ratio) {
    double target = ratio * reference_hz;
    for (int band = 0; band + 1 < dco_bands; ++band) {
        double low = dco.frequency_hz(band, 256), high = dco.frequency_hz(band + 1, 256);
        if (low <= target && target < high) return high - low;
    }
    throw SimError("no pair of band mid-codes brackets " + fixed(target / 1e6, 1) + " MHz");
}

// Band and integrator code that the logic would choose for the target
struct Acquisition {
    int band = 0;
    double fine = 0.0;
    unsigned kp = 0;
    unsigned ki = 0;
};

Acquisition acquisition(const DcoTable& dco, int ratio) {
    OperatingPoint point = find_operating_point(dco, ratio);
    auto count = [&](double fine) { return 2.0 * dco.frequency_hz(point.band, fine) / 6.0 * 640e-9; };
    double difference = std::round(count(480) - count(32));
    if (!(difference > 0)) throw SimError("calibration count difference is not positive");
    return {point.band, point.fine,
            static_cast<unsigned>(std::lround(tracking_kp_time[ratio - 6] * ratio / difference)),
            static_cast<unsigned>(std::lround(tracking_ki_time[ratio - 6] * ratio / (10.0 * difference)))};
}

// Band and fine read at lock are a code that meets the target inside the guards
std::string lock_code_problem(LoopSim& sim, int ratio) {
    unsigned band = sim.read(reg::band) & 31u;
    unsigned fine = sim.read(reg::fine) & 511u;
    const DcoTable& dco = sim.tables().dco;
    double target = ratio * reference_hz;
    std::string code = "band " + std::to_string(band) + " fine " + std::to_string(fine);
    if (band != sim.last().band) return code + " but the DAC holds band " + std::to_string(sim.last().band);
    if (fine < 8 || fine > 503) return code + " is inside the fine guard";
    double frequency = dco.frequency_hz(static_cast<int>(band), fine);
    if (std::fabs(frequency - target) > 0.005 * target)
        return code + " gives " + fixed(frequency / 1e6, 2) + " MHz against " +
               fixed(target / 1e6, 0) + " MHz";
    return {};
}

// Cases

void cold_start(Bench& bench, Runner& runner, const Table& table) {
    for (int ratio : {6, 7, 8}) {
        std::string name = table.corner + " ratio " + std::to_string(ratio);
        Watch watch;
        auto sim = runner.normal(table, {static_cast<std::uint64_t>(100 + ratio), ratio, {}, -1.0}, watch);
        bool locked = run_to_lock(*sim, watch, slow_lock_cycles);
        std::string problem = locked ? lock_code_problem(*sim, ratio) : "no lock";
        long held = locked ? hold_lock(*sim, watch, lock_hold_cycles) : 0;
        double time = watch.lock_time_s.value_or(0.0);
        if (locked) bench.note(name + ": lock at " + fixed(us(time)) + " us");

        bench.check(name + " locks within 10 us", locked && time <= lock_limit_cycles * 10e-9 &&
                                                      held == lock_hold_cycles,
                    !locked ? "no lock within 30 us (" + where(*sim) + ")"
                    : held < lock_hold_cycles ? "lock fell after " + std::to_string(held) + " cycles"
                                              : "lock at " + fixed(us(time)) + " us");
        bench.check(name + " band and fine at lock", problem.empty(), problem);
        bench.check(name + " lock within 100 kHz", locked && watch.judged_cycles > 0 &&
                                                     watch.worst_lock_error_hz <= lock_frequency_error_hz,
                    locked ? "windowed DCO frequency " + fixed(watch.worst_lock_error_hz / 1e3, 1) +
                                 " kHz off while locked"
                           : "no lock");
        bench.check(name + " div_sel moves only under div_rst", !watch.div_sel_rule_broken,
                    watch.div_sel_detail);
        bench.check(name + " filter_bypass until the close", watch.bypass_detail.empty(), watch.bypass_detail);
    }
}

// Tracking phase error over the first limit_cycle_cycles of the tracking gear, from reset
double tracking_peak_to_peak(Runner& runner, const Table& table, const Runner::Start& start,
                             bool random_jitter, std::size_t& cycles) {
    Watch watch;
    auto sim = runner.normal(table, start, watch, random_jitter);
    if (run_to_lock(*sim, watch, slow_lock_cycles)) hold_lock(*sim, watch, lock_hold_cycles);
    else if (watch.tracking_seen)
        sim->run(limit_cycle_cycles, [&](const CycleRecord& record) {
            watch.observe(record);
            return true;
        });
    cycles = watch.tracking_phase.size();
    return static_cast<long>(cycles) >= limit_cycle_cycles / 2 ? watch.tracking_peak_to_peak_s() : -1.0;
}

void gear_shifts(Bench& bench, Runner& runner, const Table& table) {
    int lol_runs = 0, wide_runs = 0;
    double worst_pp = 0.0, worst_noisy_pp = 0.0;
    for (int seed = 1; seed <= seeds; ++seed) {
        int ratio = 6 + seed % 3;
        std::string name = table.corner + " seed " + std::to_string(seed) + " ratio " + std::to_string(ratio);
        Watch watch;
        auto sim = runner.normal(table, {static_cast<std::uint64_t>(1000 + seed), ratio, {}, -1.0}, watch);
        bool locked = run_to_lock(*sim, watch, slow_lock_cycles);
        if (locked) hold_lock(*sim, watch, lock_hold_cycles);
        else if (watch.tracking_seen)
            sim->run(limit_cycle_cycles, [&](const CycleRecord& record) {
                watch.observe(record);
                return true;
            });

        bool clean = watch.tracking_seen && !watch.lol_seen && watch.searches_after_close == 0;
        if (!clean) ++lol_runs;
        bench.check(name + " through the gears without loss of lock", clean,
                    !watch.tracking_seen ? "tracking gear never reached (" + where(*sim) + ")"
                                         : "loss of lock or a new search (" + where(*sim) + ")");
        if (static_cast<long>(watch.tracking_phase.size()) >= limit_cycle_cycles / 2)
            worst_noisy_pp = std::max(worst_noisy_pp, watch.tracking_peak_to_peak_s());

        // The limit cycle is the bang-bang loop's own swing, so it is judged on the same
        // start without random jitter; with the budget's jitter the phase spreads by
        // several times its rms over 100 cycles whatever the gears left behind.
        std::size_t cycles = 0;
        double pp = tracking_peak_to_peak(runner, table, {static_cast<std::uint64_t>(1000 + seed), ratio, {}, -1.0},
                                          false, cycles);
        bool measured = pp >= 0.0;
        worst_pp = std::max(worst_pp, pp);
        if (measured && pp > limit_cycle_pp_s) ++wide_runs;
        bench.check(name + " tracking limit cycle", measured && pp <= limit_cycle_pp_s,
                    measured ? fixed(ps(pp), 1) + " ps peak to peak over the first " +
                                   std::to_string(cycles) + " tracking cycles without random jitter"
                             : "too few tracking cycles to measure without random jitter");
    }
    bench.note(std::to_string(lol_runs) + " of " + std::to_string(seeds) +
               " seeds lost lock or missed the tracking gear; without random jitter " +
               std::to_string(wide_runs) + " over 30 ps, worst " + fixed(ps(worst_pp), 1) +
               " ps peak to peak; with it, worst " + fixed(ps(worst_noisy_pp), 1) + " ps");
}

// One preset start at ratio 8: the code set off from the target by a frequency
// error in codes, the reference moved so that the first edge sees the restart error.
// It must reach the tracking gear without loss of lock, and no shift may leave a
// window with a large phase swing.
void preset_start(Bench& bench, Runner& runner, const Table& table, const Acquisition& start,
                  double fine, double error, std::uint64_t seed, const std::string& name) {
    const int ratio = 8;
    SimOptions options;
    options.seed = seed;
    options.jitter = runner.jitter(table, ratio);
    LoopSim sim(table.tables, options);
    sim.reset();
    sim.run(2);

    fine = std::clamp(fine, 16.0, 495.0);
    unsigned whole = static_cast<unsigned>(std::floor(fine));
    sim.write(reg::preset_band, static_cast<unsigned>(start.band));
    sim.write(reg::preset_fine, whole);
    sim.write(reg::preset_frac,
              std::min(4095u, static_cast<unsigned>(std::lround((fine - whole) * 4096.0))));
    sim.write(reg::gear, 0);
    sim.write(reg::kp_track, start.kp);
    sim.write(reg::ki_track, start.ki);
    unsigned control = ratio_field(ratio) | reg::mode_preset;
    sim.write(reg::ctrl, control);
    sim.run(4);
    sim.write(reg::ctrl, control | reg::close);
    Watch watch;
    watch.observe(sim.last());
    for (int cycle = 0; cycle < 8 && !sim.first_feedback_edge_s(); ++cycle)
        sim.run(1, [&](const CycleRecord& record) {
            watch.observe(record);
            return true;
        });
    if (!sim.first_feedback_edge_s()) {
        bench.check(name + " reaches the tracking gear", false, "no fb_clk edge after the close");
        bench.check(name + " no spiral at a shift", false, "no fb_clk edge after the close");
        return;
    }

    // Reference moved so the next edge sees the restart error
    double period = ratio / sim.last().dco_frequency_hz;
    double edge = sim.next_reference_edge_s();
    double first = *sim.first_feedback_edge_s() - table.tables.divider.restart_latency_s +
                   table.tables.divider.delay_s;
    double predicted = first + period * std::round((edge - first) / period);
    sim.shift_reference(predicted - edge - error);

    long to_tracking = -1;
    long count = 0;
    unsigned lowest = 511, highest = 0;
    sim.run(gears_limit_cycles, [&](const CycleRecord& record) {
        watch.observe(record);
        ++count;
        unsigned integrator = sim.read(reg::fine) & 511u;
        lowest = std::min(lowest, integrator);
        highest = std::max(highest, integrator);
        if (record.gear == 3 && to_tracking < 0) to_tracking = count;
        return to_tracking < 0 || count < to_tracking + limit_cycle_cycles;
    });
    bench.check(name + " reaches the tracking gear", to_tracking >= 0 && !watch.lol_seen,
                to_tracking < 0 ? "still in gear " + std::to_string(sim.last().gear) + " after " +
                                      std::to_string(gears_limit_cycles) + " cycles"
                                : "loss of lock on the way, integrator " + std::to_string(lowest) +
                                      " to " + std::to_string(highest));

    // Phase amplitude over the window before each shift: 100 ps leaving 64x, 50 ps
    // leaving 16x and 30 ps leaving 4x, or four of the gear's steps where that is
    // more. A gear's own limit cycle reaches about 2.5 steps, and the spiral these
    // bounds catch swings 570 to 1000 ps.
    const double gear_kp_s = logic_kp_s(ratio);
    const double bounds[3] = {std::max(100e-12, 4 * 64 * gear_kp_s), std::max(50e-12, 4 * 16 * gear_kp_s),
                              std::max(30e-12, 4 * 4 * gear_kp_s)};
    std::string detail;
    for (const auto& shift : watch.shifts)
        if (shift.from_gear < 3 && shift.amplitude_s > bounds[shift.from_gear] && detail.empty())
            detail = "shift out of gear " + std::to_string(shift.from_gear) + " with " +
                     fixed(ps(shift.amplitude_s), 0) + " ps in its window";
    bench.check(name + " no spiral at a shift", detail.empty() && watch.shifts.size() >= 3,
                detail.empty() ? std::to_string(watch.shifts.size()) + " shifts" : detail);
}

void restart_errors(Bench& bench, Runner& runner, const Table& table) {
    Acquisition start = acquisition(table.tables.dco, 8);
    std::uint64_t seed = 2000;
    for (int offset : {-13, 0, 13}) {
        for (int tenths = 3; tenths <= 17; tenths += 2) {
            double error = tenths * 0.1e-9;
            std::string name = table.corner + " restart error " + fixed(error * 1e9, 1) + " ns, fine " +
                               (offset >= 0 ? "+" : "") + std::to_string(offset);
            preset_start(bench, runner, table, start, start.fine + offset, error, ++seed, name);
        }
    }
}

void search_residuals(Bench& bench, Runner& runner, const Table& table) {
    int unlocked = 0;
    double worst_error = 0.0;
    for (int seed = 1; seed <= seeds; ++seed) {
        int ratio = 6 + (seed + 1) % 3;
        std::mt19937_64 random(5000 + seed);
        double step = band_step_hz(table.tables.dco, ratio);
        double relative = std::uniform_real_distribution<double>(-0.5, 0.5)(random) * step /
                          (ratio * reference_hz);
        std::string name = table.corner + " seed " + std::to_string(seed) + " ratio " +
                           std::to_string(ratio) + " offset " + fixed(relative * 100, 3) + "%";
        Watch watch;
        auto sim = runner.normal(table,
                                 {static_cast<std::uint64_t>(3000 + seed), ratio,
                                  [relative](double) { return relative; }, -1.0},
                                 watch);
        bool locked = run_to_lock(*sim, watch, slow_lock_cycles);
        long held = locked ? hold_lock(*sim, watch, lock_hold_cycles) : 0;
        bool in_time = locked && *watch.lock_time_s <= lock_limit_cycles * 10e-9;
        if (!in_time) ++unlocked;
        worst_error = std::max(worst_error, watch.worst_lock_error_hz);
        bench.check(name + " locks within 10 us", in_time && held == lock_hold_cycles,
                    !locked    ? "no lock within 30 us (" + where(*sim) + ")"
                    : !in_time ? "lock at " + fixed(us(*watch.lock_time_s)) + " us"
                               : "lock held " + std::to_string(held) + " cycles");
        bench.check(name + " lock within 100 kHz",
                    locked && watch.judged_cycles > 0 && watch.worst_lock_error_hz <= lock_frequency_error_hz,
                    locked ? "windowed DCO frequency " + fixed(watch.worst_lock_error_hz / 1e3, 1) +
                                 " kHz off while locked"
                           : "no lock to judge within 30 us");
    }
    bench.note(std::to_string(seeds - unlocked) + " of " + std::to_string(seeds) +
               " seeds locked within 10 us, worst frequency while locked " +
               fixed(worst_error / 1e3, 1) + " kHz off");
}

// Lock first, at the ratio, from reset; false (with a failed check) when it does not
bool lock_first(Bench& bench, LoopSim& sim, Watch& watch, const std::string& name) {
    bool locked = run_to_lock(sim, watch, slow_lock_cycles) &&
                  hold_lock(sim, watch, lock_hold_cycles) == lock_hold_cycles;
    if (!locked) bench.check(name + " first lock", false, "no lock to start from (" + where(sim) + ")");
    return locked;
}

void frequency_step_case(Bench& bench, Runner& runner, const Table& table) {
    const int ratio = 8;
    for (double sign : {1.0, -1.0}) {
        std::string name = table.corner + " " + (sign > 0 ? "+" : "-") + "5 MHz step";
        Watch watch;
        auto sim = runner.normal(table, {static_cast<std::uint64_t>(sign > 0 ? 41 : 42), ratio, {}, -1.0}, watch);
        if (!lock_first(bench, *sim, watch, name)) continue;
        sim->set_frequency_offset(frequency_step(sim->time_s(), sign * step_hz / (ratio * reference_hz)));
        long flagged = -1, count = 0;
        bool register_flag = false, lock_dropped = false;
        sim->run(lol_limit_cycles, [&](const CycleRecord& record) {
            ++count;
            if (record.lol && flagged < 0) {
                flagged = count;
                register_flag = (record.status & status_lol) != 0;
                lock_dropped = !record.lock && !(record.status & status_lock);
            }
            return flagged < 0;
        });
        bench.check(name + " flags loss of lock", flagged >= 0 && register_flag && lock_dropped,
                    flagged < 0 ? "no loss of lock within " + std::to_string(lol_limit_cycles) + " cycles"
                                : "lol at cycle " + std::to_string(flagged) + " but STATUS lol " +
                                      std::to_string(register_flag) + ", lock dropped " +
                                      std::to_string(lock_dropped));
        if (flagged >= 0) bench.note(name + ": loss of lock " + std::to_string(flagged) + " cycles after the step");
    }
}

// Lock, then the temperature ramp; lock must hold with no band search. With judge_lock
// the first lock is a check of its own, which cal_err fails.
void drift_ramp(Bench& bench, Runner& runner, const Table& table, int ratio, double sign,
                std::uint64_t seed, const std::string& name, bool judge_lock = false) {
    Watch watch;
    auto sim = runner.normal(table, {seed, ratio, {}, -1.0}, watch);
    bool locked = run_to_lock(*sim, watch, slow_lock_cycles) &&
                  hold_lock(*sim, watch, lock_hold_cycles) == lock_hold_cycles;
    std::string failed = watch.cal_err_seen
                             ? "cal_err, error code " + std::to_string(sim->read(reg::error) & 15u) +
                                   " (" + where(*sim) + ")"
                             : "no lock within 30 us (" + where(*sim) + ")";
    if (judge_lock) bench.check(name + " locks without cal_err", locked && !watch.cal_err_seen, failed);
    if (!locked) {
        bench.check(name + " holds lock", false, "no first lock: " + failed);
        bench.check(name + " makes no band search", false, "no first lock");
        return;
    }
    double now = sim->time_s();
    sim->set_frequency_offset(frequency_ramp(now, now + drift_ramp_cycles * 10e-9, 0.0, sign * drift_relative));
    Watch ramp;
    ramp.window_ratio = ratio;
    ramp.previous = sim->last();
    ramp.closed_seen = true;
    ramp.last_state = sim->last().sequencer;
    unsigned lowest = 511, highest = 0;
    long fell_at = -1, count = 0;
    double offset_at_fall = 0.0;
    sim->run(drift_ramp_cycles + drift_settle_cycles, [&](const CycleRecord& record) {
        ramp.observe(record);
        ++count;
        if (fell_at >= 0) return true;
        unsigned fine = sim->read(reg::fine) & 511u;
        lowest = std::min(lowest, fine);
        highest = std::max(highest, fine);
        if (!record.lock || record.lol) {
            fell_at = count;
            offset_at_fall = sign * drift_relative * std::min(1.0, static_cast<double>(count) / drift_ramp_cycles);
        }
        return true;
    });
    std::string span = "integrator " + std::to_string(lowest) + " to " + std::to_string(highest);
    bench.check(name + " holds lock", fell_at < 0,
                "lock fell " + std::to_string(fell_at) + " cycles into the ramp at a drift of " +
                    fixed(offset_at_fall * 100, 3) + "%, " + span + " before it (now " + where(*sim) + ")");
    bench.check(name + " makes no band search",
                ramp.searches_after_close == 0 && !ramp.band_changed_while_locked &&
                    !ramp.cal_err_seen && sim->last().sequencer == state_locked,
                "band search, band change or cal_err during the ramp (" + where(*sim) + ")");
    if (fell_at < 0) bench.note(name + ": " + span);
}

void drift(Bench& bench, Runner& runner, const Table& table) {
    std::uint64_t seed = 60;
    for (int ratio : {6, 8})
        for (double sign : {1.0, -1.0})
            drift_ramp(bench, runner, table, ratio, sign, ++seed,
                       table.corner + " ratio " + std::to_string(ratio) + " drift " +
                           (sign > 0 ? "+" : "-") + fixed(drift_relative * 100, 1) + "%");
}

void ratio_change(Bench& bench, Runner& runner, const Table& table) {
    for (auto [from, to] : {std::pair{6, 8}, std::pair{8, 6}}) {
        std::string name = table.corner + " ratio " + std::to_string(from) + " to " + std::to_string(to);
        Watch watch;
        auto sim = runner.normal(table, {static_cast<std::uint64_t>(70 + from), from, {}, -1.0}, watch);
        if (!lock_first(bench, *sim, watch, name)) {
            bench.check(name + " relocks", false, "no first lock");
            continue;
        }
        sim->write(reg::ctrl, ratio_field(to) | reg::mode_normal);
        bool refused = (sim->read(reg::status) & reg::status_refused) != 0;
        Watch change;
        change.release_s = sim->last().time_s;
        change.previous = sim->last();
        change.observe(sim->last());
        bool unlocked = !sim->last().lock;
        bool relocked = false;
        sim->run(slow_lock_cycles, [&](const CycleRecord& record) {
            change.observe(record);
            if (!record.lock) unlocked = true;
            relocked = unlocked && record.lock && ratio_of_field(record.div_sel) == to;
            return !relocked;
        });
        long held = relocked ? hold_lock(*sim, change, lock_hold_cycles) : 0;
        double time = relocked ? *change.lock_time_s : 0.0;
        if (relocked) bench.note(name + ": relock " + fixed(us(time)) + " us after the write");
        bench.check(name + " relocks within 10 us",
                    !refused && relocked && held == lock_hold_cycles && time <= lock_limit_cycles * 10e-9,
                    refused    ? "the ratio write while locked was refused"
                    : !relocked ? "no relock (" + where(*sim) + ")"
                                : "relock at " + fixed(us(time)) + " us, held " + std::to_string(held) + " cycles");
        bench.check(name + " lock within 100 kHz",
                    relocked && change.judged_cycles > 0 && change.worst_lock_error_hz <= lock_frequency_error_hz,
                    relocked ? "windowed DCO frequency " + fixed(change.worst_lock_error_hz / 1e3, 1) + " kHz off"
                             : "no relock");
        bench.check(name + " div_sel moves only under div_rst", !change.div_sel_rule_broken,
                    change.div_sel_detail);
    }
}

// One write; reports whether it was refused with the code
struct Refusal {
    bool flagged = false;
    unsigned code = 0;
};

Refusal write_and_read(LoopSim& sim, unsigned address, unsigned value) {
    sim.write(address, value);
    return {(sim.read(reg::status) & reg::status_refused) != 0, (sim.read(reg::error) >> 4) & 15u};
}

std::string refusal_text(const Refusal& refusal, unsigned want) {
    return "STATUS refused " + std::to_string(refusal.flagged) + ", ERROR[7:4] " +
           std::to_string(refusal.code) + " (want 1 and " + std::to_string(want) + ")";
}

void bad_writes(Bench& bench, Runner& runner, const Table& table) {
    // Writes while locked at 8
    {
        Watch watch;
        auto sim = runner.normal(table, {81, 8, {}, -1.0}, watch);
        if (lock_first(bench, *sim, watch, "locked")) {
            unsigned band = sim->last().band;
            unsigned control = sim->read(reg::ctrl);

            Refusal refusal = write_and_read(*sim, reg::preset_band, (band + 3) & 31u);
            bench.check("band write while closed refused", refusal.flagged && refusal.code == refused_band,
                        refusal_text(refusal, refused_band));
            long held = hold_lock(*sim, watch, lock_hold_cycles);
            bench.check("band write while closed changes nothing",
                        sim->last().band == band && held == lock_hold_cycles &&
                            (sim->read(reg::preset_band) & 31u) != ((band + 3) & 31u),
                        "band " + std::to_string(sim->last().band) + ", lock held " + std::to_string(held));

            refusal = write_and_read(*sim, reg::ctrl, 3u | reg::mode_normal);
            bench.check("reserved ratio refused", refusal.flagged && refusal.code == refused_ratio,
                        refusal_text(refusal, refused_ratio));
            held = hold_lock(*sim, watch, lock_hold_cycles);
            bench.check("reserved ratio changes nothing",
                        sim->read(reg::ctrl) == control && sim->last().div_sel == 2 && held == lock_hold_cycles,
                        "CTRL " + std::to_string(sim->read(reg::ctrl)) + ", div_sel " +
                            std::to_string(sim->last().div_sel) + ", lock held " + std::to_string(held));

            refusal = write_and_read(*sim, reg::ctrl, ratio_field(8) | (3u << 2));
            bench.check("reserved mode refused", refusal.flagged && refusal.code == refused_mode,
                        refusal_text(refusal, refused_mode));
            held = hold_lock(*sim, watch, lock_hold_cycles);
            bench.check("reserved mode changes nothing", sim->read(reg::ctrl) == control && held == lock_hold_cycles,
                        "CTRL " + std::to_string(sim->read(reg::ctrl)) + ", lock held " + std::to_string(held));

            refusal = write_and_read(*sim, reg::kp_track, sim->read(reg::kp_track));
            bench.check("accepted write clears the refused flag", !refusal.flagged,
                        "STATUS refused still set");
        } else {
            for (const char* name : {"band write while closed refused", "reserved ratio refused",
                                     "reserved mode refused"})
                bench.check(name, false, "no lock to write into");
        }
    }

    // Ratio writes during the band search and the calibration
    for (unsigned state : {state_search, state_calibrate}) {
        std::string phase = state == state_search ? "band search" : "calibration";
        Watch watch;
        auto sim = runner.normal(table, {static_cast<std::uint64_t>(90 + state), 8, {}, -1.0}, watch);
        bool reached = false;
        sim->run(slow_lock_cycles, [&](const CycleRecord& record) {
            watch.observe(record);
            reached = record.sequencer == state;
            return !reached;
        });
        if (!reached) {
            bench.check("ratio write during the " + phase + " refused", false,
                        "state never reached (" + where(*sim) + ")");
            continue;
        }
        Refusal refusal = write_and_read(*sim, reg::ctrl, ratio_field(6) | reg::mode_normal);
        watch.observe(sim->last());
        bench.check("ratio write during the " + phase + " refused",
                    refusal.flagged && refusal.code == refused_ratio_write,
                    refusal_text(refusal, refused_ratio_write));
        bool locked = run_to_lock(*sim, watch, slow_lock_cycles);
        bench.check("ratio write during the " + phase + " changes nothing",
                    locked && ratio_of_field(sim->last().div_sel) == 8 && (sim->read(reg::ctrl) & 3u) == 2 &&
                        !watch.div_sel_rule_broken,
                    locked ? "div_sel " + std::to_string(sim->last().div_sel) + " at lock " + watch.div_sel_detail
                           : "no lock afterwards (" + where(*sim) + ")");
    }

    // Every close restarts the divider for one cycle: from manual mode, and again while closed
    {
        const int ratio = 8;
        Acquisition start = acquisition(table.tables.dco, ratio);
        SimOptions options;
        options.seed = 95;
        options.jitter = runner.jitter(table, ratio);
        LoopSim sim(table.tables, options);
        sim.reset();
        sim.run(2);
        sim.write(reg::preset_band, static_cast<unsigned>(start.band));
        sim.write(reg::preset_fine, static_cast<unsigned>(std::lround(start.fine)));
        sim.write(reg::manual_fine, static_cast<unsigned>(std::lround(start.fine)));
        sim.write(reg::kp_track, start.kp);
        sim.write(reg::ki_track, start.ki);
        sim.write(reg::gear, 3);
        sim.write(reg::ctrl, ratio_field(ratio) | reg::mode_manual);
        sim.run(64);
        for (const char* name : {"close from manual mode", "second close while closed"}) {
            sim.write(reg::ctrl, ratio_field(ratio) | reg::mode_preset | reg::close);
            bool raised = sim.last().div_rst;
            sim.run(1);
            bool released = !sim.last().div_rst;
            sim.run(4);
            bool running = sim.first_feedback_edge_s().has_value();
            bench.check(std::string(name) + " restarts the divider for one cycle", raised && released && running,
                        "div_rst after the write " + std::to_string(raised) + ", a cycle later " +
                            std::to_string(!released) + ", fb_clk running " + std::to_string(running));
            sim.run(200);
        }
    }
}

void carry(Bench& bench, Runner& runner, const Table& table) {
    std::uint64_t seed = 110;
    for (double sign : {1.0, -1.0})
        drift_ramp(bench, runner, table, table.ratio, sign, ++seed,
                   table.name + " drift " + (sign > 0 ? "+" : "-") + fixed(drift_relative * 100, 1) + "%",
                   true);
}

// Target at an edge of the accepted window: a cold start, preset starts at the
// logic's own code with restart errors up to 2 ns and one calibration count of
// frequency error either way, and drift ramps from that lock
void window_edge(Bench& bench, Runner& runner, const Table& table) {
    const int ratio = 8;
    std::string name = table.name + " (target at fine " + fixed(table.position, 0) + ")";
    Watch watch;
    auto sim = runner.normal(table, {500 + static_cast<std::uint64_t>(table.position), ratio, {}, -1.0}, watch);
    int close_band = -1;
    unsigned close_fine = 0;
    bool locked = false;
    sim->run(slow_lock_cycles, [&](const CycleRecord& record) {
        watch.observe(record);
        // The preset code is in force from the close state's second cycle
        if (record.sequencer == state_close) {
            close_band = static_cast<int>(record.band);
            close_fine = record.fine;
        }
        locked = record.lock;
        return !locked;
    });
    long held = locked ? hold_lock(*sim, watch, lock_hold_cycles) : 0;
    bool in_time = locked && *watch.lock_time_s <= lock_limit_cycles * 10e-9;
    bench.check(name + " locks from reset within 10 us", in_time && held == lock_hold_cycles && !watch.cal_err_seen,
                !locked    ? "no lock within 30 us (" + where(*sim) + ")"
                : !in_time ? "lock at " + fixed(us(*watch.lock_time_s)) + " us after " +
                                 std::to_string(watch.searches_after_close) + " restarts"
                           : "lock held " + std::to_string(held) + " cycles");
    if (close_band < 0) {
        bench.check(name + " closes", false, "the sequencer never closed (" + where(*sim) + ")");
        return;
    }
    bench.note(name + ": closed at band " + std::to_string(close_band) + ", fine " +
               std::to_string(close_fine) + (locked ? ", lock at " + fixed(us(*watch.lock_time_s)) + " us" : ""));

    // The logic's own code, off by one calibration count (448 / D codes) either way
    Acquisition start = acquisition(table.tables.dco, ratio);
    start.band = close_band;
    const DcoTable& dco = table.tables.dco;
    double count_codes = 448.0 / std::round(2.0 / 6.0 * 640e-9 *
                                            (dco.frequency_hz(close_band, 480) - dco.frequency_hz(close_band, 32)));
    std::uint64_t seed = 2500 + static_cast<std::uint64_t>(table.position);
    for (double offset : {-count_codes, 0.0, count_codes}) {
        for (double error : {0.3e-9, 0.8e-9, 1.3e-9, 1.6e-9, 2.0e-9}) {
            std::string label = name + " restart error " + fixed(error * 1e9, 1) + " ns, fine " +
                                std::to_string(close_fine) + (offset >= 0 ? " +" : " ") + fixed(offset, 1);
            preset_start(bench, runner, table, start, close_fine + offset, error, ++seed, label);
        }
    }

    for (double sign : {1.0, -1.0})
        drift_ramp(bench, runner, table, ratio, sign, ++seed,
                   name + " drift " + (sign > 0 ? "+" : "-") + fixed(drift_relative * 100, 1) + "%", true);
}

// Lock, or cal_err within three restarts of the sequencer
void shifted(Bench& bench, Runner& runner, const Table& table) {
    std::string name = table.name + " (target " + fixed(table.position, 1) + " band above a mid-code)";
    Watch watch;
    auto sim = runner.normal(table, {static_cast<std::uint64_t>(200 + table.ratio * 10 + std::lround(table.position * 10)),
                                     table.ratio, {}, -1.0},
                             watch);
    bool locked = false;
    sim->run(restart_limit_cycles, [&](const CycleRecord& record) {
        watch.observe(record);
        locked = record.lock;
        return !locked && !record.cal_err;
    });
    long held = locked ? hold_lock(*sim, watch, lock_hold_cycles) : 0;
    bool stopped = watch.cal_err_seen && watch.searches_after_close <= 3;
    bench.check(name + " locks, or ends in cal_err within three restarts",
                (locked && held == lock_hold_cycles) || stopped,
                locked ? "lock held only " + std::to_string(held) + " cycles"
                : watch.cal_err_seen ? "cal_err after " + std::to_string(watch.searches_after_close) + " restarts"
                                     : "neither lock nor cal_err after " + std::to_string(watch.searches_after_close) +
                                           " restarts (" + where(*sim) + ")");
    if (locked)
        bench.note(name + ": lock at " + fixed(us(*watch.lock_time_s)) + " us after " +
                   std::to_string(watch.searches_after_close) + " restarts");
    else if (watch.cal_err_seen)
        bench.note(name + ": cal_err, error code " + std::to_string(sim->read(reg::error) & 15u));
}

void gap(Bench& bench, Runner& runner, const Table& table) {
    Watch watch;
    auto sim = runner.normal(table, {300, table.ratio, {}, -1.0}, watch);
    sim->run(restart_limit_cycles, [&](const CycleRecord& record) {
        watch.observe(record);
        return !record.cal_err;
    });
    unsigned code = sim->read(reg::error) & 15u;
    bench.check(table.name + " ends in cal_err", watch.cal_err_seen && code != 0 && !watch.lock_time_s,
                watch.lock_time_s ? "lock asserted at " + fixed(us(*watch.lock_time_s)) + " us"
                : watch.cal_err_seen ? "cal_err with error code 0"
                                     : "no cal_err after " + std::to_string(watch.searches_after_close) +
                                           " restarts (" + where(*sim) + ")");
    if (watch.cal_err_seen)
        bench.note(table.name + ": cal_err, error code " + std::to_string(code) + " after " +
                   std::to_string(watch.searches_after_close) + " restarts");
}

bool unreachable(Bench& bench, Runner& runner, const Table& table) {
    Watch watch;
    auto sim = runner.normal(table, {400, table.ratio, {}, -1.0}, watch);
    sim->run(stop_limit_cycles, [&](const CycleRecord& record) {
        watch.observe(record);
        return !record.cal_err;
    });
    sim->run(8, [&](const CycleRecord& record) {
        watch.observe(record);
        return true;
    });
    unsigned status = sim->read(reg::status);
    unsigned code = sim->read(reg::error) & 15u;
    bool reported = watch.cal_err_seen && (status & status_cal_err) && code == error_band_end &&
                    !watch.closed_seen && !watch.lock_time_s;
    bench.check(table.name + " ends in cal_err with error code 1", reported,
                "cal_err " + std::to_string(watch.cal_err_seen) + ", STATUS " + std::to_string(status) +
                    ", error code " + std::to_string(code) + ", closed " + std::to_string(watch.closed_seen) +
                    " (" + where(*sim) + ")");
    bench.check(table.name + " stops with fine at mid-code",
                sim->last().sequencer == state_stopped && sim->last().fine == 256,
                where(*sim));
    return reported;
}

int run(const std::string& folder) {
    std::vector<Table> tables = read_cases(folder);
    auto kinds = [&](const std::string& kind) {
        std::vector<const Table*> found;
        for (const auto& table : tables)
            if (table.kind == kind) found.push_back(&table);
        return found;
    };
    for (const char* kind : {"corner", "shift", "gap", "carry", "edge", "unreachable"})
        if (kinds(kind).empty()) throw SimError(folder + "/cases.tsv lists no " + std::string(kind) + " table");
    for (const char* corner : {"tt", "slow", "fast"}) {
        bool found = false;
        for (const Table* table : kinds("corner")) found = found || table->corner == corner;
        if (!found) std::cout << "# warning: no " << corner << " corner table in " << folder << "\n";
    }

    Bench bench;
    Runner runner(tables);
    int crashes = 0;
    int reported = 0, unreachable_tables = 0;
    auto guarded = [&](const std::string& group, const std::function<void()>& body) {
        bench.group(group);
        try {
            body();
        } catch (const std::exception& error) {
            ++crashes;
            bench.check("run", false, std::string("stopped by an error: ") + error.what());
        }
    };

    for (const Table* table : kinds("corner")) {
        guarded("cold start " + table->corner, [&] { cold_start(bench, runner, *table); });
        guarded("gear shifts " + table->corner, [&] { gear_shifts(bench, runner, *table); });
        guarded("restart errors " + table->corner, [&] { restart_errors(bench, runner, *table); });
        guarded("search residuals " + table->corner, [&] { search_residuals(bench, runner, *table); });
        guarded("5 MHz step " + table->corner, [&] { frequency_step_case(bench, runner, *table); });
        guarded("drift " + table->corner, [&] { drift(bench, runner, *table); });
        guarded("ratio change " + table->corner, [&] { ratio_change(bench, runner, *table); });
    }
    guarded("bad writes tt", [&] { bad_writes(bench, runner, runner.corner("tt")); });
    for (const Table* table : kinds("carry"))
        guarded("carry " + table->name, [&] { carry(bench, runner, *table); });
    for (const Table* table : kinds("edge"))
        guarded("window edge " + table->name, [&] { window_edge(bench, runner, *table); });
    guarded("shifted tables", [&] {
        for (const Table* table : kinds("shift")) shifted(bench, runner, *table);
    });
    guarded("gap", [&] {
        for (const Table* table : kinds("gap")) gap(bench, runner, *table);
    });
    guarded("unreachable", [&] {
        for (const Table* table : kinds("unreachable")) {
            ++unreachable_tables;
            if (unreachable(bench, runner, *table)) ++reported;
        }
    });
    bench.finish_group();

    std::cout << "failures = " << bench.failures() << "\n";
    std::cout << "checks = " << bench.checks() << "\n";
    std::cout << "cal_error_reported = " << (reported == unreachable_tables && reported > 0 ? 1 : 0) << "\n";
    if (crashes > 0) {
        std::cerr << "logic_bench: error: " << crashes << " case groups stopped by an error\n";
        return 1;
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::string folder = "tests/cases/logic";
    for (int index = 1; index < argc; ++index) {
        std::string argument = argv[index];
        if (argument == "--cases" && index + 1 < argc) {
            folder = argv[++index];
        } else {
            std::cerr << "usage: logic_bench [--cases FOLDER]\n";
            return 2;
        }
    }
    try {
        return run(folder);
    } catch (const std::exception& error) {
        std::cerr << "logic_bench: error: " << error.what() << "\n";
        return 1;
    }
}
