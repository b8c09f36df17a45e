#pragma once

#include "error.h"

#include <stdexcept>
#include <string>
#include <vector>

namespace uvt {

// magnitudes: V_GS and vth positive for both polarities, I_D positive
struct TransferCurve {
    std::vector<double> gate_voltage;
    std::vector<double> drain_current;
    std::vector<double> vth;
};

struct BiasChoice {
    double target_gate_voltage = 0;
    double high_current = 0;
    double low_current = 0;
};

// bias for an excess target
BiasChoice choose_bias(const TransferCurve& curve, double excess_target, double ratio);

double two_current_threshold(double low_gate_voltage, double high_gate_voltage, double ratio);

constexpr double landing_limit = 0.005;

bool landed(double gate_voltage, double target);

struct TwoCurrentResult {
    double ratio = 0;
    double low_current = 0;
    double high_current = 0;
    double target_gate_voltage = 0;
    double low_gate_voltage = 0;
    double high_gate_voltage = 0;
    double low_vth = 0;
    double high_vth = 0;
    double low_excess = 0;
    double high_excess = 0;
    double threshold = 0;
    double mean_vth = 0;
    double error = 0;
    double landing = 0;
};

// result of the two operating points
TwoCurrentResult two_current(const BiasChoice& bias, double ratio, double low_gate_voltage, double low_vth,
                             double high_gate_voltage, double high_vth);

}
