// Tests of the corner table reader
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <regex>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "prilok/error.hpp"
#include "prilok/tables.hpp"

namespace fs = std::filesystem;

namespace {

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
        text.precision(12);
        text << what << ": got " << actual << ", expected " << expected << " +/- " << tolerance;
        throw Failure(text.str());
    }
}

// Returns the error text so a case can check that it names the file
template <typename Action>
std::string expect_throw(Action action, const std::string& what) {
    try {
        action();
    } catch (const prilok::MeasureError& error) {
        return error.what();
    }
    throw Failure(what + ": no MeasureError");
}

// Good corner tables

double fixture_frequency_hz(int band, int fine) { return 430e6 + 37e6 * band + 0.15e6 * fine; }

std::string dco_text(bool with_idco = false) {
    std::ostringstream text;
    text << "# dco_tune at tt\n";
    text << (with_idco ? "band\tfine\tperiod_s\tidco_a\n" : "band fine period_s\n");
    for (int band = 0; band < prilok::dco_bands; ++band) {
        for (int fine : {0, 256, 511}) {
            char line[96];
            if (with_idco)
                std::snprintf(line, sizeof line, "%d\t%d\t%.9e\t%.6e\n", band, fine,
                              1 / fixture_frequency_hz(band, fine), 50e-6 + 5e-6 * band + 1e-8 * fine);
            else
                std::snprintf(line, sizeof line, "%d %d %.9e\n", band, fine,
                              1 / fixture_frequency_hz(band, fine));
            text << line;
        }
    }
    return text.str();
}

const std::string detector_text =
    "name value\n"
    "offset_s 1.5e-12\n"
    "tau_s 8e-12\n"
    "clk_to_q_s 60e-12\n"
    "window_s 2e-12\n"
    "jitter_s 0.4e-12\n";

const std::string divider_text =
    "name value\n"
    "delay_s 150e-12\n"
    "restart_latency_s 400e-12\n"
    "jitter_s 0.2e-12\n";

const std::string dco_noise_text =
    "# .noise and ISF\n"
    "name value\n"
    "f0_hz 800e6\n"
    "white_c 200\n"
    "flicker_c 2e7\n"
    "kdco_hz_per_a 4e12\n"
    "isf_rms 0.21\n";

std::string idco_noise_text() {
    std::ostringstream text;
    text << "freq_hz s_a2_per_hz\n";
    for (int row = 0; row < 16; ++row) {
        double f = 1e3 * std::pow(1e5, row / 15.0);
        text << f << ' ' << 1e-22 / (1 + f * f / 1e10) << '\n';
    }
    return text.str();
}

struct CornerText {
    std::string dco = dco_text();
    std::string detector = detector_text;
    std::string divider = divider_text;
    std::string dco_noise = dco_noise_text;
    std::string idco_noise = idco_noise_text();
};

fs::path write_corner(const std::string& name, const CornerText& text,
                      const std::string& skipped = "") {
    fs::path folder = scratch / name;
    fs::create_directories(folder);
    std::vector<std::pair<std::string, const std::string*>> files = {
        {"dco.tsv", &text.dco},
        {"detector.tsv", &text.detector},
        {"divider.tsv", &text.divider},
        {"dco_noise.tsv", &text.dco_noise},
        {"idco_noise.tsv", &text.idco_noise}};
    for (const auto& [file, content] : files) {
        if (file == skipped) continue;
        std::ofstream out(folder / file, std::ios::binary);
        out << *content;
    }
    return folder;
}

std::string replace_once(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at == std::string::npos) throw Failure("test text has no '" + from + "'");
    return text.replace(at, from.size(), to);
}

std::string drop_lines(const std::string& text, const std::regex& pattern) {
    std::istringstream in(text);
    std::ostringstream out;
    std::string line;
    while (std::getline(in, line))
        if (!std::regex_search(line, pattern)) out << line << '\n';
    return out.str();
}

// Reading a good folder

