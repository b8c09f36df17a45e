#include "extract/two_current.h"

#include <cmath>
#include <sstream>

namespace uvt {

BiasChoice choose_bias(const TransferCurve& curve, double excess_target, double ratio)
{
    const auto& gate = curve.gate_voltage;
    const auto& current = curve.drain_current;
    const auto& vth = curve.vth;
    if (gate.size() < 2 || current.size() != gate.size() || vth.size() != gate.size())
        throw ExtractionError("the transfer curve has " + std::to_string(gate.size()) + " V_GS, " +
                              std::to_string(current.size()) + " I_D and " + std::to_string(vth.size()) +
                              " vth values");
    if (!(ratio > 1))
        throw ExtractionError("the current ratio n must be above 1");

    for (std::size_t k = 0; k + 1 < gate.size(); ++k) {
        double excess_here = gate[k] - vth[k];
        double excess_next = gate[k + 1] - vth[k + 1];
        if (!(excess_here <= excess_target && excess_next >= excess_target) || excess_next == excess_here)
            continue;
        double fraction = (excess_target - excess_here) / (excess_next - excess_here);
        if (!(current[k] > 0 && current[k + 1] > 0)) {
            std::ostringstream out;
            out << "I_D is not positive at V_GS " << gate[k] << " V, where V_GS - vth reaches " << excess_target
                << " V";
            throw ExtractionError(out.str());
        }
        BiasChoice choice;
        choice.target_gate_voltage = gate[k] + fraction * (gate[k + 1] - gate[k]);
        double log_current = std::log(current[k]) + fraction * (std::log(current[k + 1]) - std::log(current[k]));
        choice.high_current = std::exp(log_current);
        choice.low_current = choice.high_current / ratio;
        return choice;
    }
    std::ostringstream out;
    out << "V_GS - vth never reaches " << excess_target << " V in the sweep up to " << gate.back() << " V";
    throw ExtractionError(out.str());
}

double two_current_threshold(double low_gate_voltage, double high_gate_voltage, double ratio)
{
    double root = std::sqrt(ratio);
    return (root * low_gate_voltage - high_gate_voltage) / (root - 1);
}

bool landed(double gate_voltage, double target)
{
    // a difference of exactly the limit in decimal can come out a few 1e-18 V over in binary
    return std::fabs(gate_voltage - target) <= landing_limit + 1e-12;
}

TwoCurrentResult two_current(const BiasChoice& bias, double ratio, double low_gate_voltage, double low_vth,
                             double high_gate_voltage, double high_vth)
{
    TwoCurrentResult result;
    result.ratio = ratio;
    result.low_current = bias.low_current;
    result.high_current = bias.high_current;
    result.target_gate_voltage = bias.target_gate_voltage;
    result.low_gate_voltage = low_gate_voltage;
    result.high_gate_voltage = high_gate_voltage;
    result.low_vth = low_vth;
    result.high_vth = high_vth;
    result.low_excess = low_gate_voltage - low_vth;
    result.high_excess = high_gate_voltage - high_vth;
    result.landing = high_gate_voltage - bias.target_gate_voltage;
    if (!landed(high_gate_voltage, bias.target_gate_voltage)) {
        std::ostringstream out;
        out << "V_GS2 landed at " << high_gate_voltage << " V, " << result.landing * 1e3
            << " mV from its target " << bias.target_gate_voltage << " V (the specification's limit "
            << landing_limit * 1e3 << " mV)";
        throw ExtractionError(out.str());
    }
    result.threshold = two_current_threshold(low_gate_voltage, high_gate_voltage, ratio);
    result.mean_vth = 0.5 * (low_vth + high_vth);
    result.error = result.threshold - result.mean_vth;
    return result;
}

}
