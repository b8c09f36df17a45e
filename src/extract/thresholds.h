#pragma once

#include "extract/linear_regression.h"
#include "extract/maximum_gm.h"
#include "extract/results.h"
#include "extract/two_current.h"
#include "spice/analyses.h"
#include "spice/kit_circuit.h"

#include <cstddef>
#include <string>
#include <vector>

namespace uvt {

// the first failure of each instance, as "stage: reason"
using Failures = std::vector<std::string>;

void fail_once(Failures& failures, std::size_t k, const std::string& stage, const std::string& reason);

// vth as a positive magnitude by the class's sign convention; ExtractionError
// when the value does not fit an enhancement device of that polarity
double vth_magnitude(const DeviceClass& device, double value);

// one instance's curve in magnitudes, up to the given V_GS
TransferCurve device_curve(const Instance& instance, Vectors& vectors, double end);
TransferCurve up_to(const TransferCurve& curve, double end);

// every fixture closed and driven, drain at the linear-region voltage
BiasState base_state(const std::vector<Instance>& instances, double temperature, double supply);

DeviceRow device_row(const Kit& kit, const Corner& corner, const Instance& instance, double temperature);

// the analyses of the three methods, as measure_thresholds sends them
AnalysisRequest diode_transfer_request(const KitCircuit& circuit, double temperature);
AnalysisRequest diode_request(const std::vector<Instance>& instances, double temperature, double supply,
                              const std::vector<double>& currents);
AnalysisRequest diode_sweep_request(const KitCircuit& circuit, double temperature,
                                    const std::vector<TwoCurrentResult>& measured, const Failures& failures);
AnalysisRequest transfer_lin_request(const KitCircuit& circuit, double temperature);

// V_GS and vth of each diode-connected instance fed its current
struct Operating {
    std::vector<double> gate_voltage;
    std::vector<double> vth;
    std::vector<std::string> failure;
};

Operating operating_point(Analyses& analyses, const std::string& title, const std::vector<Instance>& instances,
                          double temperature, double supply, const std::vector<double>& currents);

// the three methods on every instance at one temperature
struct Thresholds {
    std::vector<TransferCurve> transfer;
    std::vector<TwoCurrentResult> two_current;
    std::vector<RegressionResult> regression;
    std::vector<TransferCurve> saturation;
    std::vector<MaximumGmResult> maximum_gm;
};

Thresholds measure_thresholds(Analyses& analyses, const KitCircuit& circuit, const Corner& corner,
                              double temperature, double ratio, double excess, Failures& failures);

}
