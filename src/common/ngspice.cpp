#include "common/ngspice.hpp"

#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>

namespace orgalow {

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << text;
}

std::string kit_models(const std::string& process) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return std::string(".lib \"") + root + "/sky130A/libs.tech/combined/sky130.lib.spice\" " + process;
}

bool run_ngspice(const std::string& folder, const std::string& name, const std::string& deck,
                 std::string* log_text) {
    write_text(folder + "/" + name + ".sp", deck);
    std::string command = "cd '" + folder + "' && ngspice -b " + name + ".sp > " + name + ".log 2>&1";
    int status = std::system(command.c_str());
    std::string log = read_text(folder + "/" + name + ".log");
    if (log_text) *log_text = log;
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0) return false;

    // ngspice exits 0 after many faults, so the log decides
    static const std::regex fault(R"((^|\n)\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|no such vector)");
    return !std::regex_search(log, fault);
}

}  // namespace orgalow
