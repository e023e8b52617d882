#include "zq/judge.hpp"

#include <cmath>
#include <cstdlib>
#include <regex>
#include <sstream>

namespace orgalow::zq {

namespace {

const std::vector<std::string> flag_names = {"zq_over", "zq_fail", "zq_timeout"};
const std::vector<std::string> code_names = {"pd_code", "pu_code", "vref_code"};
const std::vector<std::string> analog_names = {"zq_end_us", "zq_pad_error_mv", "zq_node_error_mv",
                                               "pulldown_ohm", "pullup_ohm"};

bool parse_number(const std::string& text, double* value) {
    char* end = nullptr;
    *value = std::strtod(text.c_str(), &end);
    return end != text.c_str() && *end == '\0' && std::isfinite(*value);
}

}  // namespace

Verdict judge(const std::string& log, bool ngspice_ok) {
    Verdict verdict;
    std::map<std::string, std::string> printed;
    static const std::regex line(R"(^\s*([a-z_]+) = (\S+)\s*$)");
    std::istringstream in(log);
    std::string text;
    while (std::getline(in, text)) {
        std::smatch match;
        if (std::regex_match(text, match, line)) printed[match[1]] = match[2];
    }

    auto read = [&](const std::string& name, double* value) {
        auto found = printed.find(name);
        if (found == printed.end()) {
            verdict.reasons.push_back(name + " was not printed");
            return false;
        }
        if (!parse_number(found->second, value)) {
            verdict.reasons.push_back(name + " reads '" + found->second + "'");
            return false;
        }
        return true;
    };

    if (!ngspice_ok) verdict.reasons.push_back("ngspice failed or its log holds an error");

    // flags and codes are reported whatever the outcome
    double value = 0;
    bool flags_read = true;
    for (const auto& name : flag_names) {
        if (read(name, &value)) verdict.figures[name] = value;
        else flags_read = false;
    }
    for (const auto& name : code_names)
        if (read(name, &value)) verdict.figures[name] = value;
    if (flags_read) {
        if (verdict.figures["zq_over"] != 1) verdict.reasons.push_back("the ZQ step did not end within the bench window");
        if (verdict.figures["zq_fail"] != 0) verdict.reasons.push_back("the loop raised zq_fail");
        if (verdict.figures["zq_timeout"] != 0) verdict.reasons.push_back("the ZQ step ended by its time-out");
    }

    std::map<std::string, double> analog;
    for (const auto& name : analog_names)
        if (read(name, &value)) analog[name] = value;
    for (const auto& name : {"pulldown_ohm", "pullup_ohm"}) {
        auto found = analog.find(name);
        if (found != analog.end() && found->second <= 0)
            verdict.reasons.push_back(std::string(name) + " is not positive");
    }

    verdict.pass = verdict.reasons.empty();
    if (verdict.pass) verdict.figures.insert(analog.begin(), analog.end());
    verdict.figures.erase("zq_over");
    return verdict;
}

}  // namespace orgalow::zq
