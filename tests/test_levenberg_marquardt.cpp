#include "levenberg_marquardt.h"

#include "error.h"
#include "extract/two_current.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

namespace uvt {
namespace {

std::vector<double> grid(int count)
{
    std::vector<double> x;
    for (int k = 0; k < count; ++k)
        x.push_back(static_cast<double>(k) / (count - 1));
    return x;
}

FitParameter parameter(const std::string& name, double start, double lower, double upper, bool logarithmic = false)
{
    FitParameter result;
    result.name = name;
    result.start = start;
    result.lower = lower;
    result.upper = upper;
    result.logarithmic = logarithmic;
    return result;
}

// y = a exp(-b x) + c against a = 2, b = 3, c = 0.5
std::vector<double> exponential_errors(const std::vector<double>& values)
{
    std::vector<double> errors;
    for (double x : grid(30)) {
        double measured = 2 * std::exp(-3 * x) + 0.5;
        errors.push_back((values[0] * std::exp(-values[1] * x) + values[2]) / measured - 1);
    }
    return errors;
}

// slopes of exponential_errors by a, b and c
std::vector<std::vector<double>> exponential_slopes(const std::vector<double>& values)
{
    std::vector<std::vector<double>> slopes;
    for (double x : grid(30)) {
        double measured = 2 * std::exp(-3 * x) + 0.5;
        double decay = std::exp(-values[1] * x);
        slopes.push_back({decay / measured, -values[0] * x * decay / measured, 1 / measured});
    }
    return slopes;
}

std::vector<FitParameter> exponential_parameters()
{
    return {parameter("a", 2.4, 0.5, 10), parameter("b", 2.4, 0.1, 30, true), parameter("c", 0.6, -1, 2)};
}

// y = a + b x against 1 + 2 x
std::vector<double> line_errors(const std::vector<double>& values)
{
    std::vector<double> errors;
    for (double x : grid(10))
        errors.push_back((values[0] + values[1] * x) / (1 + 2 * x) - 1);
    return errors;
}

FitOutcome fit_line_slope(double start, double lower, double upper)
{
    return fit_relative_error({parameter("a", 1.2, 0, 5), parameter("b", start, lower, upper)}, line_errors);
}

template <typename Error>
std::string fit_error(const std::vector<FitParameter>& parameters, const Residuals& residuals,
                      const FitLimits& limits = {}, const Jacobian& jacobian = {})
{
    try {
        fit_relative_error(parameters, residuals, limits, jacobian);
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "fit_relative_error returned without the expected error";
    return {};
}

// convergence
TEST(FitRelativeError, RecoversExponentialFromTwentyPercentAway)
{
    auto outcome = fit_relative_error(exponential_parameters(), exponential_errors);
    const std::vector<double> truth = {2, 3, 0.5};
    for (const FitStage* stage : {&outcome.least_squares, &outcome.refined}) {
        for (std::size_t k = 0; k < truth.size(); ++k)
            EXPECT_NEAR(stage->values[k], truth[k], 1e-6 * truth[k]) << "parameter " << k;
        EXPECT_LT(stage->worst, 1e-9);
        EXPECT_FALSE(stage->stopped_at_limit);
    }
    EXPECT_GT(outcome.least_squares.iterations, 0);
    EXPECT_TRUE(outcome.at_bound.empty());
    EXPECT_GT(outcome.evaluations, outcome.least_squares.iterations);
}

TEST(FitRelativeError, FixedParameterKeepsItsStart)
{
    auto parameters = exponential_parameters();
    parameters[2] = FitParameter{"c", 0.55, 0, 0, false, true};
    auto outcome = fit_relative_error(parameters, exponential_errors);
    EXPECT_EQ(outcome.least_squares.values[2], 0.55);
    EXPECT_EQ(outcome.refined.values[2], 0.55);
    EXPECT_GT(outcome.least_squares.worst, 1e-3);
}

TEST(FitRelativeError, WorstIsLargestMagnitudeInEitherOrder)
{
    // least squares of a^2 + (a - 1)^2 / 4 gives a = 0.2 and errors 0.2 and -0.4
    for (bool reversed : {false, true}) {
        auto errors = [reversed](const std::vector<double>& values) {
            std::vector<double> pair = {values[0], 0.5 * (values[0] - 1)};
            if (reversed)
                std::swap(pair[0], pair[1]);
            return pair;
        };
        auto outcome = fit_relative_error({parameter("a", 0.7, -2, 2)}, errors);
        EXPECT_NEAR(outcome.least_squares.values[0], 0.2, 1e-9);
        EXPECT_NEAR(outcome.least_squares.worst, 0.4, 1e-9);
        EXPECT_NEAR(outcome.least_squares.rms, std::sqrt(0.1), 1e-9);
    }
}

// bounds
TEST(FitRelativeError, BestBeyondUpperBoundEndsThere)
{
    auto beyond = fit_line_slope(1.5, 0, 1.9);
    EXPECT_EQ(beyond.refined.values[1], 1.9);
    EXPECT_EQ(beyond.at_bound, std::vector<std::string>{"b upper"});

    auto inside = fit_line_slope(1.5, 0, 2.001);
    EXPECT_NEAR(inside.refined.values[1], 2, 1e-6);
    EXPECT_TRUE(inside.at_bound.empty());
}

TEST(FitRelativeError, BestBeyondLowerBoundEndsThere)
{
    auto beyond = fit_line_slope(2.5, 2.1, 4);
    EXPECT_EQ(beyond.refined.values[1], 2.1);
    EXPECT_EQ(beyond.at_bound, std::vector<std::string>{"b lower"});

    auto inside = fit_line_slope(2.5, 1.999, 4);
    EXPECT_NEAR(inside.refined.values[1], 2, 1e-6);
    EXPECT_TRUE(inside.at_bound.empty());
}

// limits
TEST(FitRelativeError, OneIterationLimitStopsBothStages)
{
    FitLimits limits;
    limits.least_squares_iterations = 1;
    limits.refinement_iterations = 1;
    auto outcome = fit_relative_error(exponential_parameters(), exponential_errors, limits);
    EXPECT_EQ(outcome.least_squares.iterations, 1);
    EXPECT_TRUE(outcome.least_squares.stopped_at_limit);
    EXPECT_TRUE(outcome.refined.stopped_at_limit);
}

// refinement
TEST(FitRelativeError, RefinementLowersWorstErrorOfLineThroughCurve)
{
    auto errors = [](const std::vector<double>& values) {
        std::vector<double> result;
        for (double x : grid(30))
            result.push_back((values[0] + values[1] * x) / std::exp(x) - 1);
        return result;
    };
    auto outcome = fit_relative_error({parameter("a", 1, 0, 3), parameter("b", 1.5, 0, 3)}, errors);
    EXPECT_LT(outcome.refined.worst, 0.9 * outcome.least_squares.worst);
    EXPECT_GT(outcome.refined.rms, outcome.least_squares.rms);
    EXPECT_FALSE(outcome.refined.stopped_at_limit);
}

TEST(FitRelativeError, NonFiniteTrialIsRejected)
{
    int calls = 0;
    auto errors = [&calls](const std::vector<double>& values) {
        // the first trial step is the fifth call, after the start and three difference steps
        if (++calls == 5)
            return std::vector<double>(30, std::numeric_limits<double>::quiet_NaN());
        return exponential_errors(values);
    };
    auto outcome = fit_relative_error(exponential_parameters(), errors);
    EXPECT_NEAR(outcome.refined.values[1], 3, 3e-6);
    EXPECT_FALSE(outcome.least_squares.stopped_at_limit);
}

// jacobian
TEST(FitRelativeError, JacobianStepMatchesDifferenceStep)
{
    FitLimits one_step;
    one_step.least_squares_iterations = 1;
    one_step.refinement_iterations = 0;
    auto difference = fit_relative_error(exponential_parameters(), exponential_errors, one_step);
    auto analytic = fit_relative_error(exponential_parameters(), exponential_errors, one_step, exponential_slopes);
    auto parameters = exponential_parameters();
    for (std::size_t k = 0; k < parameters.size(); ++k) {
        double step = difference.least_squares.values[k] - parameters[k].start;
        EXPECT_GT(std::abs(step), 0.01) << "parameter " << k;
        EXPECT_NEAR(analytic.least_squares.values[k] - parameters[k].start, step, 1e-3 * std::abs(step))
            << "parameter " << k;
    }
}

TEST(FitRelativeError, JacobianFitRecoversExponentialWithOneEvaluationAStep)
{
    auto outcome = fit_relative_error(exponential_parameters(), exponential_errors, {}, exponential_slopes);
    const std::vector<double> truth = {2, 3, 0.5};
    for (std::size_t k = 0; k < truth.size(); ++k)
        EXPECT_NEAR(outcome.refined.values[k], truth[k], 1e-6 * truth[k]) << "parameter " << k;
    EXPECT_LT(outcome.refined.worst, 1e-9);
    EXPECT_EQ(outcome.evaluations, 1 + outcome.least_squares.iterations + outcome.refined.iterations);
}

TEST(FitRelativeError, JacobianRefinementEndsWhereSumOfFourthPowersIsFlat)
{
    auto errors = [](const std::vector<double>& values) {
        std::vector<double> result;
        for (double x : grid(30))
            result.push_back((values[0] + values[1] * x) / std::exp(x) - 1);
        return result;
    };
    auto slopes = [](const std::vector<double>&) {
        std::vector<std::vector<double>> result;
        for (double x : grid(30))
            result.push_back({1 / std::exp(x), x / std::exp(x)});
        return result;
    };
    FitLimits fourth_power;
    fourth_power.refinement_powers = {4};
    auto outcome =
        fit_relative_error({parameter("a", 1, 0, 3), parameter("b", 1.5, 0, 3)}, errors, fourth_power, slopes);
    EXPECT_LT(outcome.refined.worst, outcome.least_squares.worst);

    // the gradient of the sum of r^4 against the sum of its terms' magnitudes
    auto residuals = errors(outcome.refined.values);
    auto slope_rows = slopes(outcome.refined.values);
    for (std::size_t j = 0; j < 2; ++j) {
        double gradient = 0, magnitude = 0;
        for (std::size_t k = 0; k < residuals.size(); ++k) {
            double term = std::pow(residuals[k], 3) * slope_rows[k][j];
            gradient += term;
            magnitude += std::abs(term);
        }
        EXPECT_LT(std::abs(gradient), 1e-6 * magnitude) << "parameter " << j;
    }
}

TEST(FitRelativeError, NonFiniteTrialIsRejectedWithJacobian)
{
    int calls = 0;
    auto errors = [&calls](const std::vector<double>& values) {
        // the first trial step is the second call
        if (++calls == 2)
            return std::vector<double>(30, std::numeric_limits<double>::infinity());
        return exponential_errors(values);
    };
    auto parameters = exponential_parameters();
    for (auto& each : parameters) {
        each.logarithmic = false;
        each.lower = -std::numeric_limits<double>::infinity();
        each.upper = std::numeric_limits<double>::infinity();
    }
    auto outcome = fit_relative_error(parameters, errors, {}, exponential_slopes);
    EXPECT_NEAR(outcome.refined.values[1], 3, 3e-6);
    EXPECT_FALSE(outcome.least_squares.stopped_at_limit);
    EXPECT_TRUE(outcome.at_bound.empty());
}

TEST(FitRelativeError, GarbledJacobianFails)
{
    auto short_of_a_row = [](const std::vector<double>& values) {
        auto slopes = exponential_slopes(values);
        slopes.pop_back();
        return slopes;
    };
    EXPECT_NE(fit_error<ExtractionError>(exponential_parameters(), exponential_errors, {}, short_of_a_row)
                  .find("the jacobian has 29 rows for 30 residuals"),
              std::string::npos);

    auto short_of_a_slope = [](const std::vector<double>& values) {
        auto slopes = exponential_slopes(values);
        slopes[3].pop_back();
        return slopes;
    };
    EXPECT_NE(fit_error<ExtractionError>(exponential_parameters(), exponential_errors, {}, short_of_a_slope)
                  .find("row 3 of the jacobian has 2 slopes for 3 parameters"),
              std::string::npos);

    auto not_a_number = [](const std::vector<double>& values) {
        auto slopes = exponential_slopes(values);
        slopes[5][2] = std::numeric_limits<double>::quiet_NaN();
        return slopes;
    };
    EXPECT_NE(fit_error<ExtractionError>(exponential_parameters(), exponential_errors, {}, not_a_number)
                  .find("slope nan of the residual at index 5 by c at c = 0.6"),
              std::string::npos);
}

// bad input
TEST(FitRelativeError, StartOutsideBoundsFails)
{
    auto above = exponential_parameters();
    above[0].start = 10.001;
    EXPECT_NE(fit_error<InputError>(above, exponential_errors).find("fit parameter a starts at 10.001, outside"),
              std::string::npos);

    auto below = exponential_parameters();
    below[2].start = -1.001;
    EXPECT_NE(fit_error<InputError>(below, exponential_errors).find("fit parameter c starts at -1.001, outside"),
              std::string::npos);
}

TEST(FitRelativeError, BadBoundsFail)
{
    auto equal = exponential_parameters();
    equal[0].lower = equal[0].upper = 2.4;
    EXPECT_NE(fit_error<InputError>(equal, exponential_errors).find("fit parameter a has lower bound 2.4 not below"),
              std::string::npos);

    for (double lower : {0.0, -1.0}) {
        auto parameters = exponential_parameters();
        parameters[1].lower = lower;
        EXPECT_NE(fit_error<InputError>(parameters, exponential_errors)
                      .find("fit parameter b is logarithmic but its lower bound " + std::to_string(int(lower)) +
                            " is not positive"),
                  std::string::npos);
    }
}

TEST(FitRelativeError, InfiniteBoundWithoutJacobianFails)
{
    for (double bound : {-std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity()}) {
        auto parameters = exponential_parameters();
        (bound < 0 ? parameters[2].lower : parameters[2].upper) = bound;
        EXPECT_NE(fit_error<InputError>(parameters, exponential_errors).find("an infinite bound needs the jacobian"),
                  std::string::npos);
    }

    auto parameters = exponential_parameters();
    parameters[2].upper = std::numeric_limits<double>::quiet_NaN();
    EXPECT_NE(fit_error<InputError>(parameters, exponential_errors, {}, exponential_slopes)
                  .find("fit parameter c has bounds [-1, nan], and both must be numbers"),
              std::string::npos);
}

TEST(FitRelativeError, NoFreeParameterFails)
{
    auto parameters = exponential_parameters();
    for (auto& each : parameters)
        each.fixed = true;
    EXPECT_NE(fit_error<InputError>(parameters, exponential_errors).find("no free parameter"), std::string::npos);
}

TEST(FitRelativeError, EmptyResidualsFail)
{
    auto none = [](const std::vector<double>&) { return std::vector<double>{}; };
    EXPECT_NE(fit_error<InputError>(exponential_parameters(), none).find("returned no values"), std::string::npos);
}

TEST(FitRelativeError, NonFiniteStartFails)
{
    for (double bad : {std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()}) {
        auto errors = [bad](const std::vector<double>& values) {
            auto result = exponential_errors(values);
            result[4] = bad;
            result[7] = bad;
            return result;
        };
        EXPECT_NE(fit_error<ExtractionError>(exponential_parameters(), errors).find("residual at index 4 of 30"),
                  std::string::npos);
    }
}

// every move of c gives no finite residual, so c keeps its start and the trials are counted as rejected
TEST(FitRelativeError, NoSlopeHoldsTheParameterAndCountsTheTrials)
{
    auto errors = [](const std::vector<double>& values) {
        auto result = exponential_errors(values);
        if (values[2] != 0.6)
            result[0] = std::numeric_limits<double>::quiet_NaN();
        return result;
    };
    auto outcome = fit_relative_error(exponential_parameters(), errors);
    EXPECT_EQ(outcome.refined.values[2], 0.6);
    EXPECT_GT(outcome.rejected, 0);
    EXPECT_LT(outcome.rejected, outcome.evaluations);
    EXPECT_TRUE(std::isfinite(outcome.refined.worst));
}

// each difference jacobian costs three evaluations here and a trial one more
TEST(FitRelativeError, EvaluationCountIsNeverPassed)
{
    for (int count : {1, 5, 9, 10, 20}) {
        FitLimits limits;
        limits.evaluations = count;
        auto outcome = fit_relative_error(exponential_parameters(), exponential_errors, limits);
        EXPECT_LE(outcome.evaluations, count) << count;
        EXPECT_GE(outcome.evaluations, std::max(1, count - 4)) << count;
        EXPECT_TRUE(outcome.least_squares.stopped_at_limit || outcome.refined.stopped_at_limit) << count;
    }
    auto unlimited = fit_relative_error(exponential_parameters(), exponential_errors);
    EXPECT_GT(unlimited.evaluations, 20);
}

TEST(FitRelativeError, NonFiniteStartIsItsOwnError)
{
    auto errors = [](const std::vector<double>& values) {
        auto result = exponential_errors(values);
        result[3] = std::numeric_limits<double>::infinity();
        return result;
    };
    EXPECT_NE(fit_error<StartNotFinite>(exponential_parameters(), errors).find("at the start point"),
              std::string::npos);
}

TEST(FitRelativeError, ChangingResidualCountFails)
{
    int calls = 0;
    auto errors = [&calls](const std::vector<double>& values) {
        auto result = exponential_errors(values);
        if (++calls > 1)
            result.pop_back();
        return result;
    };
    EXPECT_NE(fit_error<ExtractionError>(exponential_parameters(), errors).find("returned 29 values after 30"),
              std::string::npos);
}

TEST(FitRelativeError, BadLimitsFail)
{
    FitLimits negative;
    negative.refinement_iterations = -1;
    EXPECT_NE(fit_error<InputError>(exponential_parameters(), exponential_errors, negative).find("negative"),
              std::string::npos);

    FitLimits negative_count;
    negative_count.evaluations = -1;
    EXPECT_NE(fit_error<InputError>(exponential_parameters(), exponential_errors, negative_count)
                  .find("-1 evaluations is negative"),
              std::string::npos);

    FitLimits low_power;
    low_power.refinement_powers = {4, 1};
    EXPECT_NE(fit_error<InputError>(exponential_parameters(), exponential_errors, low_power)
                  .find("refinement power 1 is below 2"),
              std::string::npos);
}

TEST(FitRelativeError, ResidualExceptionPassesThrough)
{
    auto failing = [](const std::vector<double>&) -> std::vector<double> {
        throw SimulationError("ngspice stopped on the deck");
    };
    EXPECT_NE(fit_error<SimulationError>(exponential_parameters(), failing).find("ngspice stopped on the deck"),
              std::string::npos);
}

}
}
