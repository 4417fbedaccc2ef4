// Command line of loop_measure
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "prilok/loop_measure.hpp"

namespace prilok {

struct LoopCommand {
    std::string wave_path;
    std::string curve_path;  // empty: no curve file
    LoopSettings settings;
};

// Throws MeasureError on a bad argument
LoopCommand parse_loop_arguments(const std::vector<std::string>& arguments);

// Exit status of the tool. Figures reach out only when every one was measured.
int run_loop_measure(const std::vector<std::string>& arguments, std::ostream& out,
                     std::ostream& err);

const char* loop_measure_usage();

}  // namespace prilok
