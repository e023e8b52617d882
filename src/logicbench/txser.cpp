#include "logicbench/txser.hpp"

#include <cmath>

namespace orgalow::logicbench {

void Txser::start(double phase, int gate_delay) {
    gate_delay_ = gate_delay;
    enabled_edges_ = 0;
    edge_ = -1;
    words_.clear();
    running_ = true;
    double first = phase + std::ceil((logic_->now() - phase) / tck + 1e-9) * tck;
    logic_->at(first, [this, first] { return ck_rise(first); });
}

// Timing of the txser cell: word k is taken when wclk rises after the ck falling edge at
// R0 + (4.5 + 4k) tCK, wclk falls at R0 + (6.5 + 4k) tCK, and bit n of word k leaves on the ck
// edge at R0 + (7.5 + 4k + n/2) tCK.
bool Txser::ck_rise(double t) {
    if (!running_) return false;
    logic_->at(t + tck, [this, t] { return ck_rise(t + tck); });

    if (!logic_->tx_rstb()) {
        edge_ = -1;
        enabled_edges_ = 0;
        words_.clear();
        if (!wclk_) return false;
        wclk_ = false;
        logic_->set_tx_wclk(false);
        return true;
    }
    enabled_edges_ = logic_->tx_ck_en() ? enabled_edges_ + 1 : 0;
    if (enabled_edges_ <= gate_delay_) return false;

    long n = ++edge_;
    double fall = t + tck / 2;
    if (n >= 4 && n % 4 == 0)
        logic_->at(fall, [this, n] {
            std::array<unsigned, dq_count + 1> word{};
            for (int i = 0; i < dq_count; ++i) word[i] = logic_->tx_dq(i);
            word[dq_count] = logic_->tx_dqs();
            words_[(n - 4) / 4] = word;
            wclk_ = true;
            logic_->set_tx_wclk(true);
            return true;
        });
    if (n >= 6 && n % 4 == 2)
        logic_->at(fall, [this] {
            wclk_ = false;
            logic_->set_tx_wclk(false);
            return true;
        });
    send(2 * n, t);
    logic_->at(fall, [this, n, fall] {
        send(2 * n + 1, fall);
        return false;
    });
    return false;
}

// The driver sees the enables in the middle of the UI.
void Txser::send(long half_edge, double t) {
    if (half_edge < 15) return;
    long word = (half_edge - 15) / 8;
    int bit = static_cast<int>((half_edge - 15) % 8);
    auto found = words_.find(word);
    if (found == words_.end()) return;
    LineBit sample;
    for (int i = 0; i < dq_count; ++i) sample.dq[i] = (found->second[i] >> bit) & 1;
    sample.dqs = (found->second[dq_count] >> bit) & 1;
    logic_->at(t + tck / 4, [this, sample]() mutable {
        sample.oe_dq = logic_->tx_oe_dq();
        sample.oe_dqs = logic_->tx_oe_dqs();
        sample.receiver_held = !logic_->rx_dqs_rstb();
        line.push_back(sample);
        return false;
    });
}

}  // namespace orgalow::logicbench
