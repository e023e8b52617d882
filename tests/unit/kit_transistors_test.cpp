#include <cstdlib>
#include <filesystem>
#include <regex>
#include <string>

#include "check.hpp"
#include "common/kit_transistors.hpp"
#include "common/ngspice.hpp"

using namespace orgalow;
namespace fs = std::filesystem;

namespace {

const std::string cases = CASES_FOLDER;
const std::string work = WORK_FOLDER;

std::string pdk() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return std::string(root) + "/sky130A/libs.tech/combined";
}

// A header in the form that signoff writes for the typical corner
std::string header(const std::string& folder, int mismatch) {
    std::string path = folder + "/header_" + std::to_string(mismatch) + ".spice";
    std::string p = pdk(), text = "* tt\n.param MC_MM_SWITCH=" + std::to_string(mismatch) +
                                  "\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n"
                                  ".param mismatch_factor=1\n";
    for (const char* file : {"parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
                             "models_bjt", "models_diodes", "models_resistors", "models_capacitors"})
        text += ".include " + p + "/continuous/" + file + ".spice\n";
    for (const char* file : {"corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
                             "rescap/res_typical__cap_typical__lin.spice"})
        text += ".include " + p + "/" + file + "\n";
    text += ".option seed=3\n.temp 27\n";
    write_text(path, text);
    return path;
}

// Every kit transistor type and instance form that the cells use: sizes from a parameter of the
// enclosing subcircuit, fingers, a multiplier, lvt and native devices, and a comment.
const char* cells = R"(* cells
.subckt stage y a VDD VSS wn=1 wp=2
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ twice the NMOS
.ends stage
.subckt others d g s VSS
Xf d g s VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.4 ps=19.9
Xm d g s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8
Xl d g s VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xv d g s VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5
Xq s g VSS VSS sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
.ends others
.subckt twin d1 d2 g VSS
Xa d1 g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
Xb d2 g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends twin
)";

const char* deck = R"(kit transistors, as the kit expands them or shared
.include "HEADER"
.include "CELLS"
vdd vdd 0 1.8
vin in 0 pulse(0 1.8 0.1n 50p 50p 0.4n 1n)
x1 a in vdd 0 stage
x2 b a vdd 0 stage wn=2 wp=4.5
vd d 0 1.2
vg g 0 0.9
vs s 0 0.2
xo d g s 0 others
vd1 d1 0 1.2
vd2 d2 0 1.2
xt d1 d2 g 0 twin
.control
op
let id = -i(vd)
let is = -i(vs)
let id1 = -i(vd1)
let id2 = -i(vd2)
let va = v(a)
let vb = v(b)
echo "id = $&id"
echo "is = $&is"
echo "id1 = $&id1"
echo "id2 = $&id2"
echo "va = $&va"
echo "vb = $&vb"
tran 2p 1.5n
meas tran rise when v(b)=0.9 rise=1
meas tran fall when v(b)=0.9 fall=1
.endc
.end
)";

double value(const std::string& log, const std::string& name) {
    std::smatch match;
    std::regex line("\\n" + name + R"(\s*=\s*([-+0-9.eE]+))");
    if (!std::regex_search(log, match, line)) throw check::Failure{"no " + name + " in the log"};
    return std::stod(match[1].str());
}

std::string run(const std::string& folder, const std::string& name, const std::string& head, const std::string& cell_file) {
    std::string text = std::regex_replace(std::regex_replace(deck, std::regex("HEADER"), head), std::regex("CELLS"), cell_file);
    std::string log;
    check::truth(run_ngspice(folder, name, text, &log), name + " runs clean");
    return log;
}

}  // namespace

CASE(transistor_line_shares_the_bins) {
    KitTransistors kit(read_text(cases + "/kit-transistors-models.txt"));
    std::string out = kit.share("Xn y a VSS VSS test_nfet w={wn} l=0.15 nf=2 $ unit drive\n");
    std::string want =
        "MXn y a VSS VSS test_nfet__shared l={(0.15)} w={(wn)} ad={(0)} as={(0)} pd={(0)} ps={(0)} "
        "nrd={((0.14/(wn)))*((89.1*(2)/(wn)+443.5))} nrs={((0.14/(wn)))*((89.1*(2)/(wn)+443.5))} sa={(0)} sb={(0)} "
        "sd={(0)} nf={(2)} delvto={(sw_vth0_test+sw_mm_vth0_test*MC_MM_SWITCH*AGAUSS(0,1.0,1)/"
        "sqrt((0.15)*(wn)*(1)))*(0.035*7/(wn)+0.965)} $ unit drive\n";
    check::truth(out == want, "rewritten line:\n" + out + "want:\n" + want);
    std::string bins = kit.models();
    check::truth(bins.find(".model test_nfet__shared.1 nmos") != std::string::npos, "first bin renamed");
    check::truth(bins.find(".model test_nfet__shared.2 nmos") != std::string::npos, "second bin renamed");
    check::truth(bins.find("rsh = 1 ") != std::string::npos && bins.find("swx_nrds") == std::string::npos,
                 "the sheet resistance moves to the line");
    check::truth(bins.find("{2.1859E-8+sw_activecd}") != std::string::npos, "corner expressions stay in the bins");
}

