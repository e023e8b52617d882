#include "channel/ladder.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <stdexcept>

namespace orgalow {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double gigahertz = 1e9;

using Complex = std::complex<double>;

// Real part of a first-order branch, normalised to its high-frequency value
double corner_shape(double frequency, double corner) {
    double x = frequency / corner;
    return x * x / (1 + x * x);
}

std::vector<double> log_points(double low, double high, int count) {
    std::vector<double> points;
    for (int i = 0; i < count; ++i) points.push_back(low * std::pow(high / low, double(i) / (count - 1)));
    return points;
}

bool solve(std::vector<std::vector<double>> matrix, std::vector<double> right, std::vector<double>& result) {
    std::size_t n = right.size();
    for (std::size_t col = 0; col < n; ++col) {
        std::size_t pivot = col;
        for (std::size_t row = col + 1; row < n; ++row)
            if (std::fabs(matrix[row][col]) > std::fabs(matrix[pivot][col])) pivot = row;
        if (std::fabs(matrix[pivot][col]) < 1e-300) return false;
        std::swap(matrix[col], matrix[pivot]);
        std::swap(right[col], right[pivot]);
        for (std::size_t row = col + 1; row < n; ++row) {
            double factor = matrix[row][col] / matrix[col][col];
            for (std::size_t k = col; k < n; ++k) matrix[row][k] -= factor * matrix[col][k];
            right[row] -= factor * right[col];
        }
    }
    result.assign(n, 0);
    for (std::size_t row = n; row-- > 0;) {
        double sum = right[row];
        for (std::size_t k = row + 1; k < n; ++k) sum -= matrix[row][k] * result[k];
        result[row] = sum / matrix[row][row];
    }
    return true;
}

// Fit corner_shape branches so that base + branches follows total(f), with the error taken relative to
// total(f). Returns the branch weights and the worst relative error over the check band.
std::vector<double> fit_branches(const std::vector<double>& corners, const std::function<double(double)>& total,
                                 double base, double fit_low, double fit_high, double check_low, double check_high,
                                 double& worst) {
    std::vector<std::vector<double>> columns(corners.size());
    std::vector<double> goal;
    for (double f : log_points(fit_low, fit_high, 64)) {
        double weight = 1 / total(f);
        for (std::size_t k = 0; k < corners.size(); ++k) columns[k].push_back(corner_shape(f, corners[k]) * weight);
        goal.push_back((total(f) - base) * weight);
    }
    std::vector<double> weights = nonnegative_fit(columns, goal);

    worst = 0;
    for (double f : log_points(check_low, check_high, 200)) {
        double sum = base;
        for (std::size_t k = 0; k < corners.size(); ++k) sum += weights[k] * corner_shape(f, corners[k]);
        worst = std::max(worst, std::fabs(sum / total(f) - 1));
    }
    return weights;
}

double loss_db(const Ladder& ladder) {
    return -20 * std::log10(std::abs(transmission(ladder, ladder.spec.loss_frequency)));
}

std::string value(double number) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", number);
    return text;
}

}  // namespace

std::vector<double> nonnegative_fit(const std::vector<std::vector<double>>& columns, const std::vector<double>& target) {
    std::size_t count = columns.size();
    if (count == 0 || count > 12) throw std::runtime_error("nonnegative_fit: 1 to 12 columns");
    std::vector<double> best(count, 0);
    double best_residual = 0;
    for (double t : target) best_residual += t * t;

    for (unsigned mask = 1; mask < (1u << count); ++mask) {
        std::vector<std::size_t> used;
        for (std::size_t k = 0; k < count; ++k)
            if (mask & (1u << k)) used.push_back(k);

        std::vector<std::vector<double>> normal(used.size(), std::vector<double>(used.size(), 0));
        std::vector<double> right(used.size(), 0), weights;
        for (std::size_t i = 0; i < used.size(); ++i) {
            for (std::size_t j = 0; j < used.size(); ++j)
                for (std::size_t r = 0; r < target.size(); ++r) normal[i][j] += columns[used[i]][r] * columns[used[j]][r];
            for (std::size_t r = 0; r < target.size(); ++r) right[i] += columns[used[i]][r] * target[r];
        }
        if (!solve(normal, right, weights)) continue;
        bool feasible = true;
        for (double w : weights) feasible = feasible && w >= 0;
        if (!feasible) continue;

        double residual = 0;
        for (std::size_t r = 0; r < target.size(); ++r) {
            double sum = 0;
            for (std::size_t i = 0; i < used.size(); ++i) sum += weights[i] * columns[used[i]][r];
            residual += (sum - target[r]) * (sum - target[r]);
        }
        if (residual < best_residual) {
            best_residual = residual;
            best.assign(count, 0);
            for (std::size_t i = 0; i < used.size(); ++i) best[used[i]] = weights[i];
        }
    }
    return best;
}

