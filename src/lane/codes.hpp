#pragma once
#include <map>
#include <string>

namespace orgalow {

// The lane's codes at one corner, from a file of [corner] sections with `name = value` lines.
struct Codes {
    std::map<std::string, int> values;
    int get(const std::string& name, int low, int high) const;
};

Codes read_codes(const std::string& path, const std::string& corner);

}  // namespace orgalow
