#include "levenberg_marquardt.h"

#include "error.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <iomanip>
#include <sstream>

namespace uvt {

namespace {

constexpr double starting_damping = 1e-3;
constexpr double damping_fall = 3;
constexpr double damping_rise = 4;
constexpr double least_cost_change = 1e-12;
constexpr double difference_fraction = 1e-4;

// the difference step never falls below this fraction of the bound span in the fitted space
constexpr double least_difference_span = 1e-6;

// a step below this fraction of the difference step no longer changes the residuals usefully
constexpr double least_step_fraction = 1e-8;

constexpr double bound_relative = 1e-9;
constexpr double bound_absolute = 1e-12;

std::string number(double value)
{
    std::ostringstream out;
    out << std::setprecision(12) << value;
    return out.str();
}

bool all_finite(const std::vector<double>& values)
{
    return std::all_of(values.begin(), values.end(), [](double value) { return std::isfinite(value); });
}

// one free parameter in the fitted space
struct FreeParameter {
    std::size_t index = 0;
    double lower = 0;
    double upper = 0;
};

// residuals r, or r scaled by s and raised to the power p with its sign kept,
// so that the sum of squares is the sum of |r / s|^p
struct Weighting {
    double power = 2;
    double scale = 1;

    Eigen::VectorXd apply(const std::vector<double>& residuals) const
    {
        Eigen::VectorXd weighted(static_cast<Eigen::Index>(residuals.size()));
        for (std::size_t k = 0; k < residuals.size(); ++k) {
            double ratio = residuals[k] / scale;
            weighted[static_cast<Eigen::Index>(k)] = ratio * std::pow(std::abs(ratio), power / 2 - 1);
        }
        return weighted;
    }

    // derivative of a weighted residual by its residual, exactly 1 for least squares
    double slope(double residual) const
    {
        double ratio = residual / scale;
        return power / 2 * std::pow(std::abs(ratio), power / 2 - 1) / scale;
    }

    // for a power above 2 the Gauss-Newton matrix of the weighted residuals holds only
    // p / (2 (p - 1)) of the curvature of the sum of |r|^p. Scale it up by the inverse, or
    // every step overshoots and the refinement zig-zags towards the minimum.
    double curvature() const { return 2 * (power - 1) / power; }
};

struct Point {
    Eigen::VectorXd fitted;
    std::vector<double> residuals;
    Eigen::VectorXd weighted;
    double cost = 0;
};

class Problem {
public:
    Problem(const std::vector<FitParameter>& parameters, const Residuals& residuals, const Jacobian& jacobian)
        : parameters_(parameters), residuals_(residuals), jacobian_(jacobian)
    {
        for (std::size_t k = 0; k < parameters.size(); ++k) {
            const FitParameter& parameter = parameters[k];
            if (!std::isfinite(parameter.start))
                throw InputError("fit parameter " + parameter.name + " starts at " + number(parameter.start));
            if (parameter.fixed)
                continue;

            if (std::isnan(parameter.lower) || std::isnan(parameter.upper))
                throw InputError("fit parameter " + parameter.name + " has bounds [" + number(parameter.lower) + ", " +
                                 number(parameter.upper) + "], and both must be numbers");
            if (parameter.lower >= parameter.upper)
                throw InputError("fit parameter " + parameter.name + " has lower bound " + number(parameter.lower) +
                                 " not below its upper bound " + number(parameter.upper));

            // the difference step falls back on the bound span where a value is near zero
            if (!jacobian && (std::isinf(parameter.lower) || std::isinf(parameter.upper)))
                throw InputError("fit parameter " + parameter.name + " has bounds [" + number(parameter.lower) + ", " +
                                 number(parameter.upper) + "], and an infinite bound needs the jacobian");
            if (parameter.logarithmic && parameter.lower <= 0)
                throw InputError("fit parameter " + parameter.name + " is logarithmic but its lower bound " +
                                 number(parameter.lower) + " is not positive");
            if (parameter.start < parameter.lower || parameter.start > parameter.upper)
                throw InputError("fit parameter " + parameter.name + " starts at " + number(parameter.start) +
                                 ", outside its bounds [" + number(parameter.lower) + ", " + number(parameter.upper) +
                                 "]");

            FreeParameter free;
            free.index = k;
            free.lower = to_fitted(parameter, parameter.lower);
            free.upper = to_fitted(parameter, parameter.upper);
            free_.push_back(free);
        }
        if (free_.empty())
            throw InputError("the fit has no free parameter among its " + std::to_string(parameters.size()) +
                             " parameters");
    }

