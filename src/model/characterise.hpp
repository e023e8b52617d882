#pragma once
#include <string>

#include "model/parameters.hpp"

namespace orgalow::model {

struct Setup {
    std::string corner = "tt";
    std::string root = ".";
    std::string work;      // one folder per deck goes under it
    std::string header;    // models, temperature and supplies of the corner
    std::string netlist;   // the cells
    int dram_pd_legs = 0, dram_pu_legs = 0;
    int pd_code = -1, pu_code = -1;  // the termination; -1 takes the codes nearest 48 and 96 ohm
    int dq_vs = 1, dqs_vs = 3;
    bool judge_only = false;  // read what a kept run left, without simulating
};

// Runs the decks in benches/model at the setup's corner and reads the model's parameters
// from them. Throws on a failed run or measure.
Parameters characterise(const Setup& setup);

// One line for each parameter, with the deck and corner that gave it.
void print_parameters(const Parameters& parameters);

}  // namespace orgalow::model
