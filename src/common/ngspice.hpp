#pragma once
#include <string>

namespace orgalow {

// Batch ngspice on folder/NAME.sp with one thread. Returns true when ngspice exits 0 and its
// log holds no error line; the log is left in folder/NAME.log.
bool run_ngspice(const std::string& folder, const std::string& name, const std::string& deck,
                 std::string* log_text = nullptr);

// The kit's combined model library and the section for a process corner, res and cap.
std::string kit_models(const std::string& process);

// Transient settings of the lane, which the channel check uses too. The largest step is 12 ps
// because at 20 ps the channel's pulse misses the inverse FFT of its S21 by 2.2 % of its peak
// at ngspice's own trtol of 7.
struct TransientSettings {
    const char* print_step;
    const char* largest_step;
    const char* options;
};
constexpr TransientSettings lane_transient{"10p", "12p", "trtol=7"};

std::string read_text(const std::string& path);
void write_text(const std::string& path, const std::string& text);

}  // namespace orgalow
