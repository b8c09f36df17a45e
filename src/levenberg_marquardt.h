#pragma once

#include "error.h"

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

// Limits are counts, never times. With an evaluation count the least squares
// may take half of it and each refinement power an equal share of the rest.
struct FitLimits {
    int least_squares_iterations = 200;
    int refinement_iterations = 80;
    std::vector<int> refinement_powers = {4, 8, 16};
    int evaluations = 0;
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

    // evaluations whose residuals were not finite, each a rejected trial
    int rejected = 0;

    // "NAME lower" or "NAME upper" for every free parameter left at a bound by the refined fit
    std::vector<std::string> at_bound;
};

// the residuals at the start point are not finite, so the fit has nowhere to begin
class StartNotFinite : public ExtractionError {
public:
    using ExtractionError::ExtractionError;
};

// relative errors of the model at every fit point for the given parameter values
using Residuals = std::function<std::vector<double>(const std::vector<double>& values)>;

// slopes of those errors, [error][parameter] over every parameter, fixed ones included
using Jacobian = std::function<std::vector<std::vector<double>>(const std::vector<double>& values)>;

// least squares, then refinement on the worst error
// The slopes are differences unless a jacobian is given, and a bound may be
// infinite only then. Residuals that are not finite reject the trial that
// gave them, and a slope that cannot be had on either side is taken as zero.
FitOutcome fit_relative_error(const std::vector<FitParameter>& parameters, const Residuals& residuals,
                              const FitLimits& limits = {}, const Jacobian& jacobian = {});

}