void test_good_corner() {
    auto tables = prilok::read_corner_tables(write_corner("good", CornerText{}).string());
    expect(!tables.dco.has_idco(), "idco_a column absent");
    expect(tables.dco.points(9).size() == 3, "three codes a band");
    expect_near(tables.dco.frequency_hz(9, 256), fixture_frequency_hz(9, 256), 1.0, "band 9 fine 256");
    expect_near(tables.detector.offset_s, 1.5e-12, 1e-20, "detector offset");
    expect_near(tables.detector.jitter_s, 0.4e-12, 1e-20, "detector jitter");
    expect_near(tables.divider.restart_latency_s, 400e-12, 1e-20, "restart latency");
    expect_near(tables.dco_noise.white_c, 200, 1e-9, "white_c");
    expect_near(tables.dco_noise.kdco_hz_per_a, 4e12, 1.0, "kdco");
    expect(tables.idco_noise.freq_hz().size() == 16, "16 current noise rows");
}

void test_period_interpolation() {
    auto tables = prilok::read_corner_tables(write_corner("interpolate", CornerText{}).string());
    const auto& dco = tables.dco;
    double at_0 = 1 / fixture_frequency_hz(9, 0);
    double at_256 = 1 / fixture_frequency_hz(9, 256);
    double at_511 = 1 / fixture_frequency_hz(9, 511);

    // Linear in frequency between the measured codes, exact at them
    const double printed = 1e-9 * at_0;  // the table holds ten digits
    expect_near(dco.period_s(9, 0), at_0, printed, "period at code 0");
    expect_near(dco.period_s(9, 128), 1 / fixture_frequency_hz(9, 128), printed,
                "period halfway to 256");
    expect_near(dco.period_s(9, 256.25), 1 / (fixture_frequency_hz(9, 256) + 0.25 * 0.15e6),
                printed, "period just past 256");

    // The fixture is linear in frequency, 150 kHz a code
    double step = dco.fine_step_hz(9, 300);
    expect_near(step, (1 / at_511 - 1 / at_256) / 255, 10.0, "fine step at code 300");
    expect_near(step, 0.15e6, 0.15e6 * 0.002, "fine step of the fixture");

    expect_throw([&] { dco.period_s(9, -0.5); }, "fine below 0");
    expect_throw([&] { dco.period_s(9, 511.5); }, "fine above 511");
    expect_throw([&] { dco.period_s(32, 10); }, "band 32");
    expect_throw([&] { dco.idco_a(9, 10); }, "idco_a without its column");
}

void test_end_segment() {
    // Codes 32 and 480 only: 0 and 511 come from the one segment
    std::ostringstream text;
    text.precision(17);
    text << "band fine period_s\n";
    for (int band = 0; band < prilok::dco_bands; ++band)
        for (int fine : {480, 32})
            text << band << ' ' << fine << ' ' << 1e-9 / (1 + 0.001 * band + 0.0002 * fine) << '\n';
    std::istringstream in(text.str());
    auto dco = prilok::parse_dco_table(in, "two_codes");
    // The table is linear in frequency, so the end segment gives it exactly
    expect_near(dco.period_s(0, 0), 1e-9, 1e-20, "extrapolated to code 0");
    expect_near(dco.period_s(0, 511), 1e-9 / (1 + 0.0002 * 511), 1e-20,
                "extrapolated to code 511");
}

