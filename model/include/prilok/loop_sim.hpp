// Event-driven loop simulator around the Verilated prilok_logic
#pragma once

#include <cstdint>
#include <functional>
#include <memory>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "prilok/budget.hpp"
#include "prilok/compare.hpp"
#include "prilok/tables.hpp"

namespace prilok {

class SimError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// The blocks that the time-domain run draws on; the noise tables only set its jitter
struct LoopTables {
    DcoTable dco;
    DetectorTable detector;
    DividerTable divider;

    // Extra phase of a fine code step beyond its frequency change: the DCO's edges come
    // this much earlier for every code up (later for every code down), 0 for none
    double fine_kick_s_per_code = 0.0;
};

LoopTables loop_tables(const CornerTables& tables);

// dco.tsv, detector.tsv and divider.tsv of one run folder, and dac_kick.tsv (name value,
// row kick_s_per_code) where the folder has one
LoopTables read_loop_tables(const std::string& folder, DcoBands needed = DcoBands::every);
bool has_kick_table(const std::string& folder);

// Random jitter levels for the time-domain run; every level is rms and 0 turns its
// source off
struct NoisePole {
    double corner_hz = 0.0;
    double rms = 0.0;  // fractional frequency
};

struct SimJitter {
    double reference_s = 0.0;              // each reference edge, white
    double detector_s = 0.0;               // detector input, each decision
    double divider_s = 0.0;                // each fb_clk edge
    double dco_white_s2_per_s = 0.0;       // ring white noise: timing variance a second of run
    std::vector<NoisePole> dco_frequency;  // ring flicker, bias and DAC noise, first-order terms
};

// The budget's levels as drawn by the simulator; ring flicker becomes Lorentzians at
// half-decade corners from 1 kHz to 100 MHz
SimJitter sim_jitter(const TimeDomainLevels& levels);

// The budget's levels for a corner at a ratio (solve_budget's operating point)
SimJitter sim_jitter(const CornerTables& tables, int ratio);

struct SimOptions {
    std::uint64_t seed = 1;
    double reference_period_s = 10e-9;

    // Random jitter; empty means none
    std::optional<SimJitter> jitter;

    // Relative DCO frequency offset against time from construction (a 5 MHz step at
    // 800 MHz is 0.00625, a drift ramp a linear function); empty means none
    std::function<double(double)> frequency_offset;

    // DCO phase against the reference at time 0, as a fraction of a DCO period; a
    // negative value draws it from the seed
    double initial_dco_phase = -1.0;

    // DAC code (band, fine) that the DCO keeps from time 0 until release_code(), as the
    // transistor run holds its preset until the logic drives it; empty means the logic's
    // code throughout
    std::optional<std::pair<unsigned, unsigned>> held_code;
};

// Offset helpers
std::function<double(double)> frequency_step(double at_s, double relative);
std::function<double(double)> frequency_ramp(double start_s, double end_s, double from_relative,
                                             double to_relative);

// What one reference cycle left behind, taken at the cycle's falling ref_clk edge
struct CycleRecord {
    long cycle = 0;                       // reference rising edges since construction
    double time_s = 0.0;                  // this rising edge
    std::optional<double> phase_error_s;  // nearest fb_clk rising edge minus this edge, within half a period
    bool early = false;                   // decision taken at this edge, used by the logic at the next
    bool metastable = false;              // that decision fell inside the detector window
    unsigned band = 0;                    // DAC code in force after this edge
    unsigned fine = 0;
    unsigned gear = 0;                    // STATUS[4:3]
    bool lock = false;
    bool lol = false;
    bool cal_err = false;
    unsigned status = 0;                  // STATUS register
    unsigned sequencer = 0;               // STATUS[11:8]
    bool filter_bypass = false;
    bool div_rst = false;
    unsigned div_sel = 0;
    bool pd = false;
    double dco_frequency_hz = 0.0;        // true DCO frequency after this edge (table, offset, noise)
};

// Returns false to stop the run after this cycle
using CycleObserver = std::function<bool(const CycleRecord&)>;

class LoopSim {
public:
    // Starts at time 0 with rst_n low; call reset() to release it
    explicit LoopSim(const LoopTables& tables, const SimOptions& options = {});
    explicit LoopSim(const CornerTables& tables, const SimOptions& options = {});
    LoopSim(const std::string& table_folder, const SimOptions& options = {});
    ~LoopSim();
    LoopSim(const LoopSim&) = delete;
    LoopSim& operator=(const LoopSim&) = delete;

