#include "prilok/loop_cli.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "prilok/waveform.hpp"

namespace prilok {

namespace {

double parse_number(const std::string& flag, const std::string& text) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw MeasureError(flag + " needs a number, got '" + text + "'");
    return value;
}

std::size_t parse_count(const std::string& flag, const std::string& text) {
    if (text.empty() || text.size() > 9 || text.find_first_not_of("0123456789") != std::string::npos)
        throw MeasureError(flag + " needs a whole number, got '" + text + "'");
    return static_cast<std::size_t>(std::stoul(text));
}

}  // namespace

const char* loop_measure_usage() {
    return "usage: loop_measure --wave FILE --vdd VOLTS --ratio N [--ref-period-ns 10]\n"
           "                    [--track-cycles 100] [--window-ps 100] [--skip-fb-edges K]\n"
           "                    [--from-ns T] [--correction-cycles N] [--curve FILE]\n"
           "                    [--settle-cycles K] [--window-start gear|turn]\n";
}

LoopCommand parse_loop_arguments(const std::vector<std::string>& arguments) {
    static const char* const known[] = {"--wave",          "--vdd",          "--ratio",
                                        "--ref-period-ns", "--track-cycles", "--window-ps",
                                        "--skip-fb-edges", "--from-ns",   "--correction-cycles",
                                        "--curve",           "--settle-cycles",
                                        "--window-start"};
    std::map<std::string, std::string> values;
    for (std::size_t index = 0; index < arguments.size(); index += 2) {
        const std::string& flag = arguments[index];
        bool is_known = false;
        for (const char* name : known) is_known = is_known || flag == name;
        if (!is_known) throw MeasureError("unknown argument '" + flag + "'");
        if (index + 1 >= arguments.size() || arguments[index + 1].rfind("--", 0) == 0)
            throw MeasureError(flag + " needs a value");
        if (!values.emplace(flag, arguments[index + 1]).second)
            throw MeasureError(flag + " is given twice");
    }
    for (const char* required : {"--wave", "--vdd", "--ratio"})
        if (!values.count(required)) throw MeasureError(std::string(required) + " is required");

    LoopCommand command;
    LoopSettings& settings = command.settings;
    command.wave_path = values["--wave"];
    if (command.wave_path.empty()) throw MeasureError("--wave needs a file name");

    settings.vdd = parse_number("--vdd", values["--vdd"]);
    if (!(settings.vdd > 0.0 && settings.vdd < 5.0))
        throw MeasureError("--vdd must lie between 0 and 5 V");

    std::size_t ratio = parse_count("--ratio", values["--ratio"]);
    if (ratio < 6 || ratio > 8) throw MeasureError("--ratio must be 6, 7 or 8");
    settings.ratio = static_cast<int>(ratio);

    if (values.count("--ref-period-ns")) {
        double period = parse_number("--ref-period-ns", values["--ref-period-ns"]);
        if (!(period > 0.0)) throw MeasureError("--ref-period-ns must be positive");
        settings.reference_period = period * 1e-9;
    }
    if (values.count("--track-cycles")) {
        settings.track_cycles = parse_count("--track-cycles", values["--track-cycles"]);
        if (settings.track_cycles < 2) throw MeasureError("--track-cycles must be at least 2");
    }
    if (values.count("--window-ps")) {
        double window = parse_number("--window-ps", values["--window-ps"]);
        if (!(window > 0.0)) throw MeasureError("--window-ps must be positive");
        settings.window = window * 1e-12;
    }
    if (values.count("--skip-fb-edges"))
        settings.skip_feedback_edges = parse_count("--skip-fb-edges", values["--skip-fb-edges"]);
    if (values.count("--from-ns")) {
        double from = parse_number("--from-ns", values["--from-ns"]);
        if (from < 0.0) throw MeasureError("--from-ns must not be negative");
        settings.from_time = from * 1e-9;
    }
    if (values.count("--correction-cycles")) {
        settings.correction_cycles =
            parse_count("--correction-cycles", values["--correction-cycles"]);
        if (settings.correction_cycles < 1)
            throw MeasureError("--correction-cycles must be at least 1");
    }
    if (values.count("--settle-cycles"))
        settings.settle_cycles = parse_count("--settle-cycles", values["--settle-cycles"]);
    if (values.count("--window-start")) {
        const std::string& start = values["--window-start"];
        if (start != "gear" && start != "turn")
            throw MeasureError("--window-start must be gear or turn, got '" + start + "'");
        settings.window_from_turn = start == "turn";
    }
    if (values.count("--curve")) {
        command.curve_path = values["--curve"];
        if (command.curve_path.empty()) throw MeasureError("--curve needs a file name");
    }
    return command;
}

int run_loop_measure(const std::vector<std::string>& arguments, std::ostream& out,
                     std::ostream& err) {
    if (arguments.size() == 1 && (arguments[0] == "--help" || arguments[0] == "-h")) {
        out << loop_measure_usage();
        return 0;
    }

    LoopCommand command;
    try {
        command = parse_loop_arguments(arguments);
    } catch (const MeasureError& error) {
        err << "loop_measure: " << error.what() << '\n' << loop_measure_usage();
        return 2;
    }

    try {
        Waveform wave = read_wrdata(command.wave_path);
        LoopFigures figures;
        try {
            figures = measure_loop(wave, command.settings);
        } catch (const MeasureError& error) {
            throw MeasureError(command.wave_path + ": " + error.what());
        }
        if (!command.curve_path.empty()) {
            std::ofstream curve(command.curve_path);
            write_curve(curve, figures.tracking);
            curve.close();
            if (!curve) throw MeasureError("cannot write " + command.curve_path);
        }
        std::ostringstream text;
        write_figures(text, figures);
        out << text.str();
        out.flush();
        if (!out) {
            err << "loop_measure: cannot write the figures\n";
            return 1;
        }
    } catch (const std::exception& error) {
        err << "loop_measure: " << error.what() << '\n';
        return 1;
    }
    return 0;
}

}  // namespace prilok
