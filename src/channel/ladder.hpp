#pragma once
#include <complex>
#include <string>
#include <vector>

namespace orgalow {

// Whole-line figures. L and C are the high-frequency values, so Z0 = sqrt(L/C) and the delay is
// sqrt(L C); skin and dielectric branches add their own inductance and capacitance below their corners.
// The series resistance follows Rdc sqrt(1 + f / skin_onset), and Rdc is set for the target loss.
struct LadderSpec {
    int sections = 20;
    double impedance = 40.0;
    double delay = 400e-12;
    double loss_db = 6.0;
    double loss_frequency = 800e6;
    double port_ohm = 40.0;
    double skin_onset = 30e6;
    double loss_tangent = 0.02;
    double inductive_coupling = 0.10;
    double capacitive_coupling = 0.08;
    double outer_coupling = 0.01;  // K between the two neighbours, which closes the inductive set
    std::vector<double> skin_corners = {30e6, 420e6, 5.88e9};
    std::vector<double> dielectric_corners = {500e6, 8e9};
};

// R with L in parallel (skin) or R with C in series (dielectric), values for the whole line
struct Branch {
    double resistance;
    double reactance_element;
};

struct Ladder {
    LadderSpec spec;
    double inductance = 0, capacitance = 0;
    double dc_resistance = 0;
    std::vector<Branch> skin, dielectric;
    double skin_fit_error = 0, dielectric_fit_error = 0;  // worst relative error over the fit band
};

Ladder design(const LadderSpec& spec);

// One uncoupled line between port_ohm ports
std::complex<double> series_impedance(const Ladder& ladder, double frequency);
std::complex<double> shunt_admittance(const Ladder& ladder, double frequency);
std::complex<double> transmission(const Ladder& ladder, double frequency);

// Insertion loss between port_ohm ports at DC, and at the loss frequency with only the series
// resistance or only the dielectric branches
struct LossSplit {
    double dc_db, conductor_db, dielectric_db;
};
LossSplit loss_split(const Ladder& ladder);

std::string netlist(const Ladder& ladder);

// Nonnegative least squares by trying every subset of the columns, fine for a handful of them
std::vector<double> nonnegative_fit(const std::vector<std::vector<double>>& columns, const std::vector<double>& target);

}  // namespace orgalow
