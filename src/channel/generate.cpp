// Writes the channel subcircuit from the ladder parameters.
#include <cmath>
#include <cstdio>
#include <exception>
#include <iostream>

#include "channel/ladder.hpp"
#include "common/ngspice.hpp"

using namespace orgalow;

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: channel_gen OUTPUT.spice\n";
        return 2;
    }
    try {
        Ladder ladder = design(LadderSpec{});
        write_text(argv[1], netlist(ladder));

        const LadderSpec& spec = ladder.spec;
        std::printf("sections = %d\n", spec.sections);
        std::printf("inductance_nh = %.4g\ncapacitance_pf = %.4g\n", ladder.inductance * 1e9, ladder.capacitance * 1e12);
        std::printf("dc_resistance_ohm = %.4g\nskin_fit_error_pct = %.2f\n", ladder.dc_resistance,
                    100 * ladder.skin_fit_error);
        for (std::size_t k = 0; k < ladder.skin.size(); ++k)
            std::printf("skin_branch_%zu = %.4g ohm || %.4g nH\n", k + 1, ladder.skin[k].resistance,
                        ladder.skin[k].reactance_element * 1e9);
        std::printf("dielectric_fit_error_pct = %.2f\n", 100 * ladder.dielectric_fit_error);
        for (std::size_t k = 0; k < ladder.dielectric.size(); ++k)
            std::printf("dielectric_branch_%zu = %.4g ohm + %.4g pF\n", k + 1, ladder.dielectric[k].resistance,
                        ladder.dielectric[k].reactance_element * 1e12);
        for (double f : {10e6, 100e6, 400e6, 800e6, 1.6e9, 3.2e9})
            std::printf("model_loss_db at %g MHz = %.3f\n", f * 1e-6, -20 * std::log10(std::abs(transmission(ladder, f))));
        std::printf("written %s\n", argv[1]);
    } catch (const std::exception& error) {
        std::cerr << "FAIL channel_gen: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