Complex series_impedance(const Ladder& ladder, double frequency) {
    Complex jw(0, 2 * pi * frequency);
    Complex z = ladder.dc_resistance + jw * ladder.inductance;
    for (const Branch& b : ladder.skin) z += b.resistance * jw * b.reactance_element / (b.resistance + jw * b.reactance_element);
    return z;
}

Complex shunt_admittance(const Ladder& ladder, double frequency) {
    Complex jw(0, 2 * pi * frequency);
    Complex y = jw * ladder.capacitance;
    for (const Branch& b : ladder.dielectric) y += jw * b.reactance_element / (1.0 + jw * b.reactance_element * b.resistance);
    return y;
}

// Pi sections: half the shunt admittance sits at each port
Complex transmission(const Ladder& ladder, double frequency) {
    int n = ladder.spec.sections;
    Complex z = series_impedance(ladder, frequency) / double(n);
    Complex y = shunt_admittance(ladder, frequency) / double(n);
    Complex a = 1, b = 0, c = y / 2.0, d = 1;
    for (int k = 1; k <= n; ++k) {
        Complex shunt = k == n ? y / 2.0 : y;
        Complex a1 = a, b1 = a * z + b, c1 = c, d1 = c * z + d;
        a = a1 + b1 * shunt;
        b = b1;
        c = c1 + d1 * shunt;
        d = d1;
    }
    double r = ladder.spec.port_ohm;
    return 2.0 / (a + b / r + c * r + d);
}

Ladder design(const LadderSpec& spec) {
    if (spec.sections < 2) throw std::runtime_error("a ladder needs at least two sections");
    Ladder ladder;
    ladder.spec = spec;
    ladder.inductance = spec.impedance * spec.delay;
    ladder.capacitance = spec.delay / spec.impedance;

    // dielectric loss, G = 2 pi f C tan(delta)
    auto dielectric_shape = [](double f) { return f / gigahertz; };
    std::vector<double> dielectric = fit_branches(spec.dielectric_corners, dielectric_shape, 0, 200e6, 12e9, 300e6,
                                                  10e9, ladder.dielectric_fit_error);
    for (std::size_t k = 0; k < dielectric.size(); ++k) {
        if (dielectric[k] <= 0) continue;
        double conductance = dielectric[k] * 2 * pi * gigahertz * ladder.capacitance * spec.loss_tangent;
        ladder.dielectric.push_back({1 / conductance, conductance / (2 * pi * spec.dielectric_corners[k])});
    }

    // series resistance per ohm of Rdc
    auto skin_shape = [&](double f) { return std::sqrt(1 + f / spec.skin_onset); };
    std::vector<double> skin = fit_branches(spec.skin_corners, skin_shape, 1, 1e6, 20e9, 1e6, 10e9,
                                            ladder.skin_fit_error);
    auto scale = [&](double ohm) {
        ladder.dc_resistance = ohm;
        ladder.skin.clear();
        for (std::size_t k = 0; k < skin.size(); ++k) {
            if (skin[k] <= 0) continue;
            double resistance = skin[k] * ohm;
            ladder.skin.push_back({resistance, resistance / (2 * pi * spec.skin_corners[k])});
        }
    };

    // Rdc for the target loss, by bisection
    scale(0);
    if (loss_db(ladder) >= spec.loss_db) throw std::runtime_error("dielectric loss alone exceeds the target");
    double low = 0, high = 1;
    for (int i = 0; i < 40; ++i) {
        scale(high);
        if (loss_db(ladder) > spec.loss_db) break;
        low = high;
        high *= 2;
    }
    if (loss_db(ladder) <= spec.loss_db) throw std::runtime_error("no series resistance reaches the target loss");
    for (int i = 0; i < 100; ++i) {
        double middle = (low + high) / 2;
        scale(middle);
        (loss_db(ladder) > spec.loss_db ? high : low) = middle;
    }
    scale((low + high) / 2);
    return ladder;
}

LossSplit loss_split(const Ladder& ladder) {
    auto db = [](Complex value) { return -20 * std::log10(std::abs(value)); };
    Ladder conductor = ladder, dielectric = ladder;
    conductor.dielectric.clear();
    dielectric.dc_resistance = 0;
    dielectric.skin.clear();
    double f = ladder.spec.loss_frequency;
    return {db(transmission(ladder, 0)), db(transmission(conductor, f)), db(transmission(dielectric, f))};
}

