#pragma once
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "common/kit_transistors.hpp"
#include "measure/waveform.hpp"
#include "model/parameters.hpp"

namespace orgalow::model {

struct Setup {
    SharedFiles shared;    // the kit transistors' shared copies (share_transistors)
    std::string corner = "tt";
    std::string root = ".";
    std::string work;      // one folder per deck goes under it
    std::string header;    // models, temperature and supplies of the corner
    std::string netlist;   // the cells
    int dram_pd_legs = 0, dram_pu_legs = 0;  // 0: characterised at the corner
    int pd_code = -1, pu_code = -1;  // the termination; -1 takes the codes nearest 48 and 96 ohm
    int dq_vs = 1, dqs_vs = 3;
    bool judge_only = false;  // read what a kept run left, without simulating
};

// Puts the kit transistors of the cells, the DRAM side, the bench clock and the model's decks
// on one shared copy of the kit's model bins (common/kit_transistors.hpp), and points the
// setup's header and netlist at the shared files.
void share_transistors(Setup& setup);

// Legs of the bench DRAM's output stages at the setup's corner (dram_legs.sp): pull-down legs
// for 48 ohm at VDDQ/6 and pull-up legs for VOH = VDDQ/3 into 48 ohm, each rounded
struct DramLegs {
    int down = 0, up = 0;
    double down_exact = 0, up_exact = 0;
    double seconds = 0;
};
DramLegs characterise_dram_legs(const Setup& setup);

// Runs the decks in benches/model at the setup's corner and reads the model's parameters
// from them. Throws on a failed run or measure. Once the driver tables and the Vref table
// are known, `termination` may choose the pd and pu codes under which the channel and the
// rest are run (ZQ in the logic); without it the setup's codes stand.
using Termination = std::function<std::pair<int, int>(const Parameters&)>;
Parameters characterise(const Setup& setup, const Termination& termination = nullptr);

// The DQ AF-CTLE on transistors with the DRAM sending `bits` from `first_edge` on, one a
// `ui`, through the line and pad at the run's pd code, at a Vref level and the fd and vs
// codes given. Runs benches/model/af_check.sp with afen low, then high.
struct AfCheckRun {
    Waveform off, on, y_on;  // outp - outn with afen low and high, and y with afen high
    double seconds = 0;
};
AfCheckRun run_af_check(const Setup& setup, const Parameters& parameters, const std::vector<bool>& bits, double first_edge,
                        double ui, double vref_volts, int fd, int vs);

// One line for each parameter, with the deck and corner that gave it.
void print_parameters(const Parameters& parameters);

}  // namespace orgalow::model
