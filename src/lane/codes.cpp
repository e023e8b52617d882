#include "lane/codes.hpp"

#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace orgalow {

namespace {

std::map<std::string, int> read_section(const std::string& path, const std::string& section_wanted) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::map<std::string, int> values;
    std::string line, section;
    bool seen = false;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::string first;
        if (!(words >> first)) continue;
        std::string where = path + ":" + std::to_string(number);
        if (first.front() == '[') {
            if (first.back() != ']') throw std::runtime_error(where + ": unclosed section");
            section = first.substr(1, first.size() - 2);
            seen = seen || section == section_wanted;
            continue;
        }
        std::string equals, extra;
        int value;
        if (!(words >> equals >> value) || equals != "=" || (words >> extra))
            throw std::runtime_error(where + ": expected 'name = integer'");
        if (section.empty()) throw std::runtime_error(where + ": a value outside any section");
        if (section == section_wanted && !values.emplace(first, value).second)
            throw std::runtime_error(where + ": " + first + " given twice");
    }
    if (!seen) throw std::runtime_error(path + ": no section [" + section_wanted + "]");
    return values;
}

}  // namespace

LaneInputs read_lane_inputs(const std::string& path, const std::string& section) {
    std::map<std::string, int> values = read_section(path, section);
    std::string where = path + " [" + section + "]";
    auto take = [&](const std::string& name, int low, int high) {
        auto found = values.find(name);
        if (found == values.end()) throw std::runtime_error(where + ": no value for " + name);
        int value = found->second;
        if (value < low || value > high)
            throw std::runtime_error(where + ": " + name + " = " + std::to_string(value) + " lies outside " +
                                     std::to_string(low) + ".." + std::to_string(high));
        values.erase(found);
        return value;
    };

    LaneInputs inputs;
    Codes& codes = inputs.codes;
    codes.pd = take("pd", 0, 63);
    codes.pu = take("pu", 0, 63);
    codes.vref = take("vref", 0, 63);
    codes.dqs_delay = take("dqs_delay", 0, 127);
    codes.fd = take("fd", 0, 31);
    codes.dq_vs = take("dq_vs", 0, 3);
    codes.dqs_vs = take("dqs_vs", 0, 3);
    codes.afen = take("afen", 0, 1);
    LaneSetup& setup = inputs.setup;
    setup.dram_pd_legs = take("dram_pd_legs", 1, 200);
    setup.dram_pu_legs = take("dram_pu_legs", 1, 200);
    setup.strobe_whole_ui = take("strobe_whole_ui", 0, 8);
    if (!values.empty()) throw std::runtime_error(where + ": unknown name " + values.begin()->first);
    return inputs;
}

}  // namespace orgalow
