#include "extract/thresholds.h"
#include "error.h"
#include "text.h"
#include "tolerance.h"

#include <cmath>
#include <sstream>

namespace uvt {

namespace {

double magnitude_vth(const Instance& instance, double value)
{
    return vth_magnitude(*instance.device, value);
}

}

void fail_once(Failures& failures, std::size_t k, const std::string& stage, const std::string& reason)
{
    if (failures[k].empty())
        failures[k] = stage + ": " + reason;
}

double vth_magnitude(const DeviceClass& device, double value)
{
    bool p_channel = device.polarity == Polarity::p;
    double magnitude = device.vth_signed && p_channel ? -value : value;
    if (!(magnitude > 0)) {
        std::ostringstream out;
        out << "vth of " << device.name << " reads " << value << " V, which does not fit the kit's "
            << (device.vth_signed ? "signed" : "magnitude") << " convention for " << (p_channel ? "a p" : "an n")
            << "-channel enhancement device";
        throw ExtractionError(out.str());
    }
    return magnitude;
}

TransferCurve device_curve(const Instance& instance, Vectors& vectors, double end)
{
    TransferCurve curve;
    const auto& supply = vectors["supply"];
    const auto& gate = vectors[gate_vector(instance)];
    const auto& sense = vectors[sense_vector(instance)];
    const auto& vth = vectors[instance.vth_vector];
    for (std::size_t j = 0; j < gate.size(); ++j) {
        double vgs = gate_source(instance, gate[j], supply[j]);
        if (vgs > end + voltage_tolerance)
            break;
        curve.gate_voltage.push_back(vgs);
        curve.drain_current.push_back(sense[j]);
        curve.vth.push_back(magnitude_vth(instance, vth[j]));
    }
    return curve;
}

TransferCurve up_to(const TransferCurve& curve, double end)
{
    TransferCurve part;
    for (std::size_t j = 0; j < curve.gate_voltage.size() && curve.gate_voltage[j] <= end + voltage_tolerance; ++j) {
        part.gate_voltage.push_back(curve.gate_voltage[j]);
        part.drain_current.push_back(curve.drain_current[j]);
        part.vth.push_back(curve.vth[j]);
    }
    return part;
}

BiasState base_state(const std::vector<Instance>& instances, double temperature, double supply)
{
    BiasState state;
    state.temperature = temperature;
    state.supply = supply;
    state.drain_voltage = linear_drain_voltage;
    for (const auto& instance : instances) {
        InstanceBias bias;
        bias.index = instance.index;
        state.instances.push_back(bias);
    }
    return state;
}

DeviceRow device_row(const Kit& kit, const Corner& corner, const Instance& instance, double temperature)
{
    DeviceRow row;
    row.kit = kit.name;
    row.device_class = instance.device->name;
    row.polarity = instance.device->polarity == Polarity::p ? "p" : "n";
    row.width = instance.geometry->width;
    row.length = instance.geometry->length;
    row.sets = join(instance.geometry->sets, " ");
    row.corner = corner.name;
    row.temperature = temperature;
    return row;
}

AnalysisRequest diode_transfer_request(const KitCircuit& circuit, double temperature)
{
    BiasState state = base_state(circuit.instances, temperature, circuit.supply);
    return {analysis_commands("diode_transfer", state, sweep_fields(circuit)), circuit.points,
            curve_vectors(circuit.instances)};
}

AnalysisRequest diode_request(const std::vector<Instance>& instances, double temperature, double supply,
                              const std::vector<double>& currents)
{
    BiasState state = base_state(instances, temperature, supply);
    for (std::size_t k = 0; k < instances.size(); ++k) {
        state.instances[k].drive = resistance_open;
        state.instances[k].current = currents[k];
    }
    std::vector<std::string> names = {"supply"};
    for (const auto& instance : instances) {
        names.push_back(gate_vector(instance));
        names.push_back(instance.vth_vector);
    }
    return {analysis_commands("diode", state, {}), 1, names};
}

AnalysisRequest diode_sweep_request(const KitCircuit& circuit, double temperature,
                                    const std::vector<TwoCurrentResult>& measured, const Failures& failures)
{
    BiasState state = base_state(circuit.instances, temperature, circuit.supply);
    for (std::size_t k = 0; k < circuit.instances.size(); ++k) {
        if (!failures[k].empty()) {
            state.instances[k].gain = 0;
            continue;
        }
        state.instances[k].offset = measured[k].low_gate_voltage;
        state.instances[k].gain =
            (measured[k].high_gate_voltage - measured[k].low_gate_voltage) / (regression_points - 1);
    }
    return {analysis_commands("diode_sweep", state,
                              {{"points", std::to_string(regression_points)},
                               {"last", std::to_string(regression_points - 1)}}),
            regression_points, curve_vectors(circuit.instances)};
}

AnalysisRequest transfer_lin_request(const KitCircuit& circuit, double temperature)
{
    BiasState state = base_state(circuit.instances, temperature, circuit.supply);
    for (auto& bias : state.instances) {
        bias.tie = resistance_open;
        bias.drain = resistance_closed;
    }
    return {analysis_commands("transfer_lin", state, sweep_fields(circuit)), circuit.points,
            curve_vectors(circuit.instances)};
}

Operating operating_point(Analyses& analyses, const std::string& title, const std::vector<Instance>& instances,
                          double temperature, double supply, const std::vector<double>& currents)
{
    auto vectors = analyses.run(title, diode_request(instances, temperature, supply, currents));
    Operating result;
    double supply_node = vectors["supply"][0];
    for (const auto& instance : instances) {
        result.gate_voltage.push_back(gate_source(instance, vectors[gate_vector(instance)][0], supply_node));
        try {
            result.vth.push_back(magnitude_vth(instance, vectors[instance.vth_vector][0]));
            result.failure.push_back("");
        } catch (const ExtractionError& error) {
            result.vth.push_back(NAN);
            result.failure.push_back(error.what());
        }
    }
    return result;
}

Thresholds measure_thresholds(Analyses& analyses, const KitCircuit& circuit, const Corner& corner,
                              double temperature, double ratio, double excess, Failures& failures)
{
    const auto& instances = circuit.instances;
    const std::size_t count = instances.size();
    const double supply = circuit.supply;
    const std::size_t points = circuit.points;
    const std::string at = bias_value(temperature) + " C";
    Thresholds result;
    result.transfer.resize(count);
    result.two_current.resize(count);
    result.regression.resize(count);
    result.saturation.resize(count);
    result.maximum_gm.resize(count);

    // diode_transfer
    auto vectors = analyses.run("diode_transfer at " + at + ", " + std::to_string(points) + " points",
                                diode_transfer_request(circuit, temperature));
    std::vector<BiasChoice> choices(count);
    std::vector<double> low(count, 0.0), high(count, 0.0);
    for (std::size_t k = 0; k < count; ++k) {
        try {
            TransferCurve curve = device_curve(instances[k], vectors, sweep_end(*instances[k].device, corner));
            result.transfer[k] = curve;
            choices[k] = choose_bias(curve, excess, ratio);
            low[k] = choices[k].low_current;
            high[k] = choices[k].high_current;
        } catch (const ExtractionError& error) {
            fail_once(failures, k, "diode_transfer", error.what());
        }
    }

    // diode at I_D and n I_D
    Operating first = operating_point(analyses, "diode at I_D at " + at, instances, temperature, supply, low);
    Operating second = operating_point(analyses, "diode at " + bias_value(ratio) + " I_D at " + at, instances,
                                       temperature, supply, high);
    for (std::size_t k = 0; k < count; ++k) {
        if (!first.failure[k].empty())
            fail_once(failures, k, "diode at I_D", first.failure[k]);
        if (!second.failure[k].empty())
            fail_once(failures, k, "diode at n I_D", second.failure[k]);
        if (!failures[k].empty())
            continue;
        try {
            result.two_current[k] = two_current(choices[k], ratio, first.gate_voltage[k], first.vth[k],
                                                second.gate_voltage[k], second.vth[k]);
        } catch (const ExtractionError& error) {
            fail_once(failures, k, "two-current", error.what());
        }
    }

    // diode_sweep from V_GS1 to V_GS2
    vectors = analyses.run("diode_sweep at " + at + ", " + std::to_string(regression_points) + " points",
                           diode_sweep_request(circuit, temperature, result.two_current, failures));
    for (std::size_t k = 0; k < count; ++k) {
        if (!failures[k].empty())
            continue;
        try {
            TransferCurve curve = device_curve(instances[k], vectors, 1e9);
            result.regression[k] = linear_regression(curve.gate_voltage, curve.drain_current, curve.vth);
            result.saturation[k] = curve;
        } catch (const ExtractionError& error) {
            fail_once(failures, k, "diode_sweep", error.what());
        }
    }

    // transfer_lin
    vectors = analyses.run("transfer_lin at " + at + ", " + std::to_string(points) + " points",
                           transfer_lin_request(circuit, temperature));
    for (std::size_t k = 0; k < count; ++k) {
        if (!failures[k].empty())
            continue;
        try {
            TransferCurve curve = device_curve(instances[k], vectors, sweep_end(*instances[k].device, corner));
            result.maximum_gm[k] = maximum_gm(curve, linear_drain_voltage);
        } catch (const ExtractionError& error) {
            fail_once(failures, k, "transfer_lin", error.what());
        }
    }
    return result;
}

}
