// Waveform tables written by ngspice wrdata
#pragma once

#include <cstddef>
#include <istream>
#include <string>
#include <vector>

#include "prilok/error.hpp"

namespace prilok {

class Waveform {
public:
    Waveform(std::vector<std::string> names, std::vector<std::vector<double>> columns);

    const std::vector<std::string>& names() const { return names_; }
    std::size_t rows() const { return columns_.front().size(); }
    bool has(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& time() const { return column("time"); }

private:
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

// Expects `set wr_singlescale` and `set wr_vecnames`, so one header line of
// vector names and one shared time column.
Waveform parse_wrdata(std::istream& in, const std::string& source);
Waveform read_wrdata(const std::string& path);

}  // namespace prilok
