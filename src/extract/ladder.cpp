#include "extract/ladder.h"
#include "error.h"
#include "text.h"
#include "tolerance.h"

#include <algorithm>
#include <cmath>

namespace uvt {

std::vector<Rung> run_ladder(Analyses& analyses, const KitCircuit& circuit, double temperature, double ratio,
                             double excess_target, const Thresholds& thresholds, const Failures& failures)
{
    const auto& instances = circuit.instances;
    const double supply = circuit.supply;
    const std::size_t count = instances.size();
    std::vector<Rung> rungs;
    for (double excess : ladder_excess) {
        bool main = std::fabs(excess - excess_target) < voltage_tolerance;
        std::string at = "V_ex2 " + bias_value(excess) + " V at " + bias_value(temperature) + " C";
        std::vector<LadderRow> rows(count);
        std::vector<BiasChoice> choices(count);
        std::vector<bool> active(count, false);
        auto failed = [&](std::size_t k, const std::string& reason) {
            rows[k].status = "failed";
            rows[k].reason = reason;
            active[k] = false;
        };

        // bias of each device, or the reason it has none
        for (std::size_t k = 0; k < count; ++k) {
            rows[k].excess_target = excess;
            if (!failures[k].empty()) {
                failed(k, "the device failed, " + failures[k]);
                continue;
            }
            if (main) {
                rows[k].status = "run";
                rows[k].two_current = thresholds.two_current[k];
                rows[k].regression = thresholds.regression[k];
                continue;
            }
            double rated = instances[k].device->rated_supply;
            TransferCurve curve = up_to(thresholds.transfer[k], rated);
            double reach = curve.gate_voltage.back() - curve.vth.back();
            if (reach < excess) {
                rows[k].status = "not_run";
                rows[k].reason = "V_GS2 would pass the rated supply of " + bias_value(rated) + " V, where V_GS - vth is " +
                                 significant(reach, 4) + " V";
                continue;
            }
            try {
                choices[k] = choose_bias(curve, excess, ratio);
                active[k] = true;
            } catch (const ExtractionError& error) {
                failed(k, std::string("diode_transfer, ") + error.what());
            }
        }

        if (!main && std::count(active.begin(), active.end(), true) > 0) {
            // diode at I_D and n I_D
            std::vector<double> low(count, 0.0), high(count, 0.0);
            for (std::size_t k = 0; k < count; ++k) {
                if (active[k]) {
                    low[k] = choices[k].low_current;
                    high[k] = choices[k].high_current;
                }
            }
            Operating first = operating_point(analyses, "ladder " + at + ", diode at I_D", instances, temperature,
                                              supply, low);
            Operating second = operating_point(analyses, "ladder " + at + ", diode at n I_D", instances, temperature,
                                               supply, high);
            for (std::size_t k = 0; k < count; ++k) {
                if (!active[k])
                    continue;
                if (!first.failure[k].empty() || !second.failure[k].empty()) {
                    std::vector<std::string> reasons;
                    for (const auto& reason : {first.failure[k], second.failure[k]}) {
                        if (!reason.empty())
                            reasons.push_back(reason);
                    }
                    failed(k, "diode, " + join(reasons, ", "));
                    continue;
                }
                try {
                    rows[k].two_current = two_current(choices[k], ratio, first.gate_voltage[k], first.vth[k],
                                                      second.gate_voltage[k], second.vth[k]);
                } catch (const ExtractionError& error) {
                    failed(k, std::string("two-current, ") + error.what());
                }
            }

            // diode_sweep for linear regression
            BiasState state = base_state(instances, temperature, supply);
            for (std::size_t k = 0; k < count; ++k) {
                if (!active[k]) {
                    state.instances[k].gain = 0;
                    continue;
                }
                const auto& measured = rows[k].two_current;
                state.instances[k].offset = measured.low_gate_voltage;
                state.instances[k].gain =
                    (measured.high_gate_voltage - measured.low_gate_voltage) / (regression_points - 1);
            }
            auto vectors = analyses.run("ladder " + at + ", diode_sweep, " + std::to_string(regression_points) +
                                            " points",
                                        analysis_commands("diode_sweep", state,
                                                          {{"points", std::to_string(regression_points)},
                                                           {"last", std::to_string(regression_points - 1)}}),
                                        regression_points, curve_vectors(instances));
            for (std::size_t k = 0; k < count; ++k) {
                if (!active[k])
                    continue;
                try {
                    TransferCurve curve = device_curve(instances[k], vectors, 1e9);
                    rows[k].regression = linear_regression(curve.gate_voltage, curve.drain_current, curve.vth);
                    rows[k].status = "run";
                } catch (const ExtractionError& error) {
                    failed(k, std::string("diode_sweep, ") + error.what());
                }
            }
        }

        for (std::size_t k = 0; k < count; ++k)
            rungs.push_back({k, rows[k]});
    }
    return rungs;
}

}
