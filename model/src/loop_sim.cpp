#include "prilok/loop_sim.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <random>
#include <sstream>
#include <utility>

#include "Vprilok_logic.h"
#include "verilated.h"

namespace prilok {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double never = std::numeric_limits<double>::infinity();
// Edges after the release of rst_n before the logic takes a write
constexpr long reset_sync_cycles = 2;

// Cycles that lock must then hold, without loss of lock, to count
constexpr long lock_confirm_cycles = 256;

double parse_kick_table(std::istream& in, const std::string& source) {
    std::string line;
    bool header = false;
    std::optional<double> kick;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (!line.empty() && line[0] == '#') continue;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        std::string where = source + ":" + std::to_string(number);
        if (fields.empty()) throw SimError(where + " is blank");
        if (!header) {
            if (fields != std::vector<std::string>{"name", "value"})
                throw SimError(where + ": columns must be 'name value'");
            header = true;
            continue;
        }
        if (fields.size() != 2 || fields[0] != "kick_s_per_code" || kick)
            throw SimError(where + ": only one row kick_s_per_code is expected");
        char* end = nullptr;
        double value = std::strtod(fields[1].c_str(), &end);
        if (end == fields[1].c_str() || *end != '\0' || !std::isfinite(value))
            throw SimError(where + ": '" + fields[1] + "' is not a finite number");
        kick = value;
    }
    if (!kick) throw SimError(source + " has no row kick_s_per_code");
    return *kick;
}

unsigned ratio_of(unsigned div_sel) {
    switch (div_sel & 3u) {
        case 0: return 6;
        case 1: return 7;
        default: return 8;
    }
}

unsigned high_cycles_of(unsigned ratio) { return ratio == 8 ? 4 : 3; }

}  // namespace

LoopTables loop_tables(const CornerTables& tables) {
    return LoopTables{tables.dco, tables.detector, tables.divider};
}

LoopTables read_loop_tables(const std::string& folder, DcoBands needed) {
    auto read = [&](const std::string& name, auto parser) {
        std::string path = folder + "/" + name;
        std::ifstream file(path, std::ios::binary);
        if (!file) throw MeasureError("cannot open " + path);
        return parser(file, path);
    };
    auto dco = [needed](std::istream& in, const std::string& source) {
        return parse_dco_table(in, source, needed);
    };
    LoopTables tables{read("dco.tsv", dco), read("detector.tsv", parse_detector_table),
                      read("divider.tsv", parse_divider_table)};
    if (has_kick_table(folder)) tables.fine_kick_s_per_code = read("dac_kick.tsv", parse_kick_table);
    return tables;
}

bool has_kick_table(const std::string& folder) {
    return std::ifstream(folder + "/dac_kick.tsv").good();
}

SimJitter sim_jitter(const TimeDomainLevels& levels) {
    SimJitter jitter;
    jitter.reference_s = levels.reference_edge_rms_s;
    jitter.detector_s = levels.detector_edge_rms_s;
    jitter.divider_s = levels.divider_edge_rms_s;
    jitter.dco_white_s2_per_s =
        levels.dco_reference_period_rms_s * levels.dco_reference_period_rms_s / reference_period_s;

    // A time-error density c / f^3 is a fractional frequency density h / f with
    // h = 4 pi^2 c. Lorentzians at corners a ratio R apart, each of variance h ln R,
    // add up to h / f between the first and the last corner.
    double flicker = 4.0 * pi * pi * levels.dco_flicker_s2_hz2;
    const double ratio = std::sqrt(10.0);
    if (flicker > 0.0)
        for (int index = 0; index <= 10; ++index)
            jitter.dco_frequency.push_back(
                {1e3 * std::pow(ratio, index), std::sqrt(flicker * std::log(ratio))});
    if (levels.current_fractional_rms > 0.0)
        jitter.dco_frequency.push_back({levels.current_corner_hz, levels.current_fractional_rms});
    return jitter;
}

SimJitter sim_jitter(const CornerTables& tables, int ratio) {
    BudgetSettings settings;
    settings.ratio = ratio;
    return sim_jitter(time_domain_levels(tables, settings));
}

