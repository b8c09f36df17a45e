#include "trend/model_error.h"
#include "extract/maximum_gm.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

namespace uvt {

namespace {

struct DiodeModel {
    double threshold = 0;
    double beta = 0;
    double theta = 0;
};

// sum of squared relative errors of the current, infinite where the model does not apply
double relative_cost(const std::vector<double>& gate, const std::vector<double>& reduced, const DiodeModel& model)
{
    double cost = 0;
    for (std::size_t k = 0; k < gate.size(); ++k) {
        double excess = gate[k] - model.threshold;
        double mobility = 1 + model.theta * excess;
        if (!(excess > 0) || !(mobility > 0))
            return std::numeric_limits<double>::infinity();
        double residual = 0.5 * model.beta * excess * excess / mobility / reduced[k] - 1;
        cost += residual * residual;
    }
    return cost;
}

// for a trial V_T, y = (V_GS - V_T)^2 / reduced is linear in V_GS - V_T with
// intercept 2/beta and slope 2 theta/beta. Each row is divided by y so that
// the least squares weighs the relative error.
DiodeModel linear_model(const std::vector<double>& gate, const std::vector<double>& reduced, double threshold)
{
    const auto count = static_cast<Eigen::Index>(gate.size());
    Eigen::MatrixXd rows(count, 2);
    for (Eigen::Index k = 0; k < count; ++k) {
        double excess = gate[k] - threshold;
        double inverse = reduced[k] / (excess * excess);
        rows(k, 0) = inverse;
        rows(k, 1) = excess * inverse;
    }
    Eigen::Vector2d line = rows.colPivHouseholderQr().solve(Eigen::VectorXd::Ones(count));
    DiodeModel model;
    model.threshold = threshold;
    model.beta = 2 / line(0);
    model.theta = line(1) / line(0);
    return model;
}

}

OutputConductance output_lambda(const std::vector<double>& drain_voltage, const std::vector<double>& drain_current,
                                double at)
{
    const std::size_t count = drain_voltage.size();
    if (count < 3 || drain_current.size() != count)
        throw ExtractionError("the output sweep has " + std::to_string(count) + " V_DS and " +
                              std::to_string(drain_current.size()) + " I_D values, and needs at least three of each");
    for (std::size_t k = 0; k < count; ++k) {
        if (!std::isfinite(drain_voltage[k]) || !std::isfinite(drain_current[k])) {
            std::ostringstream out;
            out << "point " << k + 1 << " of the output sweep is not finite (V_DS " << drain_voltage[k] << " V, I_D "
                << drain_current[k] << " A)";
            throw ExtractionError(out.str());
        }
    }
    std::vector<double> conductance = central_derivative(drain_voltage, drain_current);

    const std::size_t first = 1, last = count - 2;
    if (!(at >= drain_voltage[first] && at <= drain_voltage[last])) {
        std::ostringstream out;
        out << "V_DS " << at << " V lies outside the interior points of the output sweep, " << drain_voltage[first]
            << " to " << drain_voltage[last] << " V, where g_ds is known";
        throw ExtractionError(out.str());
    }

    // interval holding at
    std::size_t low = first;
    while (low + 1 < last && drain_voltage[low + 1] < at)
        ++low;
    double fraction = 0;
    std::size_t high = low;
    if (low < last) {
        high = low + 1;
        fraction = (at - drain_voltage[low]) / (drain_voltage[high] - drain_voltage[low]);
    }

    OutputConductance result;
    result.drain_voltage = at;
    result.current = drain_current[low] + fraction * (drain_current[high] - drain_current[low]);
    result.conductance = conductance[low] + fraction * (conductance[high] - conductance[low]);
    if (!(result.current > 0)) {
        std::ostringstream out;
        out << "I_D is " << result.current << " A at V_DS " << at << " V of the output sweep, not positive";
        throw ExtractionError(out.str());
    }

    // I_D + g_ds V_DS equals I_D / (1 - lambda V_DS), which equation (5) keeps positive
    double denominator = result.current + result.conductance * at;
    if (!(denominator > 0)) {
        std::ostringstream out;
        out << "g_ds " << result.conductance << " S with I_D " << result.current << " A at V_DS " << at
            << " V gives I_D + g_ds V_DS = " << denominator << " A, which equation (5) cannot reach";
        throw ExtractionError(out.str());
    }
    result.lambda = result.conductance / denominator;
    return result;
}

ThetaFit fit_theta(const std::vector<double>& gate_voltage, const std::vector<double>& drain_current, double lambda)
{
    const std::size_t count = gate_voltage.size();
    if (count < 4 || drain_current.size() != count)
        throw ExtractionError("the theta fit has " + std::to_string(count) + " V_GS and " +
                              std::to_string(drain_current.size()) + " I_D values, and needs at least four of each");
    if (!std::isfinite(lambda)) {
        std::ostringstream out;
        out << "lambda " << lambda << " 1/V of the theta fit is not finite";
        throw ExtractionError(out.str());
    }

    // I_D (1 - lambda V_GS), the current without channel-length modulation
    std::vector<double> reduced(count);
    for (std::size_t k = 0; k < count; ++k) {
        double gate = gate_voltage[k];
        double current = drain_current[k];
        if (!std::isfinite(gate) || !std::isfinite(current) || !(current > 0)) {
            std::ostringstream out;
            out << "point " << k + 1 << " of the theta fit has V_GS " << gate << " V and I_D " << current
                << " A, and needs a finite V_GS and a positive I_D";
            throw ExtractionError(out.str());
        }
        if (k > 0 && !(gate > gate_voltage[k - 1])) {
            std::ostringstream out;
            out << "V_GS of the theta fit does not rise at point " << k + 1 << " (" << gate_voltage[k - 1] << " V, "
                << gate << " V)";
            throw ExtractionError(out.str());
        }
        double factor = 1 - lambda * gate;
        if (!(factor > 0)) {
            std::ostringstream out;
            out << "1 - lambda V_GS is " << factor << " at V_GS " << gate << " V with lambda " << lambda
                << " 1/V, and equation (5) needs it positive";
            throw ExtractionError(out.str());
        }
        reduced[k] = current * factor;
    }
    const double lowest = gate_voltage.front();

    // trial V_T spaced in proportion to their depth below the lowest V_GS,
    // from 1 mV to 3 V, because the cost changes fastest close to it.
    constexpr int candidates = 300;
    constexpr double nearest = 1e-3;
    constexpr double deepest = 3.0;
    DiodeModel model;
    double cost = std::numeric_limits<double>::infinity();
    for (int k = 0; k < candidates; ++k) {
        double depth = nearest * std::pow(deepest / nearest, static_cast<double>(k) / (candidates - 1));
        DiodeModel trial = linear_model(gate_voltage, reduced, lowest - depth);
        if (!(trial.beta > 0))
            continue;
        double trial_cost = relative_cost(gate_voltage, reduced, trial);
        if (trial_cost < cost) {
            model = trial;
            cost = trial_cost;
        }
    }
    if (!std::isfinite(cost)) {
        std::ostringstream out;
        out << "no V_T from " << lowest - deepest << " to " << lowest - nearest
            << " V gives the theta fit a positive beta and a positive 1 + theta (V_GS - V_T)";
        throw ExtractionError(out.str());
    }

    // Levenberg-Marquardt polish. It ends when a step lowers the error by less
    // than a part in 1e12, or when no damping finds a lower error, which is the
    // least error to the precision of the arithmetic.
    constexpr int iterations = 200;
    constexpr int damping_tries = 40;
    constexpr double settled = 1e-12;
    const auto rows = static_cast<Eigen::Index>(count);
    double damping = 1e-3;
    for (int iteration = 0;; ++iteration) {
        if (iteration == iterations) {
            std::ostringstream out;
            out << "the theta fit did not settle in " << iterations << " Levenberg-Marquardt steps, last at V_T "
                << model.threshold << " V, beta " << model.beta << " A/V^2, theta " << model.theta << " 1/V";
            throw ExtractionError(out.str());
        }

        // relative residuals and their jacobian in V_T, beta and theta
        Eigen::MatrixXd jacobian(rows, 3);
        Eigen::VectorXd residual(rows);
        for (Eigen::Index k = 0; k < rows; ++k) {
            double excess = gate_voltage[k] - model.threshold;
            double mobility = 1 + model.theta * excess;
            double ratio = 0.5 * model.beta * excess * excess / mobility / reduced[k];
            residual(k) = ratio - 1;
            jacobian(k, 0) = -ratio * (2 + model.theta * excess) / (excess * mobility);
            jacobian(k, 1) = ratio / model.beta;
            jacobian(k, 2) = -ratio * excess / mobility;
        }

        // columns scaled to unit length, as the beta column, near 1/beta, dwarfs the others
        Eigen::Vector3d scale = jacobian.colwise().norm().transpose();
        if (!(scale.minCoeff() > 0)) {
            std::ostringstream out;
            out << "the theta fit lost its sensitivity at V_T " << model.threshold << " V, beta " << model.beta
                << " A/V^2, theta " << model.theta << " 1/V";
            throw ExtractionError(out.str());
        }
        Eigen::MatrixXd scaled = jacobian * scale.cwiseInverse().asDiagonal();
        if (Eigen::ColPivHouseholderQR<Eigen::MatrixXd>(scaled).rank() < 3) {
            std::ostringstream out;
            out << "the " << count << " points from V_GS " << lowest << " to " << gate_voltage.back()
                << " V do not determine V_T, beta and theta apart";
            throw ExtractionError(out.str());
        }
        Eigen::Matrix3d normal = scaled.transpose() * scaled;
        Eigen::Vector3d gradient = scaled.transpose() * residual;

        bool improved = false;
        double before = cost;
        for (int attempt = 0; attempt < damping_tries && !improved; ++attempt) {
            Eigen::Matrix3d damped = normal;
            damped.diagonal() *= 1 + damping;
            Eigen::Vector3d step = (damped.ldlt().solve(-gradient).array() / scale.array()).matrix();
            DiodeModel trial;
            trial.threshold = model.threshold + step(0);
            trial.beta = model.beta + step(1);
            trial.theta = model.theta + step(2);
            double trial_cost = relative_cost(gate_voltage, reduced, trial);
            if (trial_cost < cost) {
                model = trial;
                cost = trial_cost;
                improved = true;
                damping = std::max(damping * 0.1, 1e-12);
            } else {
                damping *= 10;
            }
        }
        if (!improved || before - cost <= settled * before)
            break;
    }
    if (!(model.beta > 0)) {
        std::ostringstream out;
        out << "the theta fit gives beta " << model.beta << " A/V^2, not positive";
        throw ExtractionError(out.str());
    }

    ThetaFit fit;
    fit.theta = model.theta;
    fit.threshold = model.threshold;
    fit.beta = model.beta;
    fit.points = count;
    for (std::size_t k = 0; k < count; ++k) {
        double excess = gate_voltage[k] - model.threshold;
        double fitted = 0.5 * model.beta * excess * excess / (1 + model.theta * excess);
        fit.worst_relative_error = std::max(fit.worst_relative_error, std::fabs(fitted / reduced[k] - 1));
    }
    return fit;
}

double model_error_term(double lambda, double theta, double high_excess)
{
    if (!std::isfinite(lambda) || !std::isfinite(theta) || !std::isfinite(high_excess)) {
        std::ostringstream out;
        out << "the model error term has lambda " << lambda << " 1/V, theta " << theta << " 1/V and V_ex2 "
            << high_excess << " V, not all finite";
        throw ExtractionError(out.str());
    }
    return 0.25 * (lambda - theta) * high_excess * high_excess;
}

}
