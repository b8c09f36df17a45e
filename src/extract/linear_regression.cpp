#include "extract/linear_regression.h"
#include "extract/two_current.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace uvt {

RegressionResult linear_regression(const std::vector<double>& gate_voltage, const std::vector<double>& drain_current,
                                   const std::vector<double>& vth)
{
    const std::size_t count = gate_voltage.size();
    if (count < 3 || drain_current.size() != count || vth.size() != count)
        throw ExtractionError("the regression has " + std::to_string(count) + " V_GS, " +
                              std::to_string(drain_current.size()) + " I_D and " + std::to_string(vth.size()) +
                              " vth values, and needs at least three of each");

    double mean_gate = 0, mean_root = 0;
    std::vector<double> root(count);
    for (std::size_t k = 0; k < count; ++k) {
        if (!(drain_current[k] > 0) || !std::isfinite(gate_voltage[k]) || !std::isfinite(vth[k])) {
            std::ostringstream out;
            out << "point " << k + 1 << " of the regression has V_GS " << gate_voltage[k] << " V, I_D "
                << drain_current[k] << " A and vth " << vth[k] << " V";
            throw ExtractionError(out.str());
        }
        root[k] = std::sqrt(drain_current[k]);
        mean_gate += gate_voltage[k];
        mean_root += root[k];
    }
    mean_gate /= count;
    mean_root /= count;

    // centred sums keep the slope exact when V_GS spans only a few tens of millivolts
    double spread = 0, covariance = 0;
    for (std::size_t k = 0; k < count; ++k) {
        spread += (gate_voltage[k] - mean_gate) * (gate_voltage[k] - mean_gate);
        covariance += (gate_voltage[k] - mean_gate) * (root[k] - mean_root);
    }
    if (!(spread > 0) || !(covariance > 0)) {
        std::ostringstream out;
        out << "sqrt(I_D) does not rise with V_GS over " << gate_voltage.front() << " to " << gate_voltage.back()
            << " V";
        throw ExtractionError(out.str());
    }

    auto low = std::min_element(gate_voltage.begin(), gate_voltage.end()) - gate_voltage.begin();
    auto high = std::max_element(gate_voltage.begin(), gate_voltage.end()) - gate_voltage.begin();
    RegressionResult result;
    result.points = static_cast<int>(count);
    result.slope = covariance / spread;
    result.intercept = mean_root - result.slope * mean_gate;
    result.threshold = -result.intercept / result.slope;
    result.low_gate_voltage = gate_voltage[low];
    result.high_gate_voltage = gate_voltage[high];
    result.low_vth = vth[low];
    result.high_vth = vth[high];
    result.mean_vth = 0.5 * (result.low_vth + result.high_vth);
    result.error = result.threshold - result.mean_vth;
    return result;
}

}
