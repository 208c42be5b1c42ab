// ============================================================================
// rational_fit.cpp  vector fitting of a sampled frequency response
// ============================================================================
#include "rational_fit.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace hairline {

namespace {

using Complex = std::complex<double>;
constexpr double pi = 3.14159265358979323846;

// Frequencies are scaled to rad/ns so the least-squares columns stay balanced
constexpr double s_scale = 2.0 * pi * 1e9;

bool is_real(Complex pole) { return pole.imag() == 0.0; }

int basis_size(const std::vector<Complex>& poles)
{
    int size = 0;
    for (Complex p : poles)
        size += is_real(p) ? 1 : 2;
    return size;
}

// Real basis: 1/(s-p) for a real pole,
// 1/(s-p) + 1/(s-p*) and j/(s-p) - j/(s-p*) for a pair
Eigen::RowVectorXcd basis(Complex s, const std::vector<Complex>& poles)
{
    Eigen::RowVectorXcd row(basis_size(poles));
    const Complex j{0.0, 1.0};
    int k = 0;
    for (Complex p : poles) {
        if (is_real(p)) {
            row(k++) = 1.0 / (s - p);
        } else {
            const Complex upper = 1.0 / (s - p);
            const Complex lower = 1.0 / (s - std::conj(p));
            row(k++) = upper + lower;
            row(k++) = j * upper - j * lower;
        }
    }
    return row;
}

Eigen::VectorXd solve_scaled(Eigen::MatrixXd a, const Eigen::VectorXd& b)
{
    Eigen::VectorXd norms = a.colwise().norm().transpose();
    for (Eigen::Index k = 0; k < norms.size(); ++k)
        if (norms(k) == 0.0)
            norms(k) = 1.0;
    a = a * norms.cwiseInverse().asDiagonal();
    Eigen::VectorXd x = a.colPivHouseholderQr().solve(b);
    return x.cwiseQuotient(norms);
}

// New poles are the zeros of sigma(s) = sum(ct * basis) + dt
std::vector<Complex> relocate(const std::vector<Complex>& poles,
                              const Eigen::VectorXd& ct, double dt)
{
    const int m = basis_size(poles);
    Eigen::MatrixXd a = Eigen::MatrixXd::Zero(m, m);
    Eigen::VectorXd b = Eigen::VectorXd::Zero(m);
    int k = 0;
    for (Complex p : poles) {
        if (is_real(p)) {
            a(k, k) = p.real();
            b(k) = 1.0;
            k += 1;
        } else {
            a(k, k) = p.real();
            a(k, k + 1) = p.imag();
            a(k + 1, k) = -p.imag();
            a(k + 1, k + 1) = p.real();
            b(k) = 2.0;
            k += 2;
        }
    }

    const Eigen::MatrixXd zeros_of_sigma = a - b * ct.transpose() / dt;
    Eigen::EigenSolver<Eigen::MatrixXd> solver(zeros_of_sigma, false);
    std::vector<Complex> relocated;
    for (Eigen::Index i = 0; i < solver.eigenvalues().size(); ++i) {
        Complex e = solver.eigenvalues()(i);

        // Unstable poles are flipped into the left half plane
        if (e.real() > 0.0)
            e = Complex(-e.real(), e.imag());
        if (e.imag() >= 0.0)
            relocated.push_back(e);
    }
    std::sort(relocated.begin(), relocated.end(),
              [](Complex x, Complex y) { return std::abs(x) < std::abs(y); });
    return relocated;
}

}  // namespace

Complex RationalModel::operator()(Complex s) const
{
    Complex sum = direct;
    for (std::size_t k = 0; k < poles.size(); ++k) {
        sum += residues[k] / (s - poles[k]);
        if (!is_real(poles[k]))
            sum += std::conj(residues[k]) / (s - std::conj(poles[k]));
    }
    return sum;
}

Complex RationalModel::at_frequency(double frequency) const
{
    return (*this)(Complex(0.0, 2.0 * pi * frequency));
}

int RationalModel::order() const { return basis_size(poles); }

