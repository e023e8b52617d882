#include "measure/waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace orgalow {

namespace {

double number(const std::string& token, const std::string& where) {
    char* end = nullptr;
    double value = std::strtod(token.c_str(), &end);
    if (end == token.c_str() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + token + "' is not a finite number");
    return value;
}

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const {
    auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end()) throw std::runtime_error("no column '" + name + "'");
    return columns[found - names.begin()];
}

double Waveform::at(double time) const {
    if (time <= t.front()) return v.front();
    if (time >= t.back()) return v.back();
    auto upper = std::upper_bound(t.begin(), t.end(), time);
    std::size_t high = upper - t.begin(), low = high - 1;
    double span = t[high] - t[low];
    if (span <= 0) return v[high];
    return v[low] + (v[high] - v[low]) * (time - t[low]) / span;
}

Table parse_wrdata(const std::string& text, const std::string& origin) {
    std::istringstream lines(text);
    std::string line;
    Table table;
    std::size_t line_number = 0;

    while (std::getline(lines, line)) {
        ++line_number;
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;) tokens.push_back(word);
        if (tokens.empty()) continue;
        std::string where = origin + ":" + std::to_string(line_number);

        if (table.names.empty()) {
            for (const auto& token : tokens) {
                char* end = nullptr;
                std::strtod(token.c_str(), &end);
                if (end != token.c_str() && *end == '\0')
                    throw std::runtime_error(where + ": the first line must name the vectors");
            }
            table.names = tokens;
            table.columns.assign(tokens.size(), {});
            continue;
        }
        if (tokens.size() != table.names.size())
            throw std::runtime_error(where + ": " + std::to_string(tokens.size()) + " values where " +
                                     std::to_string(table.names.size()) + " are named");
        for (std::size_t i = 0; i < tokens.size(); ++i) table.columns[i].push_back(number(tokens[i], where));
        const auto& time = table.columns[0];
        if (time.size() > 1 && time[time.size() - 1] < time[time.size() - 2])
            throw std::runtime_error(where + ": time runs backwards");
    }
    if (table.names.empty()) throw std::runtime_error(origin + ": no data");
    if (table.rows() < 2) throw std::runtime_error(origin + ": fewer than two rows");
    return table;
}

Table read_wrdata(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return parse_wrdata(text.str(), path);
}

Waveform waveform(const Table& table, const std::string& name) {
    return Waveform{table.columns[0], table.column(name)};
}

Waveform difference(const Table& table, const std::string& plus, const std::string& minus) {
    Waveform result{table.columns[0], table.column(plus)};
    const auto& other = table.column(minus);
    for (std::size_t i = 0; i < result.v.size(); ++i) result.v[i] -= other[i];
    return result;
}

}  // namespace orgalow
