// ZQ bench command: one ngspice run of the loop on transistors, judged here
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "common/kit_transistors.hpp"
#include "common/ngspice.hpp"
#include "zq/judge.hpp"

namespace fs = std::filesystem;
using namespace orgalow;

namespace {

// The short register settings reach the end of the pull-up search near 0.8 us (0.766 to 0.786 us
// at tt, ss, ff and ten mismatch samples in a sign-off run of 2026-12-20), the reset values near
// 3.9 us. The pull-down is read 20 ns before din rises, 100 ns after the end, and the deck wants
// 50 ns after that, so 1.0 us still leaves some ten comparator cycles for disagreements.
constexpr double stop_short = 1.0e-6, stop_defaults = 4.8e-6;

struct Settings {
    std::string root = ".";
    std::string work;
    std::string corner = "tt";
    bool keep_defaults = false;  // ZQ registers at their reset values
    double zq_ohm = 240;         // the part on the ZQ pin
};

void usage() {
    std::cerr << "usage: orgalow_zq [--root DIR] [--work DIR] [--corner tt] [--keep-defaults] [--zq-ohm R]\n"
                 "Under signoff the models, cells and folder come from SIGNOFF_HEADER, SIGNOFF_NETLIST and\n"
                 "SIGNOFF_DIR. By hand it runs at tt on the kit's models and the cells in cells/.\n";
}

Settings parse(int argc, char** argv) {
    Settings settings;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw std::runtime_error(arg + " needs a value");
            return argv[++i];
        };
        if (arg == "--root") settings.root = value();
        else if (arg == "--work") settings.work = value();
        else if (arg == "--corner") settings.corner = value();
        else if (arg == "--keep-defaults") settings.keep_defaults = true;
        else if (arg == "--zq-ohm") settings.zq_ohm = std::stod(value());
        else {
            usage();
            throw std::runtime_error("unknown argument " + arg);
        }
    }
    return settings;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Settings settings = parse(argc, argv);
        const char* signoff_dir = std::getenv("SIGNOFF_DIR");
        const char* signoff_header = std::getenv("SIGNOFF_HEADER");
        const char* signoff_netlist = std::getenv("SIGNOFF_NETLIST");
        if (const char* corner = std::getenv("SIGNOFF_CORNER")) settings.corner = corner;
        std::string work = !settings.work.empty() ? settings.work
                           : signoff_dir          ? std::string(signoff_dir)
                                                  : "build/zq/" + settings.corner;
        fs::create_directories(work);
        work = fs::absolute(work).string();
        setenv("SPICE_USERINIT_DIR", fs::absolute(fs::path(settings.root) / "spice").c_str(), 0);

        // models and cells
        std::string root = fs::absolute(settings.root).string();
        if (signoff_header && signoff_netlist) {
            SharedFiles shared = share_kit_transistors(signoff_header, signoff_netlist, {}, work);
            std::printf("kit transistors: %d instances of %d types share one copy of their model bins\n", shared.instances,
                        shared.types);
            write_text(work + "/zq_models.spice", ".include \"" + shared.header + "\"\n");
            write_text(work + "/zq_cells.spice", ".include \"" + shared.netlist + "\"\n");
        } else {
            if (settings.corner != "tt") throw std::runtime_error("runs by hand are at tt only");
            write_text(work + "/zq_models.spice", kit_models("tt") + "\n.temp 27\n.param vdd=1.8 vddq=1.2\n");
            std::string cells;
            for (const char* cell : {"lvstl_drv", "pad_esd", "vref_dac", "zq_cmp"})
                cells += ".include \"" + root + "/cells/" + cell + ".spice\"\n";
            write_text(work + "/zq_cells.spice", cells);
        }

        std::ostringstream run_settings;
        run_settings << ".csparam tstop=" << (settings.keep_defaults ? stop_defaults : stop_short) << "\n"
                     << ".param rzq=" << settings.zq_ohm
                     << " keep=" << (settings.keep_defaults ? 1 : 0) << "\n";
        write_text(work + "/zq_settings.spice", run_settings.str());

        // Verilated logic from the build
        fs::copy_file(ZQ_LOGIC_LIBRARY, work + "/zq_logic.so", fs::copy_options::overwrite_existing);
        std::string deck = read_text(root + "/benches/zq/zq.sp");
        std::string log;
        bool ok = run_ngspice(work, "zq", deck, &log);
        zq::Verdict verdict = zq::judge(log, ok);

        std::printf("zq at %s, %g ohm on the ZQ pin%s\n", settings.corner.c_str(), settings.zq_ohm,
                    settings.keep_defaults ? ", ZQ registers at reset values" : "");
        for (const auto& [name, value] : verdict.figures) std::printf("%s = %.6g\n", name.c_str(), value);
        for (const auto& reason : verdict.reasons) std::fprintf(stderr, "zq: %s\n", reason.c_str());
        if (!verdict.pass) {
            std::fprintf(stderr, "zq: run failed, log in %s/zq.log\n", work.c_str());
            return 1;
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "zq: " << error.what() << "\n";
        return 1;
    }
}
