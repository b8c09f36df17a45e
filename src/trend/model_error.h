#pragma once

#include "extract/two_current.h"

#include <cstddef>
#include <vector>

namespace uvt {

struct OutputConductance {
    double drain_voltage = 0;
    double current = 0;
    double conductance = 0;  // g_ds in S
    double lambda = 0;       // 1/V
};

// lambda = g_ds / (I_D + g_ds V_DS) at V_DS = at, from an output sweep at fixed V_GS
OutputConductance output_lambda(const std::vector<double>& drain_voltage, const std::vector<double>& drain_current,
                                double at);

struct ThetaFit {
    double theta = 0;                 // 1/V
    double threshold = 0;             // V_T of the fit, V
    double beta = 0;                  // A/V^2
    double worst_relative_error = 0;  // of the fitted current over the points
    std::size_t points = 0;
};

// I_D (1 - lambda V_GS) = (beta/2) (V_GS - V_T)^2 / (1 + theta (V_GS - V_T)) of a
// diode-connected device with lambda known; theta may come out negative
ThetaFit fit_theta(const std::vector<double>& gate_voltage, const std::vector<double>& drain_current, double lambda);

// the two-current error 1/4 (lambda - theta) V_ex2^2, in V
double model_error_term(double lambda, double theta, double high_excess);

}
