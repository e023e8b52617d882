#include "model/ctle.hpp"

#include <Eigen/Dense>
#include <unsupported/Eigen/FFT>
#include <unsupported/Eigen/Polynomials>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace orgalow::model {

namespace {
constexpr double pi = 3.14159265358979323846;
constexpr double fit_top = 3e9, delay_top = 3e9, check_top = 3e9;
}  // namespace

std::string Ctle::poles_text() const {
    std::string text;
    for (const auto& p : poles) {
        if (p.imag() < 0) continue;
        char one[80];
        if (p.imag() > 0)
            std::snprintf(one, sizeof one, "%sa pair at %.0f MHz with Q %.2f", text.empty() ? "" : ", ", std::abs(p) / (2 * pi) / 1e6,
                          std::abs(p) / (-2 * p.real()));
        else
            std::snprintf(one, sizeof one, "%s%.0f MHz", text.empty() ? "" : ", ", -p.real() / (2 * pi) / 1e6);
        text += one;
    }
    return text;
}

std::complex<double> ctle_response(const Ctle& c, double hertz) {
    std::complex<double> s(0, 2 * pi * hertz);
    std::complex<double> value = c.gain * (1.0 + s / (2 * pi * c.zero_hz));
    for (const auto& p : c.poles) value /= 1.0 - s / p;
    return value * std::exp(-s * c.delay);
}

Ctle fit_ctle(const std::vector<double>& hertz, const std::vector<double>& re, const std::vector<double>& im) {
    std::vector<double> x, m;
    for (std::size_t i = 0; i < hertz.size(); ++i) {
        if (hertz[i] > fit_top) break;
        double w = 2 * pi * hertz[i];
        x.push_back(w * w);
        m.push_back(re[i] * re[i] + im[i] * im[i]);
    }
    if (x.size() < 20) throw std::runtime_error("ctle fit: too few points below 6 GHz");

    // |H|^2 = (a0 + a1 x) / (1 + b1 x + b2 x^2 + b3 x^3) in x = w^2, linear in the
    // coefficients once multiplied out; reweighted passes turn the equation error into a
    // relative one
    constexpr int unknowns = 5;
    Eigen::Matrix<double, unknowns, 1> k = Eigen::Matrix<double, unknowns, 1>::Zero();
    std::vector<double> weight(x.size(), 1.0);
    for (int pass = 0; pass < 10; ++pass) {
        Eigen::MatrixXd a(x.size(), unknowns);
        Eigen::VectorXd b(x.size());
        for (std::size_t i = 0; i < x.size(); ++i) {
            double w = weight[i] / m[i];
            a(i, 0) = w;
            a(i, 1) = w * x[i];
            a(i, 2) = -w * m[i] * x[i];
            a(i, 3) = -w * m[i] * x[i] * x[i];
            a(i, 4) = -w * m[i] * x[i] * x[i] * x[i];
            b(i) = w * m[i];
        }
        // columns scaled to one, as x spans many decades
        Eigen::Matrix<double, unknowns, 1> scale = a.colwise().norm().transpose();
        for (int j = 0; j < unknowns; ++j) a.col(j) /= scale(j);
        Eigen::Matrix<double, unknowns, 1> solved = a.colPivHouseholderQr().solve(b);
        k = solved.cwiseQuotient(scale);
        for (std::size_t i = 0; i < x.size(); ++i)
            weight[i] = 1 / std::abs(1 + k(2) * x[i] + k(3) * x[i] * x[i] + k(4) * x[i] * x[i] * x[i]);
    }
    if (!(k(0) > 0 && k(1) > 0 && k(4) > 0)) throw std::runtime_error("ctle fit: no zero or no third pole in the fit");
    Ctle c;
    c.gain = std::sqrt(k(0));
    c.zero_hz = std::sqrt(k(0) / k(1)) / (2 * pi);

    // |D(jw)|^2 in s is 1 - b1 s^2 + b2 s^4 - b3 s^6; its left-half-plane roots are the poles
    Eigen::Matrix<double, 7, 1> polynomial;
    polynomial << 1, 0, -k(2), 0, k(3), 0, -k(4);
    Eigen::PolynomialSolver<double, 6> solver(polynomial);
    for (int i = 0; i < 6; ++i) {
        std::complex<double> root = solver.roots()[i];
        if (root.real() < 0) c.poles.push_back(root);
    }
    if (c.poles.size() != 3) throw std::runtime_error("ctle fit: the poles do not split between the half planes");

    // excess delay from the phase left over, through the origin, to 3 GHz
    double sxx = 0, sxy = 0, last = 0, unwrap = 0;
    std::vector<double> left(hertz.size());
    for (std::size_t i = 0; i < hertz.size(); ++i) {
        std::complex<double> measured(re[i], im[i]);
        double phase = std::arg(measured / ctle_response(c, hertz[i]));
        if (i > 0) {
            while (phase + unwrap - last > pi) unwrap -= 2 * pi;
            while (phase + unwrap - last < -pi) unwrap += 2 * pi;
        }
        left[i] = last = phase + unwrap;
        if (hertz[i] <= delay_top) {
            double w = 2 * pi * hertz[i];
            sxx += w * w;
            sxy += w * left[i];
        }
    }
    c.delay = -sxy / sxx;
    for (std::size_t i = 0; i < hertz.size() && hertz[i] <= check_top; ++i) {
        std::complex<double> measured(re[i], im[i]), fitted = ctle_response(c, hertz[i]);
        c.fit_error_db = std::max(c.fit_error_db, std::abs(20 * std::log10(std::abs(measured) / std::abs(fitted))));
        c.fit_error_deg = std::max(c.fit_error_deg, std::abs(std::arg(measured / fitted)) * 180 / pi);
    }
    return c;
}

Response filter(const Response& pad, const Ctle& c, double length) {
    const double dt = pad.step;
    const std::size_t used = static_cast<std::size_t>(std::lround(std::max(64e-9, 2 * length) / dt));
    std::size_t n = 1;
    while (n < 2 * used) n <<= 1;

    // edge of the step, filtered in frequency, summed back into a step
    std::vector<double> edge(n, 0.0);
    double previous = 0;
    for (std::size_t k = 0; k < used; ++k) {
        double now = pad.at(k * dt);
        edge[k] = now - previous;
        previous = now;
    }
    Eigen::FFT<double> fft;
    std::vector<std::complex<double>> spectrum;
    fft.fwd(spectrum, edge);
    for (std::size_t k = 0; k < n; ++k) {
        double hertz = (k <= n / 2 ? double(k) : double(k) - double(n)) / (n * dt);
        spectrum[k] *= ctle_response(c, hertz);
    }
    std::vector<double> filtered;
    fft.inv(filtered, spectrum);

    Response out;
    out.step = dt;
    out.final_value = c.gain * pad.final_value;
    out.tail_tau = pad.tail_tau;
    std::size_t keep = static_cast<std::size_t>(std::lround(length / dt));
    out.head.resize(keep);
    double sum = 0;
    for (std::size_t k = 0; k < keep; ++k) {
        sum += filtered[k];
        out.head[k] = sum;
    }
    if (out.tail_tau <= 0) out.final_value = out.head.back();
    return out;
}

double noise_gain(const Ctle& c, double band) {
    const int points = 2000;
    double sum = 0;
    for (int i = 0; i < points; ++i) sum += std::norm(ctle_response(c, (i + 0.5) * band / points));
    return std::sqrt(sum / points);
}

}  // namespace orgalow::model
