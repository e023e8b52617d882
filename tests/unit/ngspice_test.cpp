#include <cstdlib>
#include <filesystem>
#include <string>
#include <sys/wait.h>

#include "check.hpp"
#include "common/ngspice.hpp"

using namespace orgalow;

namespace {

const std::string work = WORK_FOLDER;

std::string deck(const std::string& expression) {
    return "divider with a measured ratio\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet ratio = " + expression +
           "\nprint ratio\n.endc\n.end\n";
}

}  // namespace

CASE(clean_run_is_accepted) {
    std::filesystem::create_directories(work + "/clean");
    std::string log;
    check::truth(run_ngspice(work + "/clean", "divider", deck("v(b) / v(a)"), &log), "a clean run passes");
    check::truth(log.find("ratio = 5") != std::string::npos, "and prints its figure");
}

// ngspice reports the bad expression and goes on to exit 0, so only the log shows it
CASE(error_at_exit_zero_is_refused) {
    std::string folder = work + "/error";
    std::filesystem::create_directories(folder);
    write_text(folder + "/plain.sp", deck("v(b) / nosuch"));
    int status = std::system(("cd '" + folder + "' && ngspice -b plain.sp > plain.log 2>&1").c_str());
    check::truth(status != -1 && WIFEXITED(status) && WEXITSTATUS(status) == 0, "ngspice itself exits 0");
    check::truth(read_text(folder + "/plain.log").find("Error") != std::string::npos, "with an error in its log");
    check::truth(!run_ngspice(folder, "divider", deck("v(b) / nosuch")), "run_ngspice refuses the run");
}

int main(int argc, char** argv) { return check::main(argc, argv); }
