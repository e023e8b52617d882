// Lane on behavioural stand-ins, for development runs by hand
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "common/ngspice.hpp"
#include "common/skew.hpp"
#include "lane/codes.hpp"
#include "lane/run.hpp"

namespace fs = std::filesystem;
using namespace orgalow;

namespace {

struct Settings {
    LaneSettings lane;
    std::string inputs = "benches/lane/standin-inputs.txt";
};

Settings parse(int argc, char** argv) {
    Settings settings;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw std::runtime_error(arg + " needs a value");
            return argv[++i];
        };
        if (arg == "--corner") settings.lane.corner = value();
        else if (arg == "--root") settings.lane.root = value();
        else if (arg == "--work") settings.lane.work = value();
        else if (arg == "--inputs") settings.inputs = value();
        else if (arg == "--channel") settings.lane.channel = value();
        else if (arg == "--keep") settings.lane.keep = true;
        else if (arg == "--judge-only") settings.lane.judge_only = true;
        else throw std::runtime_error("unknown argument " + arg);
    }
    return settings;
}

const std::vector<std::string> lane_blocks = {"txser",  "lvstl_drv", "pad_esd",  "bias_gen", "afctle",
                                               "vref_dac", "dqs_dly", "sa_latch", "deser4"};

std::string standin_netlist(const LaneSettings& lane) {
    std::string root = fs::absolute(lane.root).string(), text = "* stand-ins of the lane's blocks\n";
    text += ".include \"" + root + "/benches/standin/digital.spice\"\n";
    for (const auto& block : lane_blocks) text += ".include \"" + root + "/benches/standin/" + block + ".spice\"\n";
    write_text(lane.work + "/standin.spice", text);
    return lane.work + "/standin.spice";
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Settings settings = parse(argc, argv);
        LaneSettings& lane = settings.lane;
        if (lane.corner != "tt") throw std::runtime_error("stand-in runs are at tt only");
        if (lane.work.empty()) lane.work = "build/lane/standin-" + lane.corner;
        fs::create_directories(lane.work);
        lane.work = fs::absolute(lane.work).string();
        setenv("SPICE_USERINIT_DIR", fs::absolute(fs::path(lane.root) / "spice").c_str(), 0);

        // the bench's DRAM side is made of the kit's transistors in any case
        lane.standin = true;
        lane.netlist = standin_netlist(lane);
        write_text(lane.work + "/header.spice", kit_models("tt") + "\n.temp 27\n.param vdd=1.8 vddq=1.2\n");
        lane.header = lane.work + "/header.spice";

        LaneInputs inputs = read_lane_inputs(lane.root + "/" + settings.inputs, "standin-tt");
        double skew = dram_dq_skew(lane_dq);
        LaneResult result = run_lane(lane, inputs, skew);
        print_lane(lane, inputs, skew, result);
        if (!result.lag_agrees(inputs.setup.strobe_whole_ui)) {
            std::cerr << "lane: the strobe lag on the waveforms does not lie in the whole UI of the plan\n";
            return 1;
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "lane: " << error.what() << "\n";
        return 1;
    }
}
