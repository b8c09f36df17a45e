#include "extract/capacitance.h"
#include "error.h"
#include "extract/thresholds.h"
#include "text.h"

#include <algorithm>
#include <cmath>

namespace uvt {

namespace {

constexpr double pi = 3.14159265358979323846;

const char* const junction_parameters[] = {"ad", "as", "pd", "ps"};

std::string offset_vector(const Instance& instance)
{
    return "voffset" + std::to_string(instance.index) + "#branch";
}

double imaginary(const Vectors& vectors, const std::string& name)
{
    auto found = vectors.find("imag(" + name + ")");
    if (found == vectors.end() || found->second.size() != 1)
        throw ExtractionError("the capacitance analysis gave no single value of imag(" + name + ")");
    return found->second[0];
}

// one analysis of the plan, and where its readings go
struct PlannedAnalysis {
    TitledRequest titled;
    std::vector<std::size_t> members;
    Excitation excitation = Excitation::gate;
    std::size_t drain = 0;
    std::size_t gate = 0;
    std::size_t junction = 0;
    bool junction_terms = false;
};

std::vector<PlannedAnalysis> plan(const KitCircuit& circuit, const Corner& corner,
                                  const std::vector<std::size_t>& chosen,
                                  const std::vector<std::vector<double>>& gates, double temperature,
                                  std::vector<KitCapacitance>& figures)
{
    if (gates.size() != chosen.size())
        throw InputError("the capacitance template has " + std::to_string(gates.size()) + " gate lists for " +
                         std::to_string(chosen.size()) + " instances");
    std::vector<Instance> instances;
    for (std::size_t k : chosen)
        instances.push_back(circuit.instances.at(k));

    figures.assign(chosen.size(), {});
    std::vector<PlannedAnalysis> planned;
    for (double rated : rated_supplies(instances)) {
        std::vector<std::size_t> members;
        for (std::size_t m = 0; m < chosen.size(); ++m) {
            if (rated_at(instances[m], rated))
                members.push_back(m);
        }
        const double end = sweep_end(*instances[members.front()].device, corner);
        std::size_t steps = 0;
        for (std::size_t m : members) {
            figures[m].gate = {0};
            for (double value : gates[m]) {
                if (!(value > 0))
                    throw InputError("the capacitance template takes V_GS values above 0, not " + bias_value(value));
                figures[m].gate.push_back(value);
            }
            figures[m].drain = {0, end};
            figures[m].gate_total.assign(2, std::vector<double>(figures[m].gate.size(), 0.0));
            figures[m].cut_off_gate = cut_off_gate_fraction * end;
            for (double fraction : junction_fractions)
                figures[m].junction_voltage.push_back(fraction * end);
            figures[m].gate_drain.assign(std::size(junction_fractions), 0.0);
            figures[m].drain_total.assign(std::size(junction_fractions), 0.0);
            steps = std::max(steps, figures[m].gate.size());
        }
        std::vector<std::size_t> positions;
        for (std::size_t m : members)
            positions.push_back(chosen[m]);

        // C_gg against V_GS at V_DS = 0 and at the sweep end
        for (std::size_t d = 0; d < 2; ++d) {
            for (std::size_t j = 0; j < steps; ++j) {
                std::vector<double> values(circuit.instances.size(), 0.0);
                for (std::size_t m : members) {
                    const auto& own = figures[m].gate;
                    values[chosen[m]] = own[std::min(j, own.size() - 1)];
                }
                PlannedAnalysis analysis;
                analysis.titled.title = "capacitance at " + bias_value(temperature) + " C, gate excited, V_DS " +
                                        bias_value(figures[members.front()].drain[d]) + " V, V_GS step " +
                                        std::to_string(j + 1) + " of " + std::to_string(steps);
                analysis.titled.request = capacitance_request(circuit, positions, temperature,
                                                              figures[members.front()].drain[d], values,
                                                              Excitation::gate, false);
                analysis.members = members;
                analysis.drain = d;
                analysis.gate = j;
                planned.push_back(analysis);
            }
        }

        // C_gd and C_dd in cut-off against reverse bias
        for (std::size_t v = 0; v < std::size(junction_fractions); ++v) {
            PlannedAnalysis analysis;
            double voltage = junction_fractions[v] * end;
            std::vector<double> values(circuit.instances.size(), 0.0);
            for (std::size_t m : members)
                values[chosen[m]] = figures[m].cut_off_gate;
            analysis.titled.title = "capacitance at " + bias_value(temperature) + " C, drain excited, V_GS " +
                                    bias_value(cut_off_gate_fraction * end) + " V, V_DB " + bias_value(voltage) + " V";
            analysis.titled.request = capacitance_request(circuit, positions, temperature, voltage, values,
                                                          Excitation::drain, v == 0);
            analysis.members = members;
            analysis.excitation = Excitation::drain;
            analysis.junction = v;
            analysis.junction_terms = v == 0;
            planned.push_back(analysis);
        }
    }
    return planned;
}

}

std::vector<double> capacitance_gate_grid(double end)
{
    std::vector<double> gates;
    for (int k = 1; k <= 10; ++k)
        gates.push_back(end * k / 10);
    return gates;
}

std::vector<double> junction_capacitance(const KitCapacitance& figures)
{
    if (figures.drain_total.size() != figures.gate_drain.size())
        throw ExtractionError("the junction curve has " + std::to_string(figures.drain_total.size()) +
                              " C_dd values and " + std::to_string(figures.gate_drain.size()) + " C_gd values");
    std::vector<double> junction;
    for (std::size_t k = 0; k < figures.drain_total.size(); ++k)
        junction.push_back(figures.drain_total[k] - figures.gate_drain[k]);
    return junction;
}

AnalysisRequest capacitance_request(const KitCircuit& circuit, const std::vector<std::size_t>& chosen,
                                    double temperature, double drain_voltage, const std::vector<double>& gates,
                                    Excitation excitation, bool junction_terms)
{
    if (gates.size() != circuit.instances.size())
        throw InputError("the capacitance analysis has " + std::to_string(gates.size()) + " V_GS values for " +
                         std::to_string(circuit.instances.size()) + " instances");
    BiasState state = base_state(circuit.instances, temperature, circuit.supply);
    state.drain_voltage = drain_voltage;
    for (std::size_t k = 0; k < state.instances.size(); ++k) {
        auto& bias = state.instances[k];
        bias.tie = resistance_open;
        bias.drain = resistance_closed;
        bias.offset = gates[k];
    }
    bool gate = excitation == Excitation::gate;
    Fields fields = {{"frequency", bias_value(capacitance_frequency)},
                     {"gate_excitation", gate ? "1" : "0"},
                     {"drain_excitation", gate ? "0" : "1"}};
    std::vector<std::string> names;
    for (std::size_t k : chosen) {
        const Instance& instance = circuit.instances.at(k);
        names.push_back("imag(" + offset_vector(instance) + ")");
        names.push_back("imag(" + sense_vector(instance) + ")");
        if (junction_terms) {
            for (const char* parameter : junction_parameters)
                names.push_back(instance_parameter_vector(instance, parameter));
        }
    }
    return {analysis_commands("capacitance", state, fields), 1, names};
}

std::vector<TitledRequest> capacitance_requests(const KitCircuit& circuit, const Corner& corner,
                                                const std::vector<std::size_t>& chosen,
                                                const std::vector<std::vector<double>>& gates, double temperature)
{
    std::vector<KitCapacitance> figures;
    std::vector<TitledRequest> requests;
    for (const auto& analysis : plan(circuit, corner, chosen, gates, temperature, figures))
        requests.push_back(analysis.titled);
    return requests;
}

// The gate is driven through Voffset, whose branch current leaves the gate
// for an n-channel device and enters it for a p-channel one, where the gate
// also swings against the ac source; the two signs cancel, and so they do
// for the drain through Vsense and Edrainp.
double gate_capacitance(const Vectors& vectors, const Instance& instance, Excitation excitation)
{
    double value = imaginary(vectors, offset_vector(instance)) / (2 * pi * capacitance_frequency);
    return excitation == Excitation::gate ? -value : value;
}

double drain_capacitance(const Vectors& vectors, const Instance& instance, Excitation excitation)
{
    double value = imaginary(vectors, sense_vector(instance)) / (2 * pi * capacitance_frequency);
    return excitation == Excitation::gate ? -value : value;
}

std::vector<KitCapacitance> measure_capacitance(Analyses& analyses, const KitCircuit& circuit, const Corner& corner,
                                                const std::vector<std::size_t>& chosen,
                                                const std::vector<std::vector<double>>& gates, double temperature)
{
    std::vector<KitCapacitance> figures;
    auto planned = plan(circuit, corner, chosen, gates, temperature, figures);
    auto label = [&](std::size_t m) {
        const Instance& instance = circuit.instances[chosen[m]];
        return instance.device->name + " W=" + bias_value(instance.geometry->width) +
               " L=" + bias_value(instance.geometry->length) +
               (instance.junction.empty() ? std::string() : " with " + instance.junction);
    };
    for (const auto& analysis : planned) {
        Vectors vectors = analyses.run(analysis.titled.title, analysis.titled.request);
        for (std::size_t m : analysis.members) {
            const Instance& instance = circuit.instances[chosen[m]];
            auto& own = figures[m];
            double gate = gate_capacitance(vectors, instance, analysis.excitation);
            if (analysis.excitation == Excitation::gate) {
                if (analysis.gate < own.gate.size()) {
                    if (!(gate > 0) || !std::isfinite(gate))
                        throw ExtractionError("C_gg of " + label(m) + " at V_GS " +
                                              bias_value(own.gate[analysis.gate]) + " V, V_DS " +
                                              bias_value(own.drain[analysis.drain]) + " V is " +
                                              significant(gate, 4) + " F");
                    own.gate_total[analysis.drain][analysis.gate] = gate;
                }
                continue;
            }
            double drain = drain_capacitance(vectors, instance, analysis.excitation);
            const std::string at = " of " + label(m) + " at V_GS " + bias_value(own.cut_off_gate) + " V, V_DB " +
                                   bias_value(own.junction_voltage[analysis.junction]) + " V is ";
            if (!(gate > 0) || !std::isfinite(gate))
                throw ExtractionError("C_gd" + at + significant(gate, 4) + " F");
            if (!(drain > 0) || !std::isfinite(drain))
                throw ExtractionError("C_dd" + at + significant(drain, 4) + " F");
            own.gate_drain[analysis.junction] = gate;
            own.drain_total[analysis.junction] = drain;
            if (!analysis.junction_terms)
                continue;
            double terms[4];
            for (std::size_t p = 0; p < 4; ++p) {
                std::string name = instance_parameter_vector(instance, junction_parameters[p]);
                auto found = vectors.find(name);
                if (found == vectors.end() || found->second.size() != 1 || !(found->second[0] >= 0) ||
                    !std::isfinite(found->second[0]))
                    throw ExtractionError("ngspice gives no junction term " + name + " of " + label(m));
                terms[p] = found->second[0];
            }
            own.junction = {terms[0], terms[1], terms[2], terms[3]};
        }
    }
    return figures;
}

}