// Bands left out are allowed only where the caller asks for the listed bands alone
void test_listed_bands() {
    std::string text = drop_lines(dco_text(), std::regex("^([0-8]|1[0-9]|2[0-9]|3[01]) "));
    std::istringstream listed_in(text);
    auto dco = prilok::parse_dco_table(listed_in, "band_9.tsv", prilok::DcoBands::listed);
    expect(dco.has_band(9) && !dco.has_band(8) && !dco.has_band(10), "only band 9 held");
    expect_near(dco.frequency_hz(9, 256), fixture_frequency_hz(9, 256), 1.0, "band 9 fine 256");
    std::string message = expect_throw([&] { dco.period_s(8, 256); }, "lookup in band 8");
    expect(message.find("no points in band 8") != std::string::npos, "band 8 message: " + message);

    std::istringstream every_in(text);
    message = expect_throw([&] { prilok::parse_dco_table(every_in, "band_9.tsv"); },
                           "one band as a whole table");
    expect(message.find("band_9.tsv") != std::string::npos && message.find("band 0 ") != std::string::npos,
           "whole-table message: " + message);

    // A listed band still needs two codes
    std::istringstream short_in(drop_lines(text, std::regex("^9 (0|256) ")));
    expect_throw([&] { prilok::parse_dco_table(short_in, "short.tsv", prilok::DcoBands::listed); },
                 "listed band with one code");
}

void test_idco_column() {
    CornerText text;
    text.dco = dco_text(true);
    auto tables = prilok::read_corner_tables(write_corner("idco", text).string());
    expect(tables.dco.has_idco(), "idco_a column present");
    double low = 50e-6 + 5e-6 * 3;
    double high = low + 1e-8 * 256;
    expect_near(tables.dco.idco_a(3, 64), low + 0.25 * (high - low), 1e-15, "idco_a interpolated");
}

void test_current_noise_interpolation() {
    prilok::CurrentNoiseTable table({1e3, 1e5}, {1e-20, 1e-24});
    expect_near(table.density_a2_per_hz(1e4), 1e-22, 1e-30, "log-log halfway");
    expect_near(table.density_a2_per_hz(1e3), 1e-20, 1e-30, "first row");
    expect_throw([&] { table.density_a2_per_hz(500); }, "below the table");
    expect_throw([&] { table.density_a2_per_hz(2e5); }, "above the table");
}

void test_comments_and_line_ends() {
    std::string text = "# written by the detector bench\r\nname\tvalue\r\n  # a note\r\n"
                       "offset_s -2e-12\r\ntau_s 8e-12\r\nclk_to_q_s 6e-11\r\n"
                       "window_s 2e-12\r\njitter_s 0\r\n";
    std::istringstream in(text);
    auto detector = prilok::parse_detector_table(in, "detector.tsv");
    expect_near(detector.offset_s, -2e-12, 1e-21, "negative offset kept");
    expect(detector.jitter_s == 0, "zero jitter allowed");
}

// Damaged tables, one case each

struct Damage {
    std::string name;
    std::string file;  // the file that must be named in the error
    CornerText text;
    std::string skipped;
};