    // rst_n low for this many reference cycles, then released before the next edge; the
    // logic's synchroniser takes two more edges before a write counts
    void reset(int cycles = 4);
    double reset_release_s() const;

    // One reference cycle whose rising edge takes the write
    void write(unsigned address, unsigned value);

    // Combinational read; no time passes
    unsigned read(unsigned address);

    // Runs reference cycles until the count is reached or the observer returns false;
    // returns the cycles run
    long run(long cycles, const CycleObserver& observer = {});

    // The DCO follows the logic's code from the next reference edge on
    void release_code();

    // Moves every later reference edge by this time (a reference phase step)
    void shift_reference(double seconds);

    void set_frequency_offset(std::function<double(double)> offset);

    // Nominal time of the next reference rising edge, before its jitter
    double next_reference_edge_s() const;

    const CycleRecord& last() const;
    double time_s() const;
    long cycle() const;
    const LoopTables& tables() const;

    // Divider release: time of the first fb_clk rising edge after div_rst last fell
    std::optional<double> first_feedback_edge_s() const;

private:
    struct State;
    std::unique_ptr<State> state_;
};

// Register fields
namespace reg {
constexpr unsigned ctrl = 0, preset_band = 1, preset_fine = 2, preset_frac = 3, gear = 4,
                   kp_track = 5, ki_track = 6, manual_fine = 7, status = 8, band = 9, fine = 10,
                   fine_step = 11, error = 12, kp_used = 13, ki_used = 14, count = 15;
constexpr unsigned mode_normal = 0u << 2, mode_preset = 1u << 2, mode_manual = 2u << 2;
constexpr unsigned close = 1u << 4, power_down = 1u << 5, gear_hold = 1u << 6,
                   gain_override = 1u << 7, restart = 1u << 8;
constexpr unsigned status_refused = 1u << 6;
}  // namespace reg

// CTRL ratio field for a divide ratio of 6, 7 or 8; throws otherwise
unsigned ratio_field(int ratio);

// Start of the transistor run of the two-run split
struct StepStart {
    int band = 0;
    double fine = 0.0;
    unsigned kp = 0;
    unsigned ki = 0;
    unsigned gear_start = 0;
    long hold_cycles = 0;
    unsigned gear_end = 3;
    long gear16_cycles = 0;  // cycles in 16x and in 4x between the writes, 0 for none
    long gear4_cycles = 0;
    long cycles = 0;
    double first_error_s = 0.0;
    int ratio = 8;
};

StepStart read_step_start(const std::string& path);

// Preset mode from reset with the start's codes and gains and the gear held, a
// reference phase step that sets the first error, then GEAR written after the hold,
// down through 16x and 4x when their cycles are given, as the transistor run wrote it;
// no random jitter, as in the transistor run. Cycle 0 is the first reference edge
// after the step. The DCO holds the start's code until the close, as the transistor
// run's does, so the DCO table needs only the start's band.
Curve run_step(const LoopTables& tables, const StepStart& start, std::uint64_t seed = 1);

struct LockOutcome {
    bool locked = false;
    double time_s = 0.0;   // from reset release (lock) or from the ratio write (relock)
    long cycles = 0;
    std::string reason;    // why it did not lock
    std::string timeline;  // us:sSTATEgGEAR at every change of sequencer state or gear
};

// Normal mode from reset at a ratio, with the given jitter (sim_jitter of the corner at
// that ratio), until lock or the limit; lock counts only when it then holds for 256
// cycles without loss of lock
LockOutcome run_lock(const LoopTables& tables, const SimJitter& jitter, int ratio,
                     std::uint64_t seed, long cycle_limit);

// Lock at one ratio, write the other while locked and time the new lock; the jitter is
// that of the ratio timed
LockOutcome run_relock(const LoopTables& tables, const SimJitter& jitter, int from_ratio,
                       int to_ratio, std::uint64_t seed, long cycle_limit);

}  // namespace prilok