RationalModel vector_fit(const std::vector<double>& frequencies,
                         const std::vector<Complex>& response,
                         const VectorFitOptions& options)
{
    const int samples = static_cast<int>(frequencies.size());
    if (samples < 4 || response.size() != frequencies.size())
        throw std::invalid_argument("vector_fit: bad sample set");

    std::vector<Complex> s(samples);
    for (int k = 0; k < samples; ++k)
        s[k] = Complex(0.0, 2.0 * pi * frequencies[k] / s_scale);

    // Starting poles
    const double top = *std::max_element(frequencies.begin(), frequencies.end())
                     * 2.0 * pi / s_scale;
    std::vector<Complex> poles;
    for (int k = 0; k < options.starting_pairs; ++k) {
        const double beta = top * (0.5 + k) / options.starting_pairs;
        poles.emplace_back(-beta / 100.0, beta);
    }

    double response_norm = 0.0;
    for (Complex h : response)
        response_norm += std::norm(h);
    response_norm = std::sqrt(response_norm);

    // Pole relocation (relaxed vector fitting)
    for (int iteration = 0; iteration < options.iterations; ++iteration) {
        const int m = basis_size(poles);
        const int unknowns = 2 * m + 1;
        Eigen::MatrixXd a = Eigen::MatrixXd::Zero(2 * samples + 1, unknowns);
        Eigen::VectorXd b = Eigen::VectorXd::Zero(2 * samples + 1);
        Eigen::RowVectorXd sigma_sum = Eigen::RowVectorXd::Zero(m);

        for (int k = 0; k < samples; ++k) {
            const Eigen::RowVectorXcd phi = basis(s[k], poles);
            Eigen::RowVectorXcd row(unknowns);
            row << phi, -response[k] * phi, -response[k];
            a.row(2 * k) = row.real();
            a.row(2 * k + 1) = row.imag();
            sigma_sum += phi.real();
        }

        // Relaxation: the real part of sigma sums to the sample count
        const double weight = response_norm / samples;
        a.block(2 * samples, m, 1, m) = weight * sigma_sum;
        a(2 * samples, 2 * m) = weight * samples;
        b(2 * samples) = weight * samples;

        const Eigen::VectorXd x = solve_scaled(a, b);
        const double dt = x(2 * m);
        if (std::abs(dt) < 1e-12)
            throw std::runtime_error("vector_fit: sigma lost its constant term");
        poles = relocate(poles, x.segment(m, m), dt);
    }

    // Residues for the final poles
    const int m = basis_size(poles);
    Eigen::MatrixXd a(2 * samples, m);
    Eigen::VectorXd b(2 * samples);
    for (int k = 0; k < samples; ++k) {
        const Eigen::RowVectorXcd phi = basis(s[k], poles);
        a.row(2 * k) = phi.real();
        a.row(2 * k + 1) = phi.imag();
        b(2 * k) = response[k].real();
        b(2 * k + 1) = response[k].imag();
    }

    Eigen::VectorXd c;
    const auto dc = std::find(frequencies.begin(), frequencies.end(), 0.0);
    if (options.match_dc && dc != frequencies.end()) {
        // Eliminate the coefficient with the largest DC weight so that the
        // fit meets the DC sample exactly
        const double target = response[dc - frequencies.begin()].real();
        const Eigen::RowVectorXd e = basis(Complex(0.0), poles).real();
        Eigen::Index pivot = 0;
        e.cwiseAbs().maxCoeff(&pivot);

        Eigen::MatrixXd reduced(2 * samples, m - 1);
        Eigen::VectorXd shifted = b - a.col(pivot) * (target / e(pivot));
        for (Eigen::Index col = 0, r = 0; col < m; ++col) {
            if (col == pivot)
                continue;
            reduced.col(r++) = a.col(col) - a.col(pivot) * (e(col) / e(pivot));
        }
        const Eigen::VectorXd free = solve_scaled(reduced, shifted);

        c.resize(m);
        double rest = 0.0;
        for (Eigen::Index col = 0, r = 0; col < m; ++col) {
            if (col == pivot)
                continue;
            c(col) = free(r++);
            rest += e(col) * c(col);
        }
        c(pivot) = (target - rest) / e(pivot);
    } else {
        c = solve_scaled(a, b);
    }

    // Back to rad/s
    RationalModel model;
    int k = 0;
    for (Complex p : poles) {
        model.poles.push_back(p * s_scale);
        if (is_real(p)) {
            model.residues.emplace_back(c(k) * s_scale, 0.0);
            k += 1;
        } else {
            model.residues.emplace_back(c(k) * s_scale, c(k + 1) * s_scale);
            k += 2;
        }
    }
    return model;
}

}  // namespace hairline
