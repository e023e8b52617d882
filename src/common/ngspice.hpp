#pragma once
#include <string>

namespace orgalow {

// Batch ngspice on folder/NAME.sp with one thread. Returns true when ngspice exits 0 and its
// log holds no error line; the log is left in folder/NAME.log.
bool run_ngspice(const std::string& folder, const std::string& name, const std::string& deck,
                 std::string* log_text = nullptr);

// The kit's combined model library and the section for a process corner, res and cap.
std::string kit_models(const std::string& process);

// Transient settings of the lane, which the channel check uses too. trtol is tightened from
// ngspice's 7 because at a 20 ps largest step the channel's pulse otherwise misses the inverse
// FFT of its S21 by 2.2 % of its peak.
struct TransientSettings {
    const char* print_step;
    const char* largest_step;
    const char* options;
};
constexpr TransientSettings lane_transient{"10p", "20p", "trtol=3"};

std::string read_text(const std::string& path);
void write_text(const std::string& path, const std::string& text);

}  // namespace orgalow
