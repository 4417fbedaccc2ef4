#include <algorithm>
#include <cmath>
#include <cstdint>
#include <exception>
#include <functional>
#include <iostream>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "prilok/budget.hpp"
#include "prilok/compare.hpp"
#include "prilok/format.hpp"
#include "prilok/loop_sim.hpp"
#include "prilok/tables.hpp"

namespace {

using prilok::SimError;

// Three times the specification's 10 us, so a slow lock still shows its time
constexpr long cycle_limit = 3000;

const char* usage =
    "usage: prilok_model budget  --tables DIR --ratio N\n"
    "       prilok_model lock    --tables DIR --ratio N --seeds S\n"
    "       prilok_model relock  --tables DIR --from N --to N --seeds S\n"
    "       prilok_model step    --tables DIR --start FILE --out CURVE\n"
    "       prilok_model compare --transistor CURVE --model CURVE\n"
    "       prilok_model track-step --typical DIR [--tables DIR ...]\n";

using Options = std::map<std::string, std::string>;

Options parse_options(const std::vector<std::string>& arguments,
                      const std::vector<std::string>& names) {
    Options options;
    for (std::size_t index = 1; index < arguments.size(); index += 2) {
        const std::string& key = arguments[index];
        if (key.rfind("--", 0) != 0) throw SimError("unexpected argument '" + key + "'");
        std::string name = key.substr(2);
        if (std::find(names.begin(), names.end(), name) == names.end())
            throw SimError("unknown option " + key + " for " + arguments[0]);
        if (index + 1 >= arguments.size()) throw SimError(key + " needs a value");
        if (options.count(name)) throw SimError(key + " given twice");
        options[name] = arguments[index + 1];
    }
    for (const auto& name : names)
        if (!options.count(name)) throw SimError(arguments[0] + " needs --" + name);
    return options;
}

long whole_number(const Options& options, const std::string& name, long low, long high) {
    const std::string& text = options.at(name);
    std::size_t used = 0;
    long value = 0;
    try {
        value = std::stol(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size() || value < low || value > high)
        throw SimError("--" + name + " must be a whole number from " + std::to_string(low) +
                       " to " + std::to_string(high));
    return value;
}

void figure(const std::string& name, double value, int decimals = 3) {
    std::cout << name << " = " << prilok::format_decimal(value, decimals) << "\n";
}

// The loop's blocks, saying whether a DAC kick comes with them
prilok::LoopTables loop_tables(const std::string& folder,
                               prilok::DcoBands needed = prilok::DcoBands::every) {
    auto tables = prilok::read_loop_tables(folder, needed);
    if (prilok::has_kick_table(folder))
        std::cout << "# DAC kick " << prilok::format_decimal(tables.fine_kick_s_per_code * 1e12, 4)
                  << " ps a fine code, from dac_kick.tsv\n";
    else
        std::cout << "# no dac_kick.tsv, so a fine code step moves the DCO frequency only\n";
    return tables;
}

// The budget, or where the detector jitter has no fixed point, its bound at the search
// limit; the second value says which
std::pair<prilok::Budget, bool> budget_or_bound(const prilok::CornerTables& tables,
                                                const prilok::BudgetSettings& settings) {
    try {
        return {prilok::solve_budget(tables, settings), false};
    } catch (const prilok::NoFixedPoint&) {
        return {prilok::budget_at_sigma(tables, settings, prilok::sigma_search_limit_s), true};
    }
}

int budget(const std::vector<std::string>& arguments) {
    auto options = parse_options(arguments, {"tables", "ratio"});
    int ratio = static_cast<int>(whole_number(options, "ratio", 6, 8));
    auto tables = prilok::read_corner_tables(options["tables"]);
    prilok::BudgetSettings settings;
    settings.ratio = ratio;
    auto [result, bounded] = budget_or_bound(tables, settings);
    double limit_ps = prilok::sigma_search_limit_s * 1e12;
    std::cout << "# logic's tracking step " << prilok::format_decimal(prilok::logic_kp_s(ratio) * 1e12, 4)
              << " ps (KpTime " << prilok::tracking_kp_time[ratio - 6] << "), ki "
              << prilok::format_decimal(prilok::logic_ki_per_ratio_hz(ratio), 2) << " Hz x N (KiTime "
              << prilok::tracking_ki_time[ratio - 6] << "), D " << result.operating.count_difference
              << ", KP " << result.operating.kp_code << ", KI " << result.operating.ki_code << "\n";

    if (bounded)
        std::cout << "# no detector jitter fixed point below " << prilok::format_decimal(limit_ps, 0)
                  << " ps: the bandwidth is at most its value there (band " << result.operating.band
                  << ", fine " << prilok::format_decimal(result.operating.fine, 2) << ")\n";
    else
        std::cout << "# tracking gear at band " << result.operating.band << ", fine "
                  << prilok::format_decimal(result.operating.fine, 2) << ", detector sigma "
                  << prilok::format_decimal(result.detector_sigma_s * 1e12, 3) << " ps\n";
    figure("bandwidth_mhz", result.bandwidth_hz * 1e-6);

    // Calibration counts forced by plus and minus 2
    double lowest = result.bandwidth_hz;
    double highest = result.bandwidth_hz;
    bool any_bound = bounded;
    for (int count_error : {-2, 2}) {
        prilok::BudgetSettings forced = settings;
        forced.count_error = count_error;
        auto [forced_result, forced_bounded] = budget_or_bound(tables, forced);
        lowest = std::min(lowest, forced_result.bandwidth_hz);
        highest = std::max(highest, forced_result.bandwidth_hz);
        any_bound = any_bound || forced_bounded;
    }
    std::cout << "# bandwidth with the calibration count difference forced by -2, 0 and +2"
              << (any_bound ? ", upper bounds where there is no fixed point" : "") << "\n";
    figure("bandwidth_min_mhz", lowest * 1e-6);
    figure("bandwidth_max_mhz", highest * 1e-6);

    // Without a fixed point only the bound is a figure; the sources at the search
    // limit would read as a budget, so they are left out
    if (bounded) {
        std::cout << "# estimate: no fixed point, so the jitter is at least the search limit of "
                  << prilok::format_decimal(limit_ps, 0) << " ps, and no source is listed\n";
        figure("jitter_rms_ps", limit_ps);
        return 0;
    }
    std::cout << "# estimate: linear budget from simulated block noise, 10 kHz to 50 MHz\n";
    figure("jitter_rms_ps", result.jitter_rms_s * 1e12);
    for (const auto& source : result.sources) figure("jitter_" + source.name + "_ps", source.rms_s * 1e12);
    return 0;
}

// Worst over seeds 1 to S; a seed that does not lock counts as the cycle limit
int lock_figure(const std::string& name, long seeds,
                const std::function<prilok::LockOutcome(std::uint64_t)>& scenario) {
    double worst = -1.0;
    long locked = 0;
    std::string worst_timeline;
    long worst_seed = 0;
    double limit = cycle_limit * prilok::reference_period_s;
    for (long seed = 1; seed <= seeds; ++seed) {
        auto outcome = scenario(static_cast<std::uint64_t>(seed));
        double time = outcome.time_s;
        if (outcome.locked) {
            ++locked;
        } else {
            std::cout << "# seed " << seed << " did not lock, counted as the " << cycle_limit
                      << "-cycle limit: " << outcome.reason << "\n";
            time = limit;
        }
        if (time > worst) {
            worst = time;
            worst_seed = seed;
            worst_timeline = outcome.timeline;
        }
    }
    std::cout << "# " << locked << " of " << seeds << " seeds locked; seed " << worst_seed
              << " (us:state,gear):" << worst_timeline << "\n";
    figure(name, worst * 1e6);
    return 0;
}

int lock(const std::vector<std::string>& arguments) {
    auto options = parse_options(arguments, {"tables", "ratio", "seeds"});
    int ratio = static_cast<int>(whole_number(options, "ratio", 6, 8));
    long seeds = whole_number(options, "seeds", 1, 10000);
    auto tables = prilok::read_corner_tables(options["tables"]);
    auto loop = loop_tables(options["tables"]);
    auto jitter = prilok::sim_jitter(tables, ratio);
    return lock_figure("lock_time_us", seeds, [&](std::uint64_t seed) {
        return prilok::run_lock(loop, jitter, ratio, seed, cycle_limit);
    });
}

int relock(const std::vector<std::string>& arguments) {
    auto options = parse_options(arguments, {"tables", "from", "to", "seeds"});
    int from = static_cast<int>(whole_number(options, "from", 6, 8));
    int to = static_cast<int>(whole_number(options, "to", 6, 8));
    if (from == to) throw SimError("--from and --to must differ");
    long seeds = whole_number(options, "seeds", 1, 10000);
    auto tables = prilok::read_corner_tables(options["tables"]);
    auto loop = loop_tables(options["tables"]);
    auto jitter = prilok::sim_jitter(tables, to);
    return lock_figure("relock_us", seeds, [&](std::uint64_t seed) {
        return prilok::run_relock(loop, jitter, from, to, seed, cycle_limit);
    });
}

// The typical corner first, then every other --tables folder as a corner
int track_step(const std::vector<std::string>& arguments) {
    std::vector<std::string> folders;
    bool typical = false;
    for (std::size_t index = 1; index < arguments.size(); index += 2) {
        const std::string& key = arguments[index];
        if (key != "--tables" && key != "--typical")
            throw SimError("unknown option " + key + " for track-step");
        if (index + 1 >= arguments.size()) throw SimError(key + " needs a value");
        if (key == "--typical") {
            if (typical) throw SimError("--typical given twice");
            typical = true;
            folders.insert(folders.begin(), arguments[index + 1]);
        } else {
            folders.push_back(arguments[index + 1]);
        }
    }
    if (!typical) throw SimError("track-step needs --typical");
    std::vector<prilok::CornerTables> corners;
    for (const auto& folder : folders) corners.push_back(prilok::read_corner_tables(folder));

    prilok::StepSearch search;
    auto choice = prilok::choose_tracking_step(corners, search);
    auto mhz = [](double hz) { return prilok::format_decimal(hz * 1e-6, 2); };

    for (const auto& [corner, ratio] : choice.never_fixed)
        std::cout << "# no detector jitter fixed point below 1 ns at " << folders[corner] << ", ratio "
                  << ratio << ", for any step from 0.4 to 2.5 ps\n";
    std::cout << "# " << (choice.one_step ? "one step for every ratio" : "a step for each ratio")
              << (choice.met ? ", every corner and ratio within "
                             : ", and some corner or ratio outside ")
              << mhz(search.low_hz) << " to " << mhz(search.high_hz) << " MHz\n";
    for (const auto& step : choice.ratios) {
        std::string suffix = "_r" + std::to_string(step.ratio);
        std::cout << "# ratio " << step.ratio << ": ki for a damping of "
                  << prilok::format_decimal(search.damping, 1) << " at " << folders.front() << "\n";
        for (const auto& result : step.cases) {
            std::cout << "#   " << folders[result.corner] << ": ";
            if (result.fixed_point)
                std::cout << mhz(result.bandwidth_hz) << " MHz, damping "
                          << prilok::format_decimal(result.damping, 2) << ", detector sigma "
                          << prilok::format_decimal(result.detector_sigma_s * 1e12, 2) << " ps, jitter "
                          << prilok::format_decimal(result.jitter_rms_s * 1e12, 2) << " ps (estimate)\n";
            else if (!result.problem.empty())
                std::cout << result.problem << "\n";
            else
                std::cout << "no fixed point below 1 ns\n";
        }
        figure("kp_ps" + suffix, step.kp_s * 1e12, 4);
        figure("ki_per_ratio_hz" + suffix, step.ki_per_ratio_hz, 2);
        figure("kp_time" + suffix, step.kp_time, 0);
        figure("ki_time" + suffix, step.ki_time, 0);
        figure("typical_bandwidth_mhz" + suffix, step.cases.front().bandwidth_hz * 1e-6);
    }
    std::cout << "# worst at " << folders[choice.worst_corner] << ", ratio " << choice.worst_ratio << "\n";
    figure("worst_bandwidth_mhz", choice.worst_bandwidth_hz * 1e-6);
    figure("lowest_bandwidth_mhz", choice.lowest_bandwidth_hz * 1e-6);
    figure("highest_bandwidth_mhz", choice.highest_bandwidth_hz * 1e-6);
    std::cout << "# estimate: worst jitter over the corners and ratios that have a fixed point\n";
    figure("worst_jitter_rms_ps", choice.worst_jitter_rms_s * 1e12);
    figure("one_step", choice.one_step ? 1 : 0, 0);
    figure("step_met", choice.met ? 1 : 0, 0);
    return 0;
}

int step(const std::vector<std::string>& arguments) {
    // No random jitter here, so the noise tables are not read. The step never leaves its
    // preset band, so the DCO table may hold that band alone.
    auto options = parse_options(arguments, {"tables", "start", "out"});
    auto tables = loop_tables(options["tables"], prilok::DcoBands::listed);
    auto start = prilok::read_step_start(options["start"]);
    auto curve = prilok::run_step(tables, start);
    if (curve.empty()) throw SimError("step: no cycle had an fb_clk edge within half a period");
    prilok::write_curve(options["out"], curve);
    figure("model_first_error_ps", curve.front().phase_error_s * 1e12);
    return 0;
}

int compare(const std::vector<std::string>& arguments) {
    auto options = parse_options(arguments, {"transistor", "model"});
    auto transistor = prilok::read_curve(options["transistor"]);
    auto model = prilok::read_curve(options["model"]);
    auto result = prilok::compare_curves(transistor, model);
    std::cout << "# recovery window cycles " << result.first_cycle << " to "
              << prilok::format_decimal(result.window_end, 2)
              << ", step " << prilok::format_decimal(result.step_s * 1e12, 2)
              << " ps, largest difference at cycle " << result.worst_cycle << "\n";
    figure("step_error_pct", result.step_error_pct, 2);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> arguments(argv + 1, argv + argc);
    try {
        if (arguments.empty()) throw SimError("no command\n" + std::string(usage));
        const std::string& command = arguments[0];
        if (command == "budget") return budget(arguments);
        if (command == "lock") return lock(arguments);
        if (command == "relock") return relock(arguments);
        if (command == "step") return step(arguments);
        if (command == "track-step") return track_step(arguments);
        if (command == "compare") return compare(arguments);
        throw SimError("unknown command '" + command + "'\n" + usage);
    } catch (const std::exception& error) {
        std::cout.flush();
        std::cerr << "prilok_model: error: " << error.what() << "\n";
        return 1;
    }
}
