#include "common/corners.hpp"

#include <stdexcept>
#include <vector>

namespace orgalow {

const CornerSetting& corner_setting(const std::string& name) {
    static const std::vector<CornerSetting> table = {
        {"tt", "tt", 1.8, 1.2, 27}, {"ss", "ss", 1.71, 1.14, 105}, {"ff", "ff", 1.89, 1.26, -40}};
    for (const auto& corner : table)
        if (corner.name == name) return corner;
    throw std::runtime_error("unknown corner " + name);
}

}  // namespace orgalow