std::function<double(double)> frequency_step(double at_s, double relative) {
    return [at_s, relative](double time) { return time >= at_s ? relative : 0.0; };
}

std::function<double(double)> frequency_ramp(double start_s, double end_s, double from_relative,
                                             double to_relative) {
    if (!(end_s > start_s)) throw SimError("frequency ramp must end after it starts");
    return [=](double time) {
        if (time <= start_s) return from_relative;
        if (time >= end_s) return to_relative;
        return from_relative + (to_relative - from_relative) * (time - start_s) / (end_s - start_s);
    };
}

struct LoopSim::State {
    LoopTables tables;
    SimOptions options;
    SimJitter jitter;
    bool noisy = false;

    VerilatedContext context;
    std::unique_ptr<Vprilok_logic> top;
    std::mt19937_64 random;
    std::normal_distribution<double> gauss{0.0, 1.0};
    std::uniform_real_distribution<double> uniform{0.0, 1.0};

    // Reference
    long cycle = 0;
    double reference_shift = 0.0;
    double time = 0.0;
    double release_time = 0.0;

    // DCO: phase within the present period, frequency in force since dco_time
    double dco_time = 0.0;
    double dco_phase = 0.0;
    double dco_frequency = 0.0;
    double dco_extra = 0.0;
    double pending_kick = 0.0;
    double next_dco_edge = never;
    bool dco_running = false;
    std::vector<double> pole_state;

    // Divider
    bool divider_running = false;
    unsigned divider_ratio = 8;
    long divider_index = 0;
    std::optional<double> first_feedback;
    std::vector<std::pair<double, bool>> feedback_queue;  // time order
    bool feedback_level = false;
    std::vector<std::pair<double, bool>> feedback_history;

    // Detector
    bool early_next = false;
    double early_time = never;

    // Logic outputs in force, and the code held in place of the logic's
    std::optional<std::pair<unsigned, unsigned>> held_code;
    unsigned band = 0;
    unsigned fine = 0;
    bool div_rst = true;
    unsigned div_sel = 2;
    bool pd = false;

    CycleRecord record;

    State(const LoopTables& tables_in, const SimOptions& options_in)
        : tables(tables_in), options(options_in), top(std::make_unique<Vprilok_logic>(&context)),
          random(options_in.seed), held_code(options_in.held_code) {
        if (!(options.reference_period_s > 0.0)) throw SimError("reference period must be positive");
        if (options.jitter) {
            jitter = *options.jitter;
            noisy = true;
        }
        while (pole_state.size() < jitter.dco_frequency.size()) pole_state.push_back(gauss(random));

        top->clk = 0;
        top->rst_n = 0;
        top->fb_clk = 0;
        top->early = 0;
        top->reg_addr = 0;
        top->reg_wdata = 0;
        top->reg_we = 0;
        top->eval();
        take_outputs(0.0);
        pending_kick = 0.0;

        double phase = options.initial_dco_phase;
        if (phase < 0.0) phase = uniform(random);
        dco_phase = phase - std::floor(phase);
        dco_time = 0.0;
        dco_running = !pd;
        retune(0.0);
    }

    double normal(double rms) { return rms > 0.0 ? rms * gauss(random) : 0.0; }

    double reference_edge(long index) const {
        return static_cast<double>(index + 1) * options.reference_period_s + reference_shift;
    }

    double relative_offset(double at) const {
        double offset = options.frequency_offset ? options.frequency_offset(at) : 0.0;
        for (std::size_t index = 0; index < pole_state.size(); ++index)
            offset += jitter.dco_frequency[index].rms * pole_state[index];
        return offset;
    }