CASE(other_lines_stay) {
    KitTransistors kit(read_text(cases + "/kit-transistors-models.txt"));
    std::string text =
        "* a comment\nR1 a b 1k\nXa a b c d cell\n+ w=1\nXo d g s b test_odd w=1 l=1\nXu d g s b test_nfet w=1 bogus=2\n"
        "Xc d g s\n+ b test_nfet w=1 l=1\n";
    std::string out = kit.share(text);
    check::truth(out.find("R1 a b 1k\nXa a b c d cell\n+ w=1\n") != std::string::npos, "other lines unchanged");
    check::truth(out.find("Xo d g s b test_odd w=1 l=1\n") != std::string::npos, "a type whose bins follow l stays");
    check::truth(out.find("Xu d g s b test_nfet w=1 bogus=2\n") != std::string::npos, "an unknown parameter stays");
    check::truth(out.find("MXc d g s b test_nfet__shared") != std::string::npos, "a continued line is rewritten");
    check::truth(kit.instances() == 1 && kit.types() == 1, "one instance of one type");
    kit.freeze();
    std::string later = kit.share("Xz d g s b test_nfet w=2 l=1\n");
    check::truth(later.rfind("MXz", 0) == 0, "a known type is shared after freeze");
}

CASE(garbled_model_line_fails) {
    check::throws([] { KitTransistors kit(".subckt a d g s b\nMa d g s b m l = {l\n.ends a\n"); }, "an open brace");
}

// On the kit, the shared deck must give the expanded deck's operating point and edges, under
// the project's ngspice init (ngbehavior=hsa, as the lane runs) and without it (as the model's
// characterisation runs).
void same_circuit(const std::string& folder) {
    fs::create_directories(folder);
    write_text(folder + "/cells.spice", cells);
    std::string head = header(folder, 0);
    SharedFiles shared = share_kit_transistors(head, folder + "/cells.spice", {}, folder);
    check::truth(shared.instances == 9 && shared.types == 5, "every transistor shared: " + std::to_string(shared.instances));
    std::string plain = run(folder, "plain", head, folder + "/cells.spice");
    std::string rewritten = run(folder, "shared", shared.header, shared.netlist);
    for (const char* name : {"id", "is", "id1", "va", "vb"}) {
        double want = value(plain, name), got = value(rewritten, name);
        check::near(got, want, 1e-6 * std::fabs(want) + 1e-12, name);
    }
    for (const char* name : {"rise", "fall"}) check::near(value(rewritten, name), value(plain, name), 0.01e-12, name);
}

CASE(same_circuit_on_the_kit) { same_circuit(work + "/kit"); }

CASE(same_circuit_without_hsa) {
    std::string init = work + "/plain_init";
    fs::create_directories(init);
    write_text(init + "/.spiceinit", "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n");
    setenv("SPICE_USERINIT_DIR", init.c_str(), 1);
    same_circuit(work + "/kit_plain");
}

// With mismatch on, each shared instance takes its own draw, as each expanded one does.
CASE(mismatch_draws_for_each_instance) {
    std::string folder = work + "/mismatch";
    fs::create_directories(folder);
    write_text(folder + "/cells.spice", cells);
    std::string head = header(folder, 1);
    SharedFiles shared = share_kit_transistors(head, folder + "/cells.spice", {}, folder);
    std::string nominal = run(folder, "nominal", header(folder, 0), folder + "/cells.spice");
    std::string drawn = run(folder, "drawn", shared.header, shared.netlist);
    double first = value(drawn, "id1"), second = value(drawn, "id2");
    check::near(value(nominal, "id1"), value(nominal, "id2"), 1e-12, "twins match without mismatch");
    check::truth(std::fabs(first - second) > 1e-3 * std::fabs(first), "twins differ with mismatch");
    check::truth(std::fabs(value(drawn, "fall") - value(nominal, "fall")) > 0.05e-12, "the draw moves the stages");
}

int main(int argc, char** argv) { return check::main(argc, argv); }
