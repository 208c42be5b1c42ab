// ============================================================================
// code_fit.cpp  least-squares tap codes and sampling phase
// ============================================================================
#include "code_fit.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>

namespace hairline {

double peak_distortion_eye(const TapResponse& pulse, double t, double ui, double* cursor) {
    const double span = pulse.dt * static_cast<double>(pulse.volts.size());
    double main = pulse.at(t);
    double isi = 0;
    for (double ts = t - ui; ts >= 0; ts -= ui) isi += std::abs(pulse.at(ts));
    for (double ts = t + ui; ts < span; ts += ui) isi += std::abs(pulse.at(ts));
    if (cursor) *cursor = main;
    return std::abs(main) - isi;
}

namespace {

// Cursor sign is forced positive so that a decision of 1 means a sent 1.
double signed_eye(const FfeModel& model, const Codes& codes, double t, double* cursor) {
    TapResponse pulse = model.pulse(codes);
    double main = 0;
    double eye = peak_distortion_eye(pulse, t, model.ui, &main);
    if (cursor) *cursor = main;
    return main > 0 ? eye : -std::abs(main) - 1.0;
}

Codes round_codes(const FfeModel& model, const Eigen::Vector4d& w) {
    Codes codes{};
    for (int k = 0; k < kTaps; ++k) codes[k] = model.weights.nearest_code(k, w[k]);
    return codes;
}

void polish(const FfeModel& model, double t, Codes& codes, double& best) {
    for (bool improved = true; improved;) {
        improved = false;
        for (int k = 0; k < kTaps; ++k) {
            for (int step : {-1, 1}) {
                Codes trial = codes;
                trial[k] = std::clamp(trial[k] + step, -kMaxCode, kMaxCode);
                double eye = signed_eye(model, trial, t, nullptr);
                if (eye > best + 1e-6) {
                    best = eye;
                    codes = trial;
                    improved = true;
                }
            }
        }
    }
}

}  // namespace

FitResult fit_codes(const FfeModel& model, double t_from, double t_to, double t_step) {
    const double span = model.taps[0].dt * static_cast<double>(model.taps[0].volts.size());
    FitResult best;
    best.peak_eye = -1e9;

    for (double t = t_from; t <= t_to; t += t_step) {
        // samples of every tap at t + n*ui over the record
        std::vector<double> instants;
        for (double ts = std::fmod(t, model.ui); ts < span; ts += model.ui) instants.push_back(ts);
        const int rows = static_cast<int>(instants.size());
        Eigen::MatrixXd samples(rows, kTaps);
        Eigen::VectorXd target = Eigen::VectorXd::Zero(rows);
        int cursor_row = 0;
        for (int n = 0; n < rows; ++n) {
            for (int k = 0; k < kTaps; ++k) samples(n, k) = model.taps[k].at(instants[n]);
            if (std::abs(instants[n] - t) < 0.5 * model.ui) cursor_row = n;
        }
        target[cursor_row] = 1.0;

        Eigen::Vector4d weights = samples.colPivHouseholderQr().solve(target);
        const double largest = weights.cwiseAbs().maxCoeff();
        if (!(largest > 0)) continue;
        weights /= largest;

        Codes codes = round_codes(model, weights);
        double cursor = 0;
        double eye = signed_eye(model, codes, t, &cursor);
        polish(model, t, codes, eye);
        if (eye > best.peak_eye) {
            best.codes = codes;
            best.sample_time = t;
            best.peak_eye = eye;
            signed_eye(model, codes, t, &best.cursor);
            for (int k = 0; k < kTaps; ++k) best.continuous[k] = weights[k];
        }
    }
    return best;
}

}  // namespace hairline