    // New frequency from this time on; the phase reached so far is kept
    void retune(double at) {
        if (dco_running) {
            dco_phase += (at - dco_time) * dco_frequency;
            dco_phase = std::min(dco_phase, 1.0);
        }
        dco_time = at;
        if (!dco_running) {
            pending_kick = 0.0;
            next_dco_edge = never;
            return;
        }
        double period = tables.dco.period_s(static_cast<int>(band), static_cast<double>(fine));
        dco_frequency = (1.0 + relative_offset(at)) / period;
        if (!(dco_frequency > 0.0)) throw SimError("DCO frequency offset stops the oscillator");

        // A kick that pulls the edge before now fires it now and carries the rest over
        dco_phase += pending_kick * dco_frequency;
        pending_kick = 0.0;
        if (dco_phase >= 1.0) {
            double excess = dco_phase - 1.0;
            dco_edge(at);
            dco_phase = excess;
        }
        next_dco_edge = at + (1.0 - dco_phase) / dco_frequency + dco_extra;
    }

    void start_dco_cycle(double at) {
        dco_time = at;
        dco_phase = 0.0;
        dco_extra = 0.0;
        if (noisy && jitter.dco_white_s2_per_s > 0.0)
            dco_extra = normal(std::sqrt(jitter.dco_white_s2_per_s / dco_frequency));
        next_dco_edge = at + 1.0 / dco_frequency + dco_extra;
    }

    void schedule_feedback(double at, bool level) {
        auto position = std::upper_bound(
            feedback_queue.begin(), feedback_queue.end(), at,
            [](double value, const std::pair<double, bool>& event) { return value < event.first; });
        feedback_queue.insert(position, {at, level});
    }

    void dco_edge(double at) {
        if (divider_running) {
            long index = divider_index++;
            long position = index % static_cast<long>(divider_ratio);
            double noise = noisy ? normal(jitter.divider_s) : 0.0;
            if (index == 0)
                schedule_feedback(at + tables.divider.restart_latency_s + noise, true);
            else if (position == 0)
                schedule_feedback(at + tables.divider.delay_s + noise, true);
            else if (position == static_cast<long>(high_cycles_of(divider_ratio)))
                schedule_feedback(at + tables.divider.delay_s + noise, false);
        }
        start_dco_cycle(at);
    }

    void feedback_edge(double at, bool level) {
        if (level == feedback_level) return;
        feedback_level = level;
        feedback_history.emplace_back(at, level);
        if (feedback_history.size() > 64)
            feedback_history.erase(feedback_history.begin(), feedback_history.begin() + 32);
        if (level && !first_feedback) first_feedback = at;
        top->fb_clk = level;
        top->eval();
    }

    // Every DCO, fb_clk and early event up to and including this time, in order
    void advance(double until) {
        for (;;) {
            double feedback = feedback_queue.empty() ? never : feedback_queue.front().first;
            double next = std::min({next_dco_edge, feedback, early_time});
            if (next > until) break;
            if (next == next_dco_edge) {
                dco_edge(next);
            } else if (next == feedback) {
                bool level = feedback_queue.front().second;
                feedback_queue.erase(feedback_queue.begin());
                feedback_edge(next, level);
            } else {
                early_time = never;
                top->early = early_next;
                top->eval();
            }
        }
        time = std::max(time, until);
    }

    void take_outputs(double at) {
        unsigned next_band = held_code ? held_code->first : top->band;
        unsigned next_fine = held_code ? held_code->second : top->fine;
        band = next_band;
        // The logic's flops take their reset values at the first edges, which is no code step
        if (top->rst_n)
            pending_kick += tables.fine_kick_s_per_code *
                            (static_cast<double>(next_fine) - static_cast<double>(fine));
        fine = next_fine;
        pd = top->pd;
        bool reset_divider = top->div_rst;
        div_sel = top->div_sel;

        // Divider restart: held low while div_rst is high, counting from the next ph1 edge
        if (reset_divider && !div_rst) {
            divider_running = false;
            first_feedback.reset();
            feedback_queue.clear();
            if (feedback_level) schedule_feedback(at + tables.divider.delay_s, false);
        } else if (!reset_divider && div_rst) {
            divider_running = true;
            divider_ratio = ratio_of(div_sel);
            divider_index = 0;
            first_feedback.reset();
        }
        div_rst = reset_divider;
    }