std::vector<Damage> damages() {
    std::vector<Damage> cases;
    auto add = [&](const std::string& name, const std::string& file,
                   const std::function<void(CornerText&)>& damage) {
        CornerText text;
        damage(text);
        cases.push_back({name, file, text, ""});
    };

    // Missing files
    for (const char* file : {"dco.tsv", "detector.tsv", "divider.tsv", "dco_noise.tsv", "idco_noise.tsv"})
        cases.push_back({std::string("missing ") + file, file, CornerText{}, file});

    // DCO table
    add("dco missing column", "dco.tsv", [](CornerText& t) {
        t.dco = std::regex_replace(t.dco, std::regex(" [0-9.e+-]+\n"), "\n");
        t.dco = replace_once(t.dco, "band fine period_s", "band fine");
    });
    add("dco extra column", "dco.tsv", [](CornerText& t) {
        t.dco = std::regex_replace(t.dco, std::regex("(\n[0-9][^\n]*)"), "$1 0.5");
        t.dco = replace_once(t.dco, "band fine period_s", "band fine period_s temp");
    });
    add("dco column twice", "dco.tsv",
        [](CornerText& t) { t.dco = replace_once(t.dco, "band fine period_s", "band fine fine"); });
    add("dco renamed column", "dco.tsv",
        [](CornerText& t) { t.dco = replace_once(t.dco, "period_s", "period"); });
    add("dco not a number", "dco.tsv",
        [](CornerText& t) {
            t.dco = std::regex_replace(t.dco, std::regex("\n9 256 [^\n]+"), "\n9 256 1.2ns");
        });
    add("dco word", "dco.tsv",
        [](CornerText& t) { t.dco = replace_once(t.dco, "\n4 0 ", "\n4 zero "); });
    add("dco nan", "dco.tsv", [](CornerText& t) {
        t.dco = std::regex_replace(t.dco, std::regex("\n3 256 [^\n]+"), "\n3 256 nan");
    });
    add("dco inf", "dco.tsv", [](CornerText& t) {
        t.dco = std::regex_replace(t.dco, std::regex("\n3 256 [^\n]+"), "\n3 256 inf");
    });
    add("dco zero period", "dco.tsv", [](CornerText& t) {
        t.dco = std::regex_replace(t.dco, std::regex("\n7 511 [^\n]+"), "\n7 511 0");
    });
    add("dco negative period", "dco.tsv", [](CornerText& t) {
        t.dco = std::regex_replace(t.dco, std::regex("\n7 511 [^\n]+"), "\n7 511 -1.1e-9");
    });
    add("dco band with one code", "dco.tsv",
        [](CornerText& t) { t.dco = drop_lines(t.dco, std::regex("^12 (0|256) ")); });
    add("dco band missing", "dco.tsv",
        [](CornerText& t) { t.dco = drop_lines(t.dco, std::regex("^31 ")); });
    add("dco code twice", "dco.tsv", [](CornerText& t) {
        t.dco = std::regex_replace(t.dco, std::regex("\n5 256 "), "\n5 0 ");
    });
    add("dco fine out of range", "dco.tsv", [](CornerText& t) {
        t.dco = std::regex_replace(t.dco, std::regex("\n5 511 "), "\n5 512 ");
    });
    add("dco fine not whole", "dco.tsv", [](CornerText& t) {
        t.dco = std::regex_replace(t.dco, std::regex("\n5 256 "), "\n5 256.5 ");
    });
    add("dco band out of range", "dco.tsv", [](CornerText& t) { t.dco += "32 0 1e-9\n"; });
    add("dco short row", "dco.tsv", [](CornerText& t) {
        t.dco = std::regex_replace(t.dco, std::regex("\n6 256 [^\n]+"), "\n6 256");
    });
    add("dco long row", "dco.tsv", [](CornerText& t) {
        t.dco = std::regex_replace(t.dco, std::regex("\n6 256 ([^\n]+)"), "\n6 256 $1 1e-9");
    });
    add("dco blank line", "dco.tsv",
        [](CornerText& t) { t.dco = replace_once(t.dco, "\n6 256 ", "\n\n6 256 "); });
    add("dco no header", "dco.tsv", [](CornerText& t) { t.dco = "# nothing measured\n"; });
    add("dco empty", "dco.tsv", [](CornerText& t) { t.dco = ""; });
    add("dco header only", "dco.tsv", [](CornerText& t) { t.dco = "band fine period_s\n"; });
    add("dco zero idco", "dco.tsv", [](CornerText& t) {
        t.dco = dco_text(true);
        t.dco = std::regex_replace(t.dco, std::regex("\n2\t0\t([^\t]+)\t[^\n]+"), "\n2\t0\t$1\t0");
    });

    // Detector table
    add("detector missing row", "detector.tsv",
        [](CornerText& t) { t.detector = drop_lines(t.detector, std::regex("^window_s")); });
    add("detector unknown row", "detector.tsv",
        [](CornerText& t) { t.detector += "gain 3\n"; });
    add("detector row twice", "detector.tsv",
        [](CornerText& t) { t.detector += "tau_s 9e-12\n"; });
    add("detector not a number", "detector.tsv",
        [](CornerText& t) { t.detector = replace_once(t.detector, "8e-12", "8ps"); });
    add("detector negative jitter", "detector.tsv",
        [](CornerText& t) { t.detector = replace_once(t.detector, "0.4e-12", "-0.4e-12"); });
    add("detector zero tau", "detector.tsv",
        [](CornerText& t) { t.detector = replace_once(t.detector, "tau_s 8e-12", "tau_s 0"); });
    add("detector extra column", "detector.tsv", [](CornerText& t) {
        t.detector = std::regex_replace(t.detector, std::regex("(e-12)\n"), "$1 1\n");
        t.detector = replace_once(t.detector, "name value", "name value corner");
    });
    add("detector missing column", "detector.tsv",
        [](CornerText& t) { t.detector = replace_once(t.detector, "name value", "name level"); });

    // Divider table
    add("divider missing jitter", "divider.tsv",
        [](CornerText& t) { t.divider = drop_lines(t.divider, std::regex("^jitter_s")); });
    add("divider negative delay", "divider.tsv",
        [](CornerText& t) { t.divider = replace_once(t.divider, "150e-12", "-150e-12"); });

    // Ring noise table
    add("dco_noise zero f0", "dco_noise.tsv",
        [](CornerText& t) { t.dco_noise = replace_once(t.dco_noise, "800e6", "0"); });
    add("dco_noise negative kdco", "dco_noise.tsv",
        [](CornerText& t) { t.dco_noise = replace_once(t.dco_noise, "4e12", "-4e12"); });
    add("dco_noise missing white_c", "dco_noise.tsv",
        [](CornerText& t) { t.dco_noise = drop_lines(t.dco_noise, std::regex("^white_c")); });
    add("dco_noise nan", "dco_noise.tsv",
        [](CornerText& t) { t.dco_noise = replace_once(t.dco_noise, "2e7", "NaN"); });

    // Current noise table
    add("idco_noise frequency order", "idco_noise.tsv", [](CornerText& t) {
        t.idco_noise = "freq_hz s_a2_per_hz\n1e3 1e-22\n1e5 1e-23\n1e4 1e-22\n1e8 1e-26\n";
    });
    add("idco_noise zero density", "idco_noise.tsv", [](CornerText& t) {
        t.idco_noise = "freq_hz s_a2_per_hz\n1e3 1e-22\n1e5 0\n1e8 1e-26\n";
    });
    add("idco_noise one row", "idco_noise.tsv",
        [](CornerText& t) { t.idco_noise = "freq_hz s_a2_per_hz\n1e3 1e-22\n"; });
    add("idco_noise missing column", "idco_noise.tsv", [](CornerText& t) {
        t.idco_noise = replace_once(t.idco_noise, "s_a2_per_hz", "s");
    });
    return cases;
}

