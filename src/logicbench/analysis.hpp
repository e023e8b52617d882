#pragma once
// What the logic bench judges, as plain functions of what it recorded
#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "model/readpath.hpp"
#include "model/training.hpp"

namespace orgalow::logicbench {

using model::dq_count;
using Word = std::array<std::uint16_t, dq_count>;

// A run of adjacent passing codes, first to last
struct Run {
    int first = -1, last = -1;
    int width() const { return first < 0 ? 0 : last - first + 1; }
    bool contains(int code) const { return first >= 0 && code >= first && code <= last; }
    int middle() const { return (first + last) / 2; }
};

// Every run of passing codes in code order. The two ends of the line are separate runs.
std::vector<Run> pass_runs(const std::vector<bool>& pass);

// The widest run, the first of equal ones; an empty run if nothing passes.
Run widest(const std::vector<Run>& runs);

// The runs at the two ends of a line of `codes` codes and the widest one between them
struct EndRuns {
    int low = 0, high = 0, between = 0;  // widths, 0 where none
};
EndRuns end_runs(const std::vector<Run>& runs, int codes = 128);

// An eye across both ends of the line, whose ends joined would be wider than the run between
inline bool split_across_ends(const EndRuns& ends) {
    return ends.low > 0 && ends.high > 0 && ends.low + ends.high > ends.between;
}

// Where a code sits in the runs of a scan: inside `run`, `margin` codes from its nearer end
struct Placement {
    Run run;
    int margin = -1;
    bool inside() const { return margin >= 0; }
};
Placement place(const std::vector<Run>& runs, int code);

// The clipped-run rule of read training replayed from its trace. For each Vref code of a
// clipped run, the widest run of passing delay codes in the window around the centre; the rule
// keeps the middle of the first and last Vref code that share the widest.
struct ClipReplay {
    bool clipped = false;
    Run vref_run;
    std::vector<int> widths;  // one for each Vref code of the run, from its first
    int chosen = -1;
};
struct TrainingView {
    std::array<Run, dq_count> vref_run;  // from the VREF_RUN registers
    unsigned flags = 0;
    int window = 0;                      // TRAIN_WINDOW
};
std::array<ClipReplay, dq_count> replay_clipped_rule(const std::vector<model::TracePoint>& trace, const TrainingView& view);

// One UI of the write line at the driver: the bits txser sends and the enables that the
// driver sees in the middle of the UI
struct LineBit {
    std::array<int, dq_count> dq{};
    int dqs = 0;
    bool oe_dq = false, oe_dqs = false;
    bool receiver_held = false;  // rx_dqs_rstb low
};

// A write burst found on the line. Bit 0 is the first driven 1 on DQ0, so DQ0's first word
// must have bit 0 set. Strobe edges are counted from 0 at the first change after its enable.
struct WriteOnLine {
    int bit0 = -1;              // UI of bit 0, -1 if not found
    int wrong_bits = 0;         // DQ and strobe bits of the burst, and UIs of it not driven
    int bit0_edge = -1;
    int lead_dq = 0, lead_dqs = 0, tail_dq = 0, tail_dqs = 0;  // enable UIs before bit 0 and after the last bit
    bool strobe_ends_low = false;
    int receiver_free = 0;      // UIs with the strobe driven while the DQS receiver was not held
    std::string text() const;
};
WriteOnLine find_write(const std::vector<LineBit>& line, const std::vector<Word>& words);

// Bits of `got` that differ from the burst, bit k of `burst` being slot k
int wrong_bits(unsigned got, std::uint16_t burst);

}  // namespace orgalow::logicbench
