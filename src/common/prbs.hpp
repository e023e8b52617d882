#pragma once
#include <vector>

namespace orgalow {

// PRBS7, x^7 + x^6 + 1, from a non-zero seed; the first bit out is the newest one.
std::vector<bool> prbs7(unsigned seed, std::size_t count);

}  // namespace orgalow
