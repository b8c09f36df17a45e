#include "trend/model_error.h"
#include "extract/maximum_gm.h"
#include "levenberg_marquardt.h"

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

DiodeModel diode_model(const std::vector<double>& values)
{
    DiodeModel model;
    model.threshold = values[0];
    model.beta = values[1];
    model.theta = values[2];
    return model;
}

// relative errors of the current, not a number where the model does not apply
std::vector<double> relative_errors(const std::vector<double>& gate, const std::vector<double>& reduced,
                                    const DiodeModel& model)
{
    std::vector<double> errors(gate.size());
    for (std::size_t k = 0; k < gate.size(); ++k) {
        double excess = gate[k] - model.threshold;
        double mobility = 1 + model.theta * excess;
        if (!(excess > 0) || !(mobility > 0))
            errors[k] = std::numeric_limits<double>::quiet_NaN();
        else
            errors[k] = 0.5 * model.beta * excess * excess / mobility / reduced[k] - 1;
    }
    return errors;
}

// sum of squared relative errors, infinite where the model does not apply
double relative_cost(const std::vector<double>& gate, const std::vector<double>& reduced, const DiodeModel& model)
{
    double cost = 0;
    for (double error : relative_errors(gate, reduced, model)) {
        if (std::isnan(error))
            return std::numeric_limits<double>::infinity();
        cost += error * error;
    }
    return cost;
}

// Slopes of the relative errors by V_T, beta and theta. The rank is taken with
// the columns scaled to unit length, because the beta column, near 1/beta, dwarfs the others.
std::vector<std::vector<double>> relative_slopes(const std::vector<double>& gate, const std::vector<double>& reduced,
                                                 const DiodeModel& model)
{
    const auto rows = static_cast<Eigen::Index>(gate.size());
    Eigen::MatrixXd jacobian(rows, 3);
    for (Eigen::Index k = 0; k < rows; ++k) {
        double excess = gate[static_cast<std::size_t>(k)] - model.threshold;
        double mobility = 1 + model.theta * excess;
        double ratio = 0.5 * model.beta * excess * excess / mobility / reduced[static_cast<std::size_t>(k)];
        jacobian(k, 0) = -ratio * (2 + model.theta * excess) / (excess * mobility);
        jacobian(k, 1) = ratio / model.beta;
        jacobian(k, 2) = -ratio * excess / mobility;
    }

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
        out << "the " << gate.size() << " points from V_GS " << gate.front() << " to " << gate.back()
            << " V do not determine V_T, beta and theta apart";
        throw ExtractionError(out.str());
    }

    std::vector<std::vector<double>> slopes(gate.size());
    for (Eigen::Index k = 0; k < rows; ++k)
        slopes[static_cast<std::size_t>(k)] = {jacobian(k, 0), jacobian(k, 1), jacobian(k, 2)};
    return slopes;
}

FitParameter unbounded(const std::string& name, double start)
{
    FitParameter parameter;
    parameter.name = name;
    parameter.start = start;
    parameter.lower = -std::numeric_limits<double>::infinity();
    parameter.upper = std::numeric_limits<double>::infinity();
    return parameter;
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

    // I_D + g_ds V_DS equals I_D / (1 - lambda V_DS), which the model keeps positive
    double denominator = result.current + result.conductance * at;
    if (!(denominator > 0)) {
        std::ostringstream out;
        out << "g_ds " << result.conductance << " S with I_D " << result.current << " A at V_DS " << at
            << " V gives I_D + g_ds V_DS = " << denominator << " A, which the output model I_D = I0 / (1 - lambda V_DS) cannot reach";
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
                << " 1/V, and the output model needs it positive";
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

    // polish, on the solver of the cards with no refinement
    constexpr int iterations = 200;
    const std::vector<FitParameter> parameters = {unbounded("V_T", model.threshold), unbounded("beta", model.beta),
                                                  unbounded("theta", model.theta)};
    FitLimits limits;
    limits.least_squares_iterations = iterations;
    limits.refinement_powers.clear();
    auto errors = [&](const std::vector<double>& values) {
        return relative_errors(gate_voltage, reduced, diode_model(values));
    };
    auto slopes = [&](const std::vector<double>& values) {
        return relative_slopes(gate_voltage, reduced, diode_model(values));
    };
    const FitStage polish = fit_relative_error(parameters, errors, limits, slopes).least_squares;
    model = diode_model(polish.values);
    if (polish.stopped_at_limit) {
        std::ostringstream out;
        out << "the theta fit did not settle in " << iterations << " Levenberg-Marquardt steps, last at V_T "
            << model.threshold << " V, beta " << model.beta << " A/V^2, theta " << model.theta << " 1/V";
        throw ExtractionError(out.str());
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
    fit.worst_relative_error = polish.worst;
    fit.points = count;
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