void test_damage(const Damage& damage) {
    std::string folder_name = std::regex_replace(damage.name, std::regex("[^a-z0-9]+"), "_");
    fs::path folder = write_corner(folder_name, damage.text, damage.skipped);
    std::string message =
        expect_throw([&] { prilok::read_corner_tables(folder.string()); }, damage.name);
    if (std::getenv("PRILOK_TEST_VERBOSE")) std::cout << "      " << message << '\n';
    expect(message.find(damage.file) != std::string::npos,
           damage.name + ": error does not name " + damage.file + " (" + message + ")");
}

}  // namespace

int main() {
    std::vector<std::pair<std::string, std::function<void()>>> tests = {
        {"good_corner", test_good_corner},
        {"period_interpolation", test_period_interpolation},
        {"end_segment", test_end_segment},
        {"listed_bands", test_listed_bands},
        {"idco_column", test_idco_column},
        {"current_noise_interpolation", test_current_noise_interpolation},
        {"comments_and_line_ends", test_comments_and_line_ends},
    };
    for (const auto& damage : damages())
        tests.emplace_back("rejects " + damage.name, [damage] { test_damage(damage); });

    std::string pattern = (fs::temp_directory_path() / "prilok_tables_XXXXXX").string();
    if (!mkdtemp(pattern.data())) {
        std::cerr << "test_tables: cannot make a scratch folder\n";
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
