#pragma once

#include "extract/results.h"
#include "extract/thresholds.h"

#include <vector>

namespace uvt {

// transfer_dibl drain voltages, evenly from the first to the class's rated supply
constexpr int dibl_points = 6;
constexpr double dibl_first_drain_voltage = 0.05;

// body V_SB as fractions of the class's rated supply
constexpr double body_fractions[] = {0.3, 0.6};

// V_TH and vth of each instance against one bias of the linear connection
struct Series {
    std::vector<double> bias;
    std::vector<double> threshold;
    std::vector<double> vth;
};

struct DeviceTrendMeasurement {
    std::vector<DeviceTrends> trends;

    // maximum-gm V_TH against V_SB, the card's body figures
    std::vector<Series> body;
};

std::vector<double> dibl_drain_voltages(double rated);
std::vector<double> body_voltages(double rated);

// the trend analyses of the group of one rated supply, as measure_device_trends sends them
AnalysisRequest transfer_dibl_request(const KitCircuit& circuit, double temperature, double rated,
                                      double drain_voltage, const Failures& failures);
AnalysisRequest body_request(const KitCircuit& circuit, double temperature, double rated, double body_voltage,
                             const Failures& failures);
AnalysisRequest output_request(const KitCircuit& circuit, double temperature,
                               const std::vector<TwoCurrentResult>& measured, const Failures& failures);

// DIBL from transfer_dibl, the body slope from body, lambda and theta from
// output and the diode_sweep curves
DeviceTrendMeasurement measure_device_trends(Analyses& analyses, const KitCircuit& circuit, const Corner& corner,
                                             double temperature, const Thresholds& thresholds, Failures& failures);

}
