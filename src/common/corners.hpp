#pragma once
#include <string>

namespace orgalow {

// Process corner, supplies and temperature of one sign-off corner
struct CornerSetting {
    std::string name, process;
    double vdd, vddq, temp;
};

// tt, ss or ff; throws on any other name
const CornerSetting& corner_setting(const std::string& name);

}  // namespace orgalow
