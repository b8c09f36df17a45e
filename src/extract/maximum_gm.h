#pragma once

#include "extract/two_current.h"

#include <vector>

namespace uvt {

constexpr double linear_drain_voltage = 0.1;

// dy/dx at every interior point by the three-point formula for unequal
// steps, which is exact for a quadratic; the two end points have none
std::vector<double> central_derivative(const std::vector<double>& x, const std::vector<double>& y);

struct MaximumGmResult {
    double drain_voltage = 0;
    double gate_voltage = 0;
    double transconductance = 0;
    double current = 0;
    double intercept = 0;
    double threshold = 0;
    double vth = 0;
    double error = 0;
};

// Finds the largest gm of the transfer curve (magnitudes, V_GS rising),
// refines its place with a parabola through the three points around it,
// and takes the tangent there. V_TH is the tangent's V_GS intercept less
// V_DS/2, and the reference is vth at the same V_GS. Throws ExtractionError
// when gm is largest at either end of the sweep or the curve is malformed.
MaximumGmResult maximum_gm(const TransferCurve& curve, double drain_voltage);

}