std::string netlist(const Ladder& ladder) {
    const LadderSpec& spec = ladder.spec;
    int n = spec.sections;
    double c_mutual = spec.capacitive_coupling * ladder.capacitance;

    struct Line {
        std::string name;
        double ground_capacitance;
    };
    std::vector<Line> lines = {{"dq", ladder.capacitance - 2 * c_mutual},
                               {"aggl", ladder.capacitance - c_mutual},
                               {"aggr", ladder.capacitance - c_mutual},
                               {"dqst", ladder.capacitance},
                               {"dqsc", ladder.capacitance}};

    std::ostringstream out;
    char text[256];
    out << "* generated by channel_gen from src/channel/ladder.cpp, rerun it rather than edit this file\n";
    std::snprintf(text, sizeof text,
                  "* RLGC ladder of %d pi sections a line: Z0 %g ohm, %g ps, %g dB at %g MHz between %g ohm ports\n",
                  n, spec.impedance, spec.delay * 1e12, spec.loss_db, spec.loss_frequency * 1e-6, spec.port_ohm);
    out << text;
    std::snprintf(text, sizeof text,
                  "* whole line: L %g nH, C %g pF, R %.4g ohm sqrt(1 + f / %g MHz), tan(delta) %g\n",
                  ladder.inductance * 1e9, ladder.capacitance * 1e12, ladder.dc_resistance, spec.skin_onset * 1e-6,
                  spec.loss_tangent);
    out << text;
    std::snprintf(text, sizeof text,
                  "* dq couples to aggl and aggr with K %g and Cm/C %g in every section, aggl to aggr with K %g,\n"
                  "* dqst and dqsc stand alone\n",
                  spec.inductive_coupling, spec.capacitive_coupling, spec.outer_coupling);
    out << text;
    out << "* ngspice reads the node name gnd as ground, so this port is tied to 0 whatever it is wired to\n";
    out << ".subckt channel dq_near dq_far aggl_near aggl_far aggr_near aggr_far dqst_near dqst_far dqsc_near "
           "dqsc_far gnd\n";

    auto node = [&](const std::string& line, int k) {
        if (k == 0) return line + "_near";
        if (k == n) return line + "_far";
        return line + std::to_string(k);
    };

    for (const Line& line : lines) {
        out << "\n* " << line.name << "\n";
        for (int k = 0; k <= n; ++k) {
            std::string here = node(line.name, k), tag = line.name + std::to_string(k);
            double share = (k == 0 || k == n) ? 0.5 / n : 1.0 / n;

            // shunt C and dielectric branches
            out << "C" << tag << " " << here << " gnd " << value(line.ground_capacitance * share) << "\n";
            for (std::size_t j = 0; j < ladder.dielectric.size(); ++j) {
                const Branch& b = ladder.dielectric[j];
                std::string inner = tag + "g" + std::to_string(j + 1);
                out << "R" << inner << " " << here << " " << inner << " " << value(b.resistance / share) << "\n"
                    << "C" << inner << " " << inner << " gnd " << value(b.reactance_element * share) << "\n";
            }
            if (k == n) break;

            // series R, L and skin branches
            std::string next = node(line.name, k + 1), section = line.name + std::to_string(k + 1);
            std::vector<std::string> chain = {here, section + "a", section + "b"};
            for (std::size_t j = 1; j < ladder.skin.size(); ++j) chain.push_back(section + "s" + std::to_string(j));
            chain.push_back(next);
            out << "R" << section << " " << chain[0] << " " << chain[1] << " " << value(ladder.dc_resistance / n) << "\n"
                << "L" << section << " " << chain[1] << " " << chain[2] << " " << value(ladder.inductance / n) << "\n";
            for (std::size_t j = 0; j < ladder.skin.size(); ++j) {
                const Branch& b = ladder.skin[j];
                std::string name = section + "s" + std::to_string(j + 1);
                out << "R" << name << " " << chain[j + 2] << " " << chain[j + 3] << " " << value(b.resistance / n) << "\n"
                    << "L" << name << " " << chain[j + 2] << " " << chain[j + 3] << " "
                    << value(b.reactance_element / n) << "\n";
            }
        }
    }

    out << "\n* coupling of dq to its neighbours\n";
    for (int k = 0; k <= n; ++k) {
        double share = (k == 0 || k == n) ? 0.5 / n : 1.0 / n;
        for (const char* side : {"l", "r"}) {
            std::string neighbour = std::string("agg") + side;
            out << "Cdq" << k << side << " " << node("dq", k) << " " << node(neighbour, k) << " "
                << value(c_mutual * share) << "\n";
        }
    }
    for (int k = 1; k <= n; ++k)
        for (const char* side : {"l", "r"})
            out << "Kdq" << k << side << " Ldq" << k << " Lagg" << side << k << " " << value(spec.inductive_coupling)
                << "\n";
    for (int k = 1; k <= n; ++k)
        out << "Kagg" << k << " Laggl" << k << " Laggr" << k << " " << value(spec.outer_coupling) << "\n";
    out << ".ends channel\n";
    return out.str();
}

}  // namespace orgalow
