#pragma once

#include "extract/two_current.h"

#include <vector>

namespace uvt {

constexpr double linear_drain_voltage = 0.1;

// dy/dx, NaN at both ends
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

// V_TH by maximum gm
MaximumGmResult maximum_gm(const TransferCurve& curve, double drain_voltage);

}
