#include "logicbench/dram.hpp"

#include "common/prbs.hpp"

namespace orgalow::logicbench {

Dram::Dram(model::ReadPath* path) : path_(path) {
    for (unsigned seed : model::read_seeds) streams_.push_back(prbs7(seed, 127));
}

void Dram::command(double time) {
    long index = bursts();
    model::Burst b;
    b.preamble = time + read_latency + phase_;
    b.slots = 16;
    Word word{};
    for (int line = 0; line < dq_count + 2; ++line) {
        int dq = line - 1;
        bool dead = dq >= 0 && dq < dq_count && ((dead_ >> dq) & 1);
        for (int k = 0; k < 16; ++k) {
            bool bit = !dead && streams_[line][(index * 16 + k) % 127];
            b.bits[line].push_back(bit);
            if (dq >= 0 && dq < dq_count && bit) word[dq] |= 1u << k;
        }
        b.skew[line] = path_->skew(line);
    }
    sent_.push_back(word);
    path_->burst(b);
}

}  // namespace orgalow::logicbench