    Eigen::Index size() const { return static_cast<Eigen::Index>(free_.size()); }
    const FreeParameter& free(Eigen::Index j) const { return free_[static_cast<std::size_t>(j)]; }
    const std::string& name(Eigen::Index j) const { return parameters_[free(j).index].name; }
    int evaluations() const { return evaluations_; }
    int rejected() const { return rejected_; }
    bool analytic() const { return static_cast<bool>(jacobian_); }

    Eigen::VectorXd start() const
    {
        Eigen::VectorXd fitted(size());
        for (Eigen::Index j = 0; j < size(); ++j) {
            const FitParameter& parameter = parameters_[free(j).index];
            fitted[j] = to_fitted(parameter, parameter.start);
        }
        return fitted;
    }

    Eigen::VectorXd clamp(Eigen::VectorXd fitted) const
    {
        for (Eigen::Index j = 0; j < size(); ++j)
            fitted[j] = std::clamp(fitted[j], free(j).lower, free(j).upper);
        return fitted;
    }

    std::vector<double> values(const Eigen::VectorXd& fitted) const
    {
        std::vector<double> values;
        for (const FitParameter& parameter : parameters_)
            values.push_back(parameter.start);
        for (Eigen::Index j = 0; j < size(); ++j) {
            const FitParameter& parameter = parameters_[free(j).index];
            double value = parameter.logarithmic ? std::exp(fitted[j]) : fitted[j];
            values[free(j).index] = std::clamp(value, parameter.lower, parameter.upper);
        }
        return values;
    }

    std::vector<double> evaluate(const Eigen::VectorXd& fitted)
    {
        ++evaluations_;
        std::vector<double> residuals = residuals_(values(fitted));
        if (!all_finite(residuals))
            ++rejected_;
        if (count_ == 0) {
            if (residuals.empty())
                throw InputError("the residual function returned no values at the start point");
            count_ = residuals.size();
        } else if (residuals.size() != count_) {
            throw ExtractionError("the residual function returned " + std::to_string(residuals.size()) +
                                  " values after " + std::to_string(count_) + " at the start point");
        }
        return residuals;
    }

    // slopes of the residuals by the free parameters in the fitted space, from the jacobian
    Eigen::MatrixXd slopes(const Eigen::VectorXd& fitted) const
    {
        std::vector<double> at = values(fitted);
        std::vector<std::vector<double>> rows = jacobian_(at);
        if (rows.size() != count_)
            throw ExtractionError("the jacobian has " + std::to_string(rows.size()) + " rows for " +
                                  std::to_string(count_) + " residuals");

        Eigen::MatrixXd result(static_cast<Eigen::Index>(count_), size());
        for (std::size_t k = 0; k < count_; ++k) {
            if (rows[k].size() != parameters_.size())
                throw ExtractionError("row " + std::to_string(k) + " of the jacobian has " +
                                      std::to_string(rows[k].size()) + " slopes for " +
                                      std::to_string(parameters_.size()) + " parameters");
            for (Eigen::Index j = 0; j < size(); ++j) {
                std::size_t index = free(j).index;
                double slope = rows[k][index];
                if (!std::isfinite(slope))
                    throw ExtractionError("the jacobian gives slope " + number(slope) + " of the residual at index " +
                                          std::to_string(k) + " by " + name(j) + " at " + name(j) + " = " +
                                          number(at[index]));
                result(static_cast<Eigen::Index>(k), j) = parameters_[index].logarithmic ? slope * at[index] : slope;
            }
        }
        return result;
    }

    double difference_step(Eigen::Index j, double at) const
    {
        double span = free(j).upper - free(j).lower;
        double step = difference_fraction * std::abs(at);
        if (!std::isfinite(span))
            return step;
        return std::min(std::max(step, least_difference_span * span), span / 2);
    }

private:
    static double to_fitted(const FitParameter& parameter, double value)
    {
        return parameter.logarithmic ? std::log(value) : value;
    }

