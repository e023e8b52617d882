#pragma once
#include <map>
#include <string>
#include <vector>

namespace orgalow::zq {

struct Verdict {
    bool pass = false;
    std::vector<std::string> reasons;           // why the run fails
    std::map<std::string, double> figures;      // what may be printed, in print order by name
};

// Reads the "name = value" lines of a ZQ deck's log. The run passes only when the ZQ step
// ended within the bench window, neither fail flag is set, and both impedances are finite.
// A failing verdict carries the flags and codes but never an impedance.
Verdict judge(const std::string& log, bool ngspice_ok);

}  // namespace orgalow::zq
