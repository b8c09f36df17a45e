#include "trend/device_trends.h"
#include "error.h"
#include "text.h"
#include "trend/model_error.h"
#include "trend/trend.h"

#include <cmath>
#include <functional>
#include <utility>

namespace uvt {

namespace {

// linear-region connection: tie open, drain held, and devices of other supplies or failed ones off
BiasState linear_state(const std::vector<Instance>& instances, double temperature, double supply, double rated,
                       const Failures& failures)
{
    BiasState state = base_state(instances, temperature, supply);
    for (std::size_t k = 0; k < instances.size(); ++k) {
        auto& bias = state.instances[k];
        bias.tie = resistance_open;
        bias.drain = resistance_closed;
        if (!rated_at(instances[k], rated) || !failures[k].empty())
            bias.gain = 0;
    }
    return state;
}

struct Family {
    std::string analysis;
    std::string bias_name;
    std::function<std::vector<double>(double rated)> values;
    std::function<AnalysisRequest(double rated, double value)> request;
    std::function<std::pair<double, double>(const Instance&, const TransferCurve&)> read;
};

// one transfer sweep for each rated supply of the kit and each bias value of that supply
void sweep_family(Analyses& analyses, const KitCircuit& circuit, const Corner& corner, double temperature,
                  const Family& family, Failures& failures, std::vector<Series>& series)
{
    const auto& instances = circuit.instances;
    const std::size_t points = circuit.points;
    for (double rated : rated_supplies(instances)) {
        for (double value : family.values(rated)) {
            std::string stage = family.analysis + " at " + bias_value(temperature) + " C, " + family.bias_name + " " +
                                bias_value(value) + " V";
            auto vectors = analyses.run(stage + ", " + std::to_string(points) + " points", family.request(rated, value));
            for (std::size_t k = 0; k < instances.size(); ++k) {
                if (!rated_at(instances[k], rated) || !failures[k].empty())
                    continue;
                try {
                    const Instance& instance = instances[k];
                    TransferCurve curve = device_curve(instance, vectors, sweep_end(*instance.device, corner));
                    auto [threshold, vth] = family.read(instance, curve);
                    series[k].bias.push_back(value);
                    series[k].threshold.push_back(threshold);
                    series[k].vth.push_back(vth);
                } catch (const ExtractionError& error) {
                    fail_once(failures, k, stage, error.what());
                }
            }
        }
    }
}

// V_TH at a constant current per square against V_DS
void measure_dibl(Analyses& analyses, const KitCircuit& circuit, const Corner& corner, double temperature,
                  Failures& failures, std::vector<DeviceTrends>& trends)
{
    const auto& instances = circuit.instances;
    Family family;
    family.analysis = "transfer_dibl";
    family.bias_name = "V_DS";
    family.values = dibl_drain_voltages;
    family.request = [&](double rated, double value) {
        return transfer_dibl_request(circuit, temperature, rated, value, failures);
    };
    family.read = [](const Instance& instance, const TransferCurve& curve) {
        double target = dibl_current_per_square * instance.geometry->width / instance.geometry->length;
        double gate = constant_current_voltage(curve.gate_voltage, curve.drain_current, target);
        return std::pair{gate, interpolate_linear(curve.gate_voltage, curve.vth, gate)};
    };
    std::vector<Series> series(instances.size());
    sweep_family(analyses, circuit, corner, temperature, family, failures, series);

    for (std::size_t k = 0; k < instances.size(); ++k) {
        if (!failures[k].empty())
            continue;
        try {
            auto fit = dibl_fit(series[k].bias, series[k].threshold);
            trends[k].dibl = fit.dibl;
            trends[k].dibl_error = fit.fit.slope_error;
            trends[k].dibl_vth = dibl_fit(series[k].bias, series[k].vth).dibl;
            trends[k].dibl_current =
                dibl_current_per_square * instances[k].geometry->width / instances[k].geometry->length;
        } catch (const ExtractionError& error) {
            fail_once(failures, k, "DIBL fit", error.what());
        }
    }
}

// maximum-gm V_TH against V_SB, with V_SB = 0 taken from transfer_lin
void measure_body(Analyses& analyses, const KitCircuit& circuit, const Corner& corner, double temperature,
                  const std::vector<MaximumGmResult>& maximum, Failures& failures, std::vector<DeviceTrends>& trends,
                  std::vector<Series>& series)
{
    const auto& instances = circuit.instances;
    series.assign(instances.size(), Series{});
    for (std::size_t k = 0; k < instances.size(); ++k) {
        if (failures[k].empty())
            series[k] = {{0}, {maximum[k].threshold}, {maximum[k].vth}};
    }

    Family family;
    family.analysis = "body";
    family.bias_name = "V_SB";
    family.values = body_voltages;
    family.request = [&](double rated, double value) {
        return body_request(circuit, temperature, rated, value, failures);
    };
    family.read = [](const Instance&, const TransferCurve& curve) {
        auto gm = maximum_gm(curve, linear_drain_voltage);
        return std::pair{gm.threshold, gm.vth};
    };
    sweep_family(analyses, circuit, corner, temperature, family, failures, series);

    for (std::size_t k = 0; k < instances.size(); ++k) {
        if (!failures[k].empty())
            continue;
        try {
            auto fit = fit_line(series[k].bias, series[k].threshold);
            trends[k].body = fit.slope;
            trends[k].body_error = fit.slope_error;
            trends[k].body_vth = fit_line(series[k].bias, series[k].vth).slope;
        } catch (const ExtractionError& error) {
            fail_once(failures, k, "body fit", error.what());
        }
    }
}

// lambda from the output sweep at V_GS2, theta from the diode_sweep curve
void measure_model_error(Analyses& analyses, const KitCircuit& circuit, double temperature,
                         const Thresholds& thresholds, Failures& failures, std::vector<DeviceTrends>& trends)
{
    const auto& instances = circuit.instances;
    const std::size_t points = circuit.points;
    const auto& measured = thresholds.two_current;
    const std::size_t count = instances.size();
    std::string stage = "output at " + bias_value(temperature) + " C";
    auto vectors = analyses.run(stage + ", V_GS2 of each device, " + std::to_string(points) + " points",
                                output_request(circuit, temperature, measured, failures));
    std::string term = "model-error term at " + bias_value(temperature) + " C";
    for (std::size_t k = 0; k < count; ++k) {
        if (!failures[k].empty())
            continue;
        OutputConductance output;
        try {
            output = output_lambda(vectors["drainbias"], vectors[sense_vector(instances[k])],
                                   measured[k].high_gate_voltage);
        } catch (const ExtractionError& error) {
            fail_once(failures, k, stage, error.what());
            continue;
        }
        try {
            auto fit = fit_theta(thresholds.saturation[k].gate_voltage, thresholds.saturation[k].drain_current, output.lambda);
            trends[k].lambda = output.lambda;
            trends[k].theta = fit.theta;
            trends[k].theta_threshold = fit.threshold;
            trends[k].theta_fit_error = fit.worst_relative_error;
            trends[k].model_error = model_error_term(output.lambda, fit.theta, measured[k].high_excess);
        } catch (const ExtractionError& error) {
            fail_once(failures, k, term, error.what());
        }
    }
}

}

std::vector<double> dibl_drain_voltages(double rated)
{
    std::vector<double> values;
    for (int j = 0; j < dibl_points; ++j)
        values.push_back(dibl_first_drain_voltage + j * (rated - dibl_first_drain_voltage) / (dibl_points - 1));
    return values;
}

std::vector<double> body_voltages(double rated)
{
    std::vector<double> values;
    for (double fraction : body_fractions)
        values.push_back(fraction * rated);
    return values;
}

AnalysisRequest transfer_dibl_request(const KitCircuit& circuit, double temperature, double rated,
                                      double drain_voltage, const Failures& failures)
{
    BiasState state = linear_state(circuit.instances, temperature, circuit.supply, rated, failures);
    state.drain_voltage = drain_voltage;
    return {analysis_commands("transfer_dibl", state, sweep_fields(circuit)), circuit.points,
            curve_vectors(circuit.instances)};
}

AnalysisRequest body_request(const KitCircuit& circuit, double temperature, double rated, double body_voltage,
                             const Failures& failures)
{
    BiasState state = linear_state(circuit.instances, temperature, circuit.supply, rated, failures);
    state.body_voltage = body_voltage;
    return {analysis_commands("body", state, sweep_fields(circuit)), circuit.points,
            curve_vectors(circuit.instances)};
}

AnalysisRequest output_request(const KitCircuit& circuit, double temperature,
                               const std::vector<TwoCurrentResult>& measured, const Failures& failures)
{
    const auto& instances = circuit.instances;
    BiasState state = base_state(instances, temperature, circuit.supply);
    for (std::size_t k = 0; k < instances.size(); ++k) {
        auto& bias = state.instances[k];
        bias.tie = resistance_open;
        bias.drain = resistance_closed;
        bias.gain = 0;
        bias.offset = failures[k].empty() ? measured[k].high_gate_voltage : 0;
    }
    std::vector<std::string> names = {"drainbias"};
    for (const auto& instance : instances)
        names.push_back(sense_vector(instance));
    return {analysis_commands("output", state, sweep_fields(circuit)), circuit.points, names};
}

DeviceTrendMeasurement measure_device_trends(Analyses& analyses, const KitCircuit& circuit, const Corner& corner,
                                             double temperature, const Thresholds& thresholds, Failures& failures)
{
    DeviceTrendMeasurement result;
    result.trends.resize(circuit.instances.size());
    measure_dibl(analyses, circuit, corner, temperature, failures, result.trends);
    measure_body(analyses, circuit, corner, temperature, thresholds.maximum_gm, failures, result.trends, result.body);
    measure_model_error(analyses, circuit, temperature, thresholds, failures, result.trends);
    return result;
}

}
