#include "lane/codes.hpp"

#include <fstream>
#include <sstream>
#include <stdexcept>

namespace orgalow {

int Codes::get(const std::string& name, int low, int high) const {
    auto found = values.find(name);
    if (found == values.end()) throw std::runtime_error("codes: no value for " + name);
    if (found->second < low || found->second > high)
        throw std::runtime_error("codes: " + name + " = " + std::to_string(found->second) + " lies outside " +
                                 std::to_string(low) + ".." + std::to_string(high));
    return found->second;
}

Codes read_codes(const std::string& path, const std::string& corner) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    Codes codes;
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
            seen = seen || section == corner;
            continue;
        }
        std::string equals, extra;
        int value;
        if (!(words >> equals >> value) || equals != "=" || (words >> extra))
            throw std::runtime_error(where + ": expected 'name = integer'");
        if (section.empty()) throw std::runtime_error(where + ": a value outside any section");
        if (section == corner && !codes.values.emplace(first, value).second)
            throw std::runtime_error(where + ": " + first + " given twice");
    }
    if (!seen) throw std::runtime_error(path + ": no section [" + corner + "]");
    return codes;
}

}  // namespace orgalow
