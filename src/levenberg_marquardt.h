#pragma once

#include <functional>
#include <string>
#include <vector>

namespace uvt {

// one fitted parameter, on a log scale when it must stay positive; a fixed one
// keeps its start and its bounds are not read
struct FitParameter {
    std::string name;
    double start = 0;
    double lower = 0;
    double upper = 0;
    bool logarithmic = false;
    bool fixed = false;
};

// iteration limits are counts, never times
struct FitLimits {
    int least_squares_iterations = 200;
    int refinement_iterations = 80;
    std::vector<int> refinement_powers = {4, 8, 16};
};

struct FitStage {
    std::vector<double> values;
    double worst = 0;
    double rms = 0;
    int iterations = 0;
    bool stopped_at_limit = false;
};

struct FitOutcome {
    FitStage least_squares;
    FitStage refined;
    int evaluations = 0;

    // "NAME lower" or "NAME upper" for every free parameter left at a bound by the refined fit
    std::vector<std::string> at_bound;
};

// relative errors of the model at every fit point for the given parameter values
using Residuals = std::function<std::vector<double>(const std::vector<double>& values)>;

// slopes of those errors, [error][parameter] over every parameter, fixed ones included
using Jacobian = std::function<std::vector<std::vector<double>>(const std::vector<double>& values)>;

// least squares, then refinement on the worst error
// The slopes are differences unless a jacobian is given, and a bound may be
// infinite only then.
FitOutcome fit_relative_error(const std::vector<FitParameter>& parameters, const Residuals& residuals,
                              const FitLimits& limits = {}, const Jacobian& jacobian = {});

}
