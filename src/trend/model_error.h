#pragma once

#include "extract/two_current.h"

#include <cstddef>
#include <vector>

namespace uvt {

struct OutputConductance {
    double drain_voltage = 0;
    double current = 0;
    double conductance = 0;  // g_ds in S
    double lambda = 0;       // 1/V, of equation (5)
};

// lambda at V_DS = at from an output sweep (V_DS rising, I_D at a fixed V_GS).
// Equation (5) of the two-current reference (section Model Error Consideration),
// I_DS = [mu0 / (1 + theta (V_GS - V_T))] [1 / (L (1 - lambda V_DS))] (Cox W / 2) (V_GS - V_T)^2,
// gives I_D = I0 / (1 - lambda V_DS), so lambda = g_ds / (I_D + g_ds V_DS).
// g_ds and I_D are interpolated linearly between the interior points, and
// ExtractionError is thrown when at lies outside them or I_D there is not positive.
OutputConductance output_lambda(const std::vector<double>& drain_voltage, const std::vector<double>& drain_current,
                                double at);

struct ThetaFit {
    double theta = 0;                 // 1/V
    double threshold = 0;             // V_T of the fit, V
    double beta = 0;                  // A/V^2
    double worst_relative_error = 0;  // of the fitted current over the points
    std::size_t points = 0;
};

// Fits equation (5) with V_DS = V_GS (a diode-connected device) and lambda known:
// I_D (1 - lambda V_GS) = (beta/2) (V_GS - V_T)^2 / (1 + theta (V_GS - V_T)),
// least squares on the relative current error. theta may come out negative.
// Throws ExtractionError on fewer than four points, garbled data, a fit that
// does not converge or beta not positive.
ThetaFit fit_theta(const std::vector<double>& gate_voltage, const std::vector<double>& drain_current, double lambda);

// equation (6), the two-current error 1/4 (lambda - theta) V_ex2^2, in V
double model_error_term(double lambda, double theta, double high_excess);

}
