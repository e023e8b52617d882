// Verdict of the ZQ bench on logs written here
#include <cstdio>
#include <functional>
#include <map>
#include <string>

#include "zq/judge.hpp"

using orgalow::zq::judge;
using orgalow::zq::Verdict;

namespace {

const std::string passing_log =
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    "zq_over = 1\nzq_fail = 0\nzq_timeout = 0\npd_code = 27\npu_code = 40\nvref_code = 42\n"
    "zq_end_us = 0.78\nzq_pad_error_mv = 0.6\nzq_node_error_mv = -1.1\n"
    "pulldown_ohm = 48.3\npullup_ohm = 97.1\n";

std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
    std::string result = text;
    auto at = result.find(from);
    if (at != std::string::npos) result.replace(at, from.size(), to);
    return result;
}

bool fails_without_impedance(const Verdict& verdict) {
    return !verdict.pass && !verdict.reasons.empty() && !verdict.figures.count("pulldown_ohm") &&
           !verdict.figures.count("pullup_ohm");
}

// what the deck prints when the step has not ended: flags and codes, no impedance
const std::string not_over_log =
    "zq_over = 0\nzq_fail = 0\nzq_timeout = 0\npd_code = 32\npu_code = 32\nvref_code = 42\n";

const std::map<std::string, std::function<bool()>> cases = {
    {"passing_run",
     [] {
         Verdict verdict = judge(passing_log, true);
         return verdict.pass && verdict.figures.at("pulldown_ohm") == 48.3 && verdict.figures.at("pd_code") == 27 &&
                verdict.figures.at("zq_fail") == 0;
     }},
    {"loop_fail",
     [] {
         Verdict verdict = judge(replaced(passing_log, "zq_fail = 0", "zq_fail = 1"), true);
         return fails_without_impedance(verdict) && verdict.figures.at("zq_fail") == 1 &&
                verdict.figures.at("pd_code") == 27;
     }},
    {"time_out", [] { return fails_without_impedance(judge(replaced(passing_log, "zq_timeout = 0", "zq_timeout = 1"), true)); }},
    {"step_not_over", [] { return fails_without_impedance(judge(not_over_log, true)); }},
    {"missing_impedance", [] { return fails_without_impedance(judge(replaced(passing_log, "pullup_ohm = 97.1\n", ""), true)); }},
    {"garbled_figure",
     [] { return fails_without_impedance(judge(replaced(passing_log, "pulldown_ohm = 48.3", "pulldown_ohm = 4x8"), true)); }},
    {"ngspice_error", [] { return fails_without_impedance(judge(passing_log, false)); }},
    {"negative_impedance",
     [] { return fails_without_impedance(judge(replaced(passing_log, "pulldown_ohm = 48.3", "pulldown_ohm = -48.3"), true)); }},
};

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2 || !cases.count(argv[1])) {
        std::fprintf(stderr, "usage: zq_judge_test CASE\n");
        return 2;
    }
    bool ok = cases.at(argv[1])();
    std::printf("%s: %s\n", argv[1], ok ? "pass" : "FAIL");
    return ok ? 0 : 1;
}
