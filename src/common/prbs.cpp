#include "common/prbs.hpp"

#include <stdexcept>

namespace orgalow {

std::vector<bool> prbs7(unsigned seed, std::size_t count) {
    unsigned state = seed & 0x7fu;
    if (state == 0) throw std::invalid_argument("prbs7: the seed must not be zero");
    std::vector<bool> bits;
    bits.reserve(count);
    for (std::size_t i = 0; i < count; ++i) {
        unsigned next = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | next) & 0x7fu;
        bits.push_back(next);
    }
    return bits;
}

}  // namespace orgalow