    const std::vector<FitParameter>& parameters_;
    const Residuals& residuals_;
    const Jacobian& jacobian_;
    std::vector<FreeParameter> free_;
    std::size_t count_ = 0;
    int evaluations_ = 0;
    int rejected_ = 0;
};

void weigh(Point& point, const Weighting& weighting)
{
    point.weighted = weighting.apply(point.residuals);
    point.cost = point.weighted.squaredNorm();
}

Eigen::MatrixXd jacobian(Problem& problem, const Point& point, const Weighting& weighting)
{
    if (problem.analytic()) {
        Eigen::MatrixXd slopes = problem.slopes(point.fitted);
        for (Eigen::Index k = 0; k < slopes.rows(); ++k)
            slopes.row(k) *= weighting.slope(point.residuals[static_cast<std::size_t>(k)]);
        return slopes;
    }

    Eigen::MatrixXd result(point.weighted.size(), problem.size());
    for (Eigen::Index j = 0; j < problem.size(); ++j) {
        double at = point.fitted[j];
        double step = problem.difference_step(j, at);
        if (at + step > problem.free(j).upper)
            step = -step;

        // the other side when the residuals cannot be had on the first
        Eigen::VectorXd moved = point.fitted;
        moved[j] = at + step;
        std::vector<double> residuals = problem.evaluate(moved);
        if (!all_finite(residuals) && at - step >= problem.free(j).lower && at - step <= problem.free(j).upper) {
            step = -step;
            moved[j] = at + step;
            residuals = problem.evaluate(moved);
        }
        if (!all_finite(residuals)) {
            result.col(j).setZero();
            continue;
        }

        result.col(j) = (weighting.apply(residuals) - point.weighted) / step;
    }
    return result;
}

// damped Gauss-Newton step, with every parameter held that sits at a bound and would leave it
Eigen::VectorXd damped_step(const Problem& problem, const Point& point, const Eigen::MatrixXd& normal,
                            const Eigen::VectorXd& gradient, double damping)
{
    const Eigen::Index size = problem.size();
    double largest = normal.diagonal().maxCoeff();
    Eigen::VectorXd step = Eigen::VectorXd::Zero(size);
    if (!(largest > 0))
        return step;

    std::vector<bool> held(static_cast<std::size_t>(size), false);
    while (true) {
        std::vector<Eigen::Index> moving;
        for (Eigen::Index j = 0; j < size; ++j)
            if (!held[static_cast<std::size_t>(j)])
                moving.push_back(j);
        step.setZero();
        if (moving.empty())
            return step;

        // marquardt scaling, with a floor for a parameter the residuals barely see
        const Eigen::Index count = static_cast<Eigen::Index>(moving.size());
        Eigen::MatrixXd system(count, count);
        Eigen::VectorXd right(count);
        for (Eigen::Index a = 0; a < count; ++a) {
            for (Eigen::Index b = 0; b < count; ++b)
                system(a, b) = normal(moving[a], moving[b]);
            system(a, a) += damping * std::max(normal(moving[a], moving[a]), 1e-12 * largest);
            right[a] = -gradient[moving[a]];
        }
        Eigen::VectorXd solved = system.ldlt().solve(right);
        for (Eigen::Index a = 0; a < count; ++a)
            step[moving[a]] = solved[a];

        bool changed = false;
        for (Eigen::Index j : moving) {
            bool leaves_lower = point.fitted[j] <= problem.free(j).lower && step[j] < 0;
            bool leaves_upper = point.fitted[j] >= problem.free(j).upper && step[j] > 0;
            if (leaves_lower || leaves_upper) {
                held[static_cast<std::size_t>(j)] = true;
                changed = true;
            }
        }
        if (!changed)
            return step;
    }
}

struct StageRun {
    Point point;
    int iterations = 0;
    bool stopped_at_limit = false;
};

// One iteration is one trial step, accepted or rejected. The stage also ends
// before an evaluation that would pass the evaluation limit, when there is one.
StageRun levenberg_marquardt(Problem& problem, Point point, const Weighting& weighting, int limit,
                             int evaluation_limit)
{
    StageRun run;
    weigh(point, weighting);
    double damping = starting_damping;
    Eigen::MatrixXd normal;
    Eigen::VectorXd gradient;
    bool fresh = false;

    while (point.cost > 0) {
        if (run.iterations >= limit) {
            run.stopped_at_limit = true;
            break;
        }
        int needed = (fresh || problem.analytic() ? 0 : static_cast<int>(problem.size())) + 1;
        if (evaluation_limit > 0 && problem.evaluations() + needed > evaluation_limit) {
            run.stopped_at_limit = true;
            break;
        }

        if (!fresh) {
            Eigen::MatrixXd slopes = jacobian(problem, point, weighting);
            normal = weighting.curvature() * slopes.transpose() * slopes;
            gradient = slopes.transpose() * point.weighted;
            fresh = true;
        }

        // step size
        Eigen::VectorXd step = damped_step(problem, point, normal, gradient, damping);
        if (!step.allFinite())
            break;
        Eigen::VectorXd trial = problem.clamp(point.fitted + step);
        bool matters = false;
        for (Eigen::Index j = 0; j < problem.size(); ++j)
            if (std::abs(trial[j] - point.fitted[j]) > least_step_fraction * problem.difference_step(j, point.fitted[j]))
                matters = true;
        if (!matters)
            break;

        // trial
        ++run.iterations;
        Point next;
        next.fitted = trial;
        next.residuals = problem.evaluate(trial);
        if (all_finite(next.residuals)) {
            weigh(next, weighting);
            if (std::isfinite(next.cost) && next.cost < point.cost) {
                double change = (point.cost - next.cost) / point.cost;
                point = next;
                damping /= damping_fall;
                fresh = false;
                if (change < least_cost_change)
                    break;
                continue;
            }
        }
        damping *= damping_rise;
    }
    run.point = point;
    return run;
}

double worst_of(const std::vector<double>& residuals)
{
    double worst = 0;
    for (double residual : residuals)
        worst = std::max(worst, std::abs(residual));
    return worst;
}

FitStage stage_of(const Problem& problem, const Point& point)
{
    FitStage stage;
    stage.values = problem.values(point.fitted);
    stage.worst = worst_of(point.residuals);
    double squares = 0;
    for (double residual : point.residuals)
        squares += residual * residual;
    stage.rms = std::sqrt(squares / static_cast<double>(point.residuals.size()));
    return stage;
}

bool near(double value, double bound)
{
    return std::isfinite(bound) &&
           std::abs(value - bound) <= std::max(bound_relative * std::abs(bound), bound_absolute);
}

}

FitOutcome fit_relative_error(const std::vector<FitParameter>& parameters, const Residuals& residuals,
                              const FitLimits& limits, const Jacobian& jacobian)
{
    if (limits.least_squares_iterations < 0 || limits.refinement_iterations < 0)
        throw InputError("the fit limits are " + std::to_string(limits.least_squares_iterations) + " and " +
                         std::to_string(limits.refinement_iterations) + " iterations, and neither may be negative");
    if (limits.evaluations < 0)
        throw InputError("the fit limit of " + std::to_string(limits.evaluations) + " evaluations is negative");
    for (int power : limits.refinement_powers)
        if (power < 2)
            throw InputError("refinement power " + std::to_string(power) + " is below 2");

    Problem problem(parameters, residuals, jacobian);

    // start point
    Point start;
    start.fitted = problem.start();
    start.residuals = problem.evaluate(start.fitted);
    for (std::size_t k = 0; k < start.residuals.size(); ++k)
        if (!std::isfinite(start.residuals[k]))
            throw StartNotFinite("the residual at index " + std::to_string(k) + " of " +
                                 std::to_string(start.residuals.size()) + " is " + number(start.residuals[k]) +
                                 " at the start point");

    // evaluation shares
    auto share = [&](int parts) {
        if (limits.evaluations == 0)
            return 0;
        return problem.evaluations() + std::max(0, limits.evaluations - problem.evaluations()) / parts;
    };

    // least squares
    FitOutcome outcome;
    StageRun least = levenberg_marquardt(problem, start, Weighting{}, limits.least_squares_iterations,
                                         limits.evaluations == 0 ? 0 : std::max(1, limits.evaluations / 2));
    outcome.least_squares = stage_of(problem, least.point);
    outcome.least_squares.iterations = least.iterations;
    outcome.least_squares.stopped_at_limit = least.stopped_at_limit;

    // refinement on the worst error
    Point point = least.point;
    int iterations = 0;
    bool stopped_at_limit = false;
    int powers_left = static_cast<int>(limits.refinement_powers.size());
    for (int power : limits.refinement_powers) {
        double worst = worst_of(point.residuals);
        if (worst == 0)
            break;

        // scaling by the worst error keeps the high powers inside the double range
        StageRun run = levenberg_marquardt(problem, point, Weighting{static_cast<double>(power), worst},
                                           limits.refinement_iterations, share(powers_left--));
        point = run.point;
        iterations += run.iterations;
        stopped_at_limit = stopped_at_limit || run.stopped_at_limit;
    }
    outcome.refined = stage_of(problem, point);
    if (outcome.refined.worst > outcome.least_squares.worst)
        outcome.refined = outcome.least_squares;
    outcome.refined.iterations = iterations;
    outcome.refined.stopped_at_limit = stopped_at_limit;

    // parameters at a bound
    for (Eigen::Index j = 0; j < problem.size(); ++j) {
        const FitParameter& parameter = parameters[problem.free(j).index];
        double value = outcome.refined.values[problem.free(j).index];
        if (near(value, parameter.lower))
            outcome.at_bound.push_back(parameter.name + " lower");
        else if (near(value, parameter.upper))
            outcome.at_bound.push_back(parameter.name + " upper");
    }

    outcome.evaluations = problem.evaluations();
    outcome.rejected = problem.rejected();
    return outcome;
}

}
