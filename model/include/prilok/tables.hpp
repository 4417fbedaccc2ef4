// Corner tables from the block benches
#pragma once

#include <istream>
#include <string>
#include <vector>

#include "prilok/error.hpp"

namespace prilok {

constexpr int dco_bands = 32;
constexpr int dco_fine_codes = 512;

struct DcoPoint {
    int fine = 0;
    double period_s = 0.0;
    double idco_a = 0.0;  // zero when the table has no idco_a column
};

// Bands that a DCO table must hold. The step command stays in its preset band,
// so its table may leave out the bands it never visits.
enum class DcoBands { every, listed };

// Period against code, interpolated linearly in fine between a band's
// measured codes. Codes beyond the first or last measured one use the end
// segment, and a code outside 0 to 511 or in a band with no points throws.
class DcoTable {
public:
    explicit DcoTable(std::vector<std::vector<DcoPoint>> bands, bool has_idco = false,
                      DcoBands needed = DcoBands::every);

    const std::vector<DcoPoint>& points(int band) const;
    bool has_band(int band) const;
    bool has_idco() const { return has_idco_; }

    double period_s(int band, double fine) const;
    double frequency_hz(int band, double fine) const { return 1.0 / period_s(band, fine); }
    // df/dfine at the code, Hz per fine LSB
    double fine_step_hz(int band, double fine) const;
    double idco_a(int band, double fine) const;

private:
    std::vector<std::vector<DcoPoint>> bands_;
    bool has_idco_;
};

struct DetectorTable {
    double offset_s = 0.0;
    double tau_s = 0.0;
    double clk_to_q_s = 0.0;
    double window_s = 0.0;
    double jitter_s = 0.0;  // refbuf and detector, input-referred rms
};

struct DividerTable {
    double delay_s = 0.0;
    double restart_latency_s = 0.0;
    double jitter_s = 0.0;
};

// S_phi(f) = white_c / f^2 + flicker_c / f^3, rad^2/Hz one-sided, at f0_hz
struct DcoNoiseTable {
    double f0_hz = 0.0;
    double white_c = 0.0;
    double flicker_c = 0.0;
    double kdco_hz_per_a = 0.0;
    double isf_rms = 0.0;
};

// Current noise density at idco, interpolated log-log between the rows
class CurrentNoiseTable {
public:
    CurrentNoiseTable(std::vector<double> freq_hz, std::vector<double> s_a2_per_hz);

    const std::vector<double>& freq_hz() const { return freq_hz_; }
    const std::vector<double>& s_a2_per_hz() const { return s_a2_per_hz_; }
    // Throws outside the measured frequencies
    double density_a2_per_hz(double f_hz) const;

private:
    std::vector<double> freq_hz_;
    std::vector<double> s_a2_per_hz_;
};

struct CornerTables {
    std::string folder;
    DcoTable dco;
    DetectorTable detector;
    DividerTable divider;
    DcoNoiseTable dco_noise;
    CurrentNoiseTable idco_noise;
};

// Each parser throws MeasureError naming the source and line
DcoTable parse_dco_table(std::istream& in, const std::string& source,
                         DcoBands needed = DcoBands::every);
DetectorTable parse_detector_table(std::istream& in, const std::string& source);
DividerTable parse_divider_table(std::istream& in, const std::string& source);
DcoNoiseTable parse_dco_noise_table(std::istream& in, const std::string& source);
CurrentNoiseTable parse_idco_noise_table(std::istream& in, const std::string& source);

// dco.tsv, detector.tsv, divider.tsv, dco_noise.tsv and idco_noise.tsv of one run folder
CornerTables read_corner_tables(const std::string& folder);

}  // namespace prilok
