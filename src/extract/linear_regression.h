#pragma once

#include <vector>

namespace uvt {

constexpr int regression_points = 20;

struct RegressionResult {
    int points = 0;
    double low_gate_voltage = 0;
    double high_gate_voltage = 0;
    double slope = 0;
    double intercept = 0;
    double threshold = 0;
    double low_vth = 0;
    double high_vth = 0;
    double mean_vth = 0;
    double error = 0;
};

// V_T by linear regression, on magnitudes
RegressionResult linear_regression(const std::vector<double>& gate_voltage, const std::vector<double>& drain_current,
                                   const std::vector<double>& vth);

}