    bool feedback_level_at(double at, double& distance) const {
        bool level = false;
        distance = never;
        for (const auto& [edge_time, edge_level] : feedback_history) {
            distance = std::min(distance, std::fabs(edge_time - at));
            if (edge_time <= at) level = edge_level;
        }
        for (const auto& [edge_time, edge_level] : feedback_queue)
            distance = std::min(distance, std::fabs(edge_time - at));
        return level;
    }

    void decide(double edge) {
        double sample = edge + tables.detector.offset_s + (noisy ? normal(jitter.detector_s) : 0.0);
        advance(std::max(sample, time));
        double distance = never;
        bool level = feedback_level_at(sample, distance);
        record.metastable = distance < tables.detector.window_s;
        if (record.metastable) level = uniform(random) < 0.5;
        record.early = level;
        early_next = level;
        early_time = edge + tables.detector.clk_to_q_s;
    }

    void update_poles() {
        for (std::size_t index = 0; index < pole_state.size(); ++index) {
            double decay = std::exp(-2.0 * pi * jitter.dco_frequency[index].corner_hz *
                                    options.reference_period_s);
            pole_state[index] =
                decay * pole_state[index] + std::sqrt(1.0 - decay * decay) * gauss(random);
        }
    }

    std::optional<double> phase_error(double edge) const {
        std::optional<double> best;
        for (const auto& [edge_time, edge_level] : feedback_history) {
            if (!edge_level) continue;
            double error = edge_time - edge;
            if (std::fabs(error) < 0.5 * options.reference_period_s &&
                (!best || std::fabs(error) < std::fabs(*best)))
                best = error;
        }
        return best;
    }

    unsigned read(unsigned address) {
        top->reg_addr = address & 15u;
        top->eval();
        return top->reg_rdata;
    }

    void step() {
        double edge = reference_edge(cycle);
        if (noisy) edge += normal(jitter.reference_s);
        advance(edge);

        // Rising edge: the logic takes early and any write, and the DAC and divider follow
        top->clk = 1;
        top->eval();
        top->reg_we = 0;
        top->eval();
        if (noisy) update_poles();
        bool was_stopped = !dco_running;
        take_outputs(edge);
        if (pd && dco_running) {
            retune(edge);
            dco_running = false;
            next_dco_edge = never;
        } else if (!pd && was_stopped) {
            dco_running = true;
            dco_phase = 0.0;
            dco_time = edge;
            dco_extra = 0.0;
            retune(edge);
        } else {
            retune(edge);
        }
        decide(edge);

        // Falling edge, then the record
        double middle = edge + 0.5 * options.reference_period_s;
        advance(middle);
        top->clk = 0;
        top->eval();

        record.cycle = cycle;
        record.time_s = edge;
        record.phase_error_s = phase_error(edge);
        record.band = band;
        record.fine = fine;
        record.div_rst = div_rst;
        record.div_sel = div_sel;
        record.pd = pd;
        record.filter_bypass = top->filter_bypass;
        record.lock = top->lock;
        record.lol = top->lol;
        record.cal_err = top->cal_err;
        record.status = read(reg::status);
        record.gear = (record.status >> 3) & 3u;
        record.sequencer = (record.status >> 8) & 15u;
        record.dco_frequency_hz = dco_running ? dco_frequency : 0.0;
        ++cycle;
    }
};

LoopSim::LoopSim(const LoopTables& tables, const SimOptions& options)
    : state_(std::make_unique<State>(tables, options)) {}

LoopSim::LoopSim(const CornerTables& tables, const SimOptions& options)
    : LoopSim(loop_tables(tables), options) {}

LoopSim::LoopSim(const std::string& table_folder, const SimOptions& options)
    : LoopSim(read_loop_tables(table_folder), options) {}

LoopSim::~LoopSim() = default;

void LoopSim::reset(int cycles) {
    auto& state = *state_;
    state.top->rst_n = 0;
    state.top->eval();
    for (int index = 0; index < cycles; ++index) state.step();
    state.top->rst_n = 1;
    state.top->eval();
    state.release_time = state.time;
}

double LoopSim::reset_release_s() const { return state_->release_time; }

void LoopSim::write(unsigned address, unsigned value) {
    auto& state = *state_;
    state.top->reg_addr = address & 15u;
    state.top->reg_wdata = value & 0xffffu;
    state.top->reg_we = 1;
    state.top->eval();
    state.step();
}

