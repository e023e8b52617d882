#pragma once
#include <array>
#include <complex>
#include <string>
#include <vector>

namespace orgalow::model {

// A step response on a fine grid, continued past its last sample by one exponential that
// settles on the final value.
struct Response {
    double step = 1e-12;
    std::vector<double> head;   // value at k * step, from 0
    double final_value = 0;
    double tail_tau = 0;        // 0: the head's last value jumps to the final value
    double length() const { return head.size() * step; }
    double at(double time) const;
};

// Currents of two lvstl_drv units against the pad voltage, every code.
struct DriverTables {
    std::vector<double> volts;
    std::vector<std::vector<double>> down, up;  // [code][volt], amps into the pull-down, out of the pull-up
    double down_current(int code, double volts) const;
    double up_current(int code, double volts) const;
};

struct Ctle {
    double gain = 1;            // at DC
    double zero_hz = 0;
    std::vector<std::complex<double>> poles;  // rad/s, left half plane
    double delay = 0;           // excess delay beyond the rational part
    double output_offset = 0;   // outp - outn at zero input
    double fit_error_db = 0, fit_error_deg = 0;
    std::string poles_text() const;
};

struct Parameters {
    std::string corner;
    double vdd = 1.8, vddq = 1.2;

    // lvstl_drv, five units for the driver and ODT
    DriverTables driver;
    std::array<double, 64> pd_ohm{}, pu_ohm{}, odt_ohm{}, zq_pad_volts{};
    int pd_code = 0, pu_code = 0;  // the termination under which the channel was run
    double edge_rise_pad = 0, edge_fall_pad = 0, edge_rise_far = 0, edge_fall_far = 0;
    double edge_delay_rise = 0, edge_delay_fall = 0;

    // channel into our pads and ODT, from the DRAM's output stage
    double high_level = 0, low_level = 0;
    Response dq_rise, dq_fall, crosstalk_left, crosstalk_right;
    Response strobe_true_rise, strobe_true_fall, strobe_comp_rise, strobe_comp_fall, strobe_comp_release;

    Ctle ctle;

    // AF loop: input-referred offset per vs code, positive for hold, negative for DFE
    std::array<double, 4> vos_dfe{}, vos_hold{}, centre_dfe{}, centre_hold{};
    std::array<double, 32> feedback_rise{}, feedback_fall{};
    double offset_step = 0, offset_step_time = 0;  // at the dq_vs code of the run, output volts and 10-90 s

    // strobe path, DQS pad crossing to the sampler clock
    std::array<double, 128> strobe_rise{}, strobe_fall{};
    double front_rise = 0, front_fall = 0, front_spread = 0;

    double sampler_offset = 0, sampler_hysteresis = 0, aperture = 0, aperture_middle = 0;
    std::array<double, 64> vref_volts{};

    int dq_vs = 1, dqs_vs = 3;
    double seconds = 0;  // CPU time of the characterisation runs

    double replica_volts(int pd, int pu) const;  // second ZQ replica node

    // ZQ comparators against the vref_dac code: high when the first replica's pad, or the
    // second replica's node, lies above the reference
    bool zq_pd_q(int pd, int vref_code) const { return zq_pad_volts.at(pd) > vref_volts.at(vref_code); }
    bool zq_pu_q(int pd, int pu, int vref_code) const { return replica_volts(pd, pu) > vref_volts.at(vref_code); }
};

}  // namespace orgalow::model
