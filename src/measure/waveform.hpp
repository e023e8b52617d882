#pragma once
#include <string>
#include <vector>

namespace orgalow {

// Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    std::size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
};

// A sampled signal on a non-decreasing time axis.
struct Waveform {
    std::vector<double> t;
    std::vector<double> v;

    double at(double time) const;  // linear interpolation, clamped at the ends
    double start() const { return t.front(); }
    double stop() const { return t.back(); }
};

// Throws std::runtime_error on a missing file, a short row, a token that is no number,
// a non-finite value or a time that runs backwards.
Table read_wrdata(const std::string& path);
Table parse_wrdata(const std::string& text, const std::string& origin);

Waveform waveform(const Table& table, const std::string& name);
Waveform difference(const Table& table, const std::string& plus, const std::string& minus);

}  // namespace orgalow