unsigned LoopSim::read(unsigned address) { return state_->read(address); }

long LoopSim::run(long cycles, const CycleObserver& observer) {
    long done = 0;
    while (done < cycles) {
        state_->step();
        ++done;
        if (observer && !observer(state_->record)) break;
    }
    return done;
}

void LoopSim::release_code() { state_->held_code.reset(); }

void LoopSim::shift_reference(double seconds) { state_->reference_shift += seconds; }

void LoopSim::set_frequency_offset(std::function<double(double)> offset) {
    state_->options.frequency_offset = std::move(offset);
}

double LoopSim::next_reference_edge_s() const { return state_->reference_edge(state_->cycle); }

const CycleRecord& LoopSim::last() const { return state_->record; }
double LoopSim::time_s() const { return state_->time; }
long LoopSim::cycle() const { return state_->cycle; }
const LoopTables& LoopSim::tables() const { return state_->tables; }
std::optional<double> LoopSim::first_feedback_edge_s() const { return state_->first_feedback; }

// Scenarios

unsigned ratio_field(int ratio) {
    if (ratio < 6 || ratio > 8) throw SimError("ratio " + std::to_string(ratio) + " is not 6, 7 or 8");
    return static_cast<unsigned>(ratio - 6);
}

StepStart read_step_start(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw SimError(path + ": cannot open");
    std::map<std::string, double> values;
    bool header = false;
    std::string line;
    int number = 0;
    const std::vector<std::string> names = {"band",  "fine",        "kp",       "ki",
                                            "gear_start", "hold_cycles", "gear_end",
                                            "gear16_cycles", "gear4_cycles", "cycles",
                                            "first_error_s", "ratio"};
    while (std::getline(file, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (!line.empty() && line[0] == '#') continue;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        std::string where = path + ":" + std::to_string(number);
        if (fields.empty()) throw SimError(where + " is blank");
        if (!header) {
            if (fields != std::vector<std::string>{"name", "value"})
                throw SimError(where + ": columns must be 'name value'");
            header = true;
            continue;
        }
        if (fields.size() != 2) throw SimError(where + ": expected 2 fields");
        if (std::find(names.begin(), names.end(), fields[0]) == names.end())
            throw SimError(where + ": unknown row '" + fields[0] + "'");
        if (values.count(fields[0])) throw SimError(where + ": row '" + fields[0] + "' appears twice");
        const char* begin = fields[1].c_str();
        char* end = nullptr;
        double value = std::strtod(begin, &end);
        if (end == begin || *end != '\0' || !std::isfinite(value))
            throw SimError(where + ": '" + fields[1] + "' is not a finite number");
        values[fields[0]] = value;
    }
    if (!header) throw SimError(path + ": no column names");
    for (const auto& name : names)
        if (!values.count(name)) throw SimError(path + ": no row '" + name + "'");

    auto whole = [&](const std::string& name, double low, double high) {
        double value = values[name];
        if (value != std::floor(value) || value < low || value > high)
            throw SimError(path + ": " + name + " must be a whole number from " +
                           std::to_string(static_cast<long>(low)) + " to " +
                           std::to_string(static_cast<long>(high)));
        return static_cast<long>(value);
    };
    StepStart start;
    start.band = static_cast<int>(whole("band", 0, 31));
    start.fine = values["fine"];
    if (start.fine < 0.0 || start.fine >= 512.0) throw SimError(path + ": fine must lie in 0 to 511");
    start.kp = static_cast<unsigned>(whole("kp", 0, 65535));
    start.ki = static_cast<unsigned>(whole("ki", 0, 65535));
    start.gear_start = static_cast<unsigned>(whole("gear_start", 0, 3));
    start.gear_end = static_cast<unsigned>(whole("gear_end", 0, 3));
    start.cycles = whole("cycles", 1, 1e6);
    start.hold_cycles = whole("hold_cycles", 0, static_cast<double>(start.cycles));
    start.gear16_cycles = whole("gear16_cycles", 0, static_cast<double>(start.cycles));
    start.gear4_cycles = whole("gear4_cycles", 0, static_cast<double>(start.cycles));
    if ((start.gear16_cycles > 0 || start.gear4_cycles > 0) &&
        (start.gear_start != 0 || start.gear_end != 3))
        throw SimError(path + ": the 16x and 4x cycles need gear_start 0 and gear_end 3");
    start.ratio = static_cast<int>(whole("ratio", 6, 8));
    start.first_error_s = values["first_error_s"];
    if (start.first_error_s == 0.0) throw SimError(path + ": first_error_s must not be zero");
    return start;
}

Curve run_step(const LoopTables& tables, const StepStart& start, std::uint64_t seed) {
    if (!tables.dco.has_band(start.band))
        throw SimError("step: the DCO table holds no points in the start's band " +
                       std::to_string(start.band));
    unsigned whole = static_cast<unsigned>(std::floor(start.fine));
    long fraction = std::lround((start.fine - whole) * 4096.0);
    if (fraction == 4096) {
        ++whole;
        fraction = 0;
    }
    whole = std::min(whole, 511u);

    SimOptions options;
    options.seed = seed;
    options.held_code = std::make_pair(static_cast<unsigned>(start.band), whole);
    LoopSim sim(tables, options);
    sim.reset();
    sim.run(reset_sync_cycles);

    // Codes, gains and gear
    sim.write(reg::preset_band, static_cast<unsigned>(start.band));
    sim.write(reg::preset_fine, whole);
    sim.write(reg::preset_frac, static_cast<unsigned>(fraction));
    sim.write(reg::gear, start.gear_start);
    sim.write(reg::kp_track, start.kp);
    sim.write(reg::ki_track, start.ki);
    unsigned control = ratio_field(start.ratio) | reg::mode_preset | reg::gear_hold;
    sim.write(reg::ctrl, control);
    sim.run(4);

    // Close, then wait for the divider's first edge
    sim.release_code();
    sim.write(reg::ctrl, control | reg::close);
    for (int cycle = 0; cycle < 8 && !sim.first_feedback_edge_s(); ++cycle) sim.run(1);
    if (!sim.first_feedback_edge_s())
        throw SimError("step: no fb_clk edge within 8 cycles of the close");

    // Reference phase step that leaves the first error at the next edge; edges after the
    // first come the divider's delay, not its restart latency, after their ph1 edge
    double feedback_period = start.ratio / sim.last().dco_frequency_hz;
    double edge = sim.next_reference_edge_s();
    double first = *sim.first_feedback_edge_s() - tables.divider.restart_latency_s +
                   tables.divider.delay_s;
    double predicted = first + feedback_period * std::round((edge - first) / feedback_period);
    sim.shift_reference(predicted - edge - start.first_error_s);

    Curve curve;
    long index = 0;
    auto keep = [&](const CycleRecord& record) {
        if (record.phase_error_s) curve.push_back({index, *record.phase_error_s});
        ++index;
        return true;
    };
    std::vector<std::pair<long, unsigned>> writes;
    long at = start.hold_cycles;
    if (start.gear16_cycles > 0) {
        writes.push_back({at, 1});
        at += start.gear16_cycles;
    }
    if (start.gear4_cycles > 0) {
        writes.push_back({at, 2});
        at += start.gear4_cycles;
    }
    writes.push_back({at, start.gear_end});
    for (const auto& [cycle, gear] : writes) {
        if (cycle < index || cycle >= start.cycles) break;
        sim.run(cycle - index, keep);
        sim.write(reg::gear, gear);
        keep(sim.last());
    }
    sim.run(start.cycles - index, keep);
    return curve;
}

namespace {

// Runs until lock at the ratio, counting cycles from the present one
LockOutcome wait_for_lock(LoopSim& sim, int ratio, double since, long cycle_limit, bool need_unlock) {
    LockOutcome outcome;
    unsigned field = ratio_field(ratio);
    bool unlocked = !need_unlock;
    unsigned state = sim.last().sequencer;
    unsigned gear = sim.last().gear;
    std::ostringstream timeline;
    timeline.setf(std::ios::fixed);
    timeline.precision(2);
    long used = sim.run(cycle_limit, [&](const CycleRecord& record) {
        if (record.sequencer != state || record.gear != gear) {
            state = record.sequencer;
            gear = record.gear;
            timeline << " " << (record.time_s - since) * 1e6 << ":s" << state << "g" << gear;
        }
        if (!record.lock) unlocked = true;
        if (unlocked && record.lock && record.div_sel == field) {
            outcome.locked = true;
            outcome.time_s = record.time_s - since;
        }
        return !outcome.locked;
    });
    outcome.cycles = used;
    outcome.timeline = timeline.str();

    // A lock that falls again soon after is no lock
    if (outcome.locked) {
        long held = 0;
        sim.run(lock_confirm_cycles, [&](const CycleRecord& record) {
            if (!record.lock || record.lol) return false;
            ++held;
            return true;
        });
        if (held < lock_confirm_cycles) {
            outcome.locked = false;
            outcome.reason = "lock fell " + std::to_string(held + 1) + " cycles after it rose at " +
                             std::to_string(outcome.time_s * 1e6) + " us";
            return outcome;
        }
    }
    if (!outcome.locked) {
        const CycleRecord& last = sim.last();
        std::ostringstream reason;
        reason << "no lock within " << cycle_limit << " cycles (sequencer state " << last.sequencer
               << ", band " << last.band << ", fine " << last.fine << ", gear " << last.gear
               << ", cal_err " << last.cal_err << ")";
        if (need_unlock && !unlocked) reason.str("lock never fell after the ratio write");
        outcome.reason = reason.str();
    }
    return outcome;
}

}  // namespace

LockOutcome run_lock(const LoopTables& tables, const SimJitter& jitter, int ratio,
                     std::uint64_t seed, long cycle_limit) {
    SimOptions options;
    options.seed = seed;
    options.jitter = jitter;
    LoopSim sim(tables, options);
    sim.reset();
    double release = sim.reset_release_s();

    // The reset ratio is 8; another is written as soon as the logic leaves reset and
    // the sequencer restarted
    long used = 0;
    if (ratio != 8) {
        used = sim.run(reset_sync_cycles);
        sim.write(reg::ctrl, ratio_field(ratio) | reg::mode_normal | reg::restart);
        ++used;
        if (sim.read(reg::status) & reg::status_refused) {
            LockOutcome outcome;
            outcome.reason = "the ratio write after reset was refused";
            return outcome;
        }
    }
    LockOutcome outcome = wait_for_lock(sim, ratio, release, cycle_limit - used, false);
    outcome.cycles += used;
    return outcome;
}

LockOutcome run_relock(const LoopTables& tables, const SimJitter& jitter, int from_ratio,
                       int to_ratio, std::uint64_t seed, long cycle_limit) {
    SimOptions options;
    options.seed = seed;
    options.jitter = jitter;
    LoopSim sim(tables, options);
    sim.reset();
    double release = sim.reset_release_s();
    if (from_ratio != 8) {
        sim.run(reset_sync_cycles);
        sim.write(reg::ctrl, ratio_field(from_ratio) | reg::mode_normal | reg::restart);
        if (sim.read(reg::status) & reg::status_refused) {
            LockOutcome outcome;
            outcome.reason = "the ratio write after reset was refused";
            return outcome;
        }
    }
    LockOutcome first = wait_for_lock(sim, from_ratio, release, cycle_limit, false);
    if (!first.locked) {
        first.reason = "first lock at ratio " + std::to_string(from_ratio) + ": " + first.reason;
        return first;
    }

    sim.write(reg::ctrl, ratio_field(to_ratio) | reg::mode_normal);
    double written = sim.last().time_s;
    if (sim.read(reg::status) & reg::status_refused) {
        LockOutcome outcome;
        outcome.reason = "the ratio write while locked was refused";
        return outcome;
    }
    LockOutcome outcome = wait_for_lock(sim, to_ratio, written, cycle_limit - 1, true);
    outcome.cycles += 1;
    return outcome;
}

}  // namespace prilok
