#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>

namespace orgalow {

// The kit's transistor subcircuits hold their model bins inside them, so ngspice gives every
// instance a private copy of all of them (48 for nfet_01v8, about 0.5 MB an instance). Our
// command benches rewrite each instance as a MOS line on one shared copy of the bins. The line
// carries the subcircuit's own instance expressions (delvto with its mismatch term, nrd and
// nrs), and the bins' drain and source sheet resistance, which depends on nf and w, moves into
// nrd and nrs, since BSIM4 only uses their product.
class KitTransistors {
public:
    // The transistor subcircuits of one corner's models_fet.spice
    explicit KitTransistors(const std::string& models_text);

    // The text with every instance of a kit transistor of a known type as a MOS line. Types
    // first met here are added to models() unless freeze() was called. A deck's title line
    // (title) is passed as it is.
    std::string share(const std::string& text, bool title = false);

    // The shared bins of every type that share() has rewritten
    std::string models() const;
    void freeze() { frozen_ = true; }
    int instances() const { return instances_; }
    int types() const { return static_cast<int>(used_.size()); }

private:
    struct Assignment {
        std::string name, value;
    };
    struct Type {
        std::string model;                      // the bins' base name, e.g. nshort_model
        std::map<std::string, std::string> defaults;
        std::vector<std::string> order;         // the subcircuit's parameters, in order
        std::vector<Assignment> device;         // the MOS line's parameters
        std::vector<std::string> bins;          // .model lines with the sheet resistance set to 1
    };

    bool rewrite(const std::string& line, std::string& out);

    std::map<std::string, Type> types_;
    std::set<std::string> used_;
    bool frozen_ = false;
    int instances_ = 0;
};

// Files for decks that share the kit's transistor models. In folder/shared, header.spice
// includes the header and the shared bins, cells.spice is the netlist rewritten, and every file
// in `sources` (project files with kit transistors in them) gets a rewritten copy named after
// its folder and itself (benches/lane/dram.spice becomes lane_dram.spice). A header that names
// no models_fet.spice (a run by hand on the kit's .lib) leaves every path as it was.
struct SharedFiles {
    std::string header, netlist;
    std::map<std::string, std::string> copies;  // source path, copy
    int instances = 0, types = 0;

    // The rewritten copy of a source, or the source itself where nothing was shared
    std::string copy(const std::string& source) const;
};
SharedFiles share_kit_transistors(const std::string& header, const std::string& netlist,
                                  const std::vector<std::string>& sources, const std::string& folder);

}  // namespace orgalow
