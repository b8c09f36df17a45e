#include "spice/kit_circuit.h"
#include "error.h"
#include "spice/deck.h"
#include "tolerance.h"

#include <algorithm>
#include <cmath>

namespace uvt {

std::string bias_value(double value)
{
    return significant(value, 10);
}

double sweep_end(const DeviceClass& device, const Corner& corner)
{
    return std::max(device.rated_supply, corner.header.nom_voltage);
}

double highest_supply(const Kit& kit, const Corner& corner)
{
    double supply = 0;
    for (const auto& device : kit.classes)
        supply = std::max(supply, sweep_end(device, corner));
    return supply;
}

namespace {

struct CircuitParts {
    std::string nmos = read_template("fixture_nmos");
    std::string pmos = read_template("fixture_pmos");
    std::string body;
    std::vector<std::string> saves;
};

void add_instance(KitCircuit& circuit, CircuitParts& parts, const DeviceClass& device, const Geometry& geometry,
                  int index, const std::string& junction = "", const std::string& note = "")
{
    std::string name = "dut" + std::to_string(index);
    bool p_channel = device.polarity == Polarity::p;
    std::string drain = "drain" + std::to_string(index);
    std::string gate = "gate" + std::to_string(index);
    Fields fields = {{"name", name},
                     {"drain", drain},
                     {"gate", gate},
                     {"source", p_channel ? "supply" : "0"},
                     {"bulk", p_channel ? "bulkp" : "bulkn"},
                     {"width", bias_value(geometry.width)},
                     {"length", bias_value(geometry.length)}};
    if (device.instance.find("{fingers}") != std::string::npos)
        fields["fingers"] = std::to_string(geometry.fingers);
    std::string line = fill_template(device.instance, fields, "instance of class " + device.name);
    if (!junction.empty())
        line += " " + junction;
    std::string label = device.name + " W=" + bias_value(geometry.width) + " L=" + bias_value(geometry.length) +
                        (geometry.fingers > 1 ? " ng=" + std::to_string(geometry.fingers) : std::string()) +
                        " (" + (note.empty() ? join(geometry.sets, " ") : note) + ")";
    parts.body += fill_template(p_channel ? parts.pmos : parts.nmos,
                                {{"label", label},
                                 {"index", std::to_string(index)},
                                 {"closed", bias_value(resistance_closed)},
                                 {"open", bias_value(resistance_open)},
                                 {"device", line}},
                                p_channel ? "fixture_pmos" : "fixture_nmos");
    Instance instance;
    instance.device = &device;
    instance.geometry = &geometry;
    instance.index = index;
    instance.vth_vector = lower(fill_template(device.vth_vector, {{"name", name}}, "vth of " + device.name));
    instance.junction = junction;
    parts.saves.push_back(instance.vth_vector);
    circuit.instances.push_back(instance);
}

void finish_circuit(KitCircuit& circuit, const CircuitParts& parts, const Kit& kit, const Corner& corner,
                    const std::string& models)
{
    circuit.models = models;
    circuit.supply = highest_supply(kit, corner);
    circuit.points = static_cast<std::size_t>(std::lround(circuit.supply / sweep_step)) + 1;
    circuit.text = fill_template(read_template("kit_circuit"),
                                 {{"kit", kit.name},
                                  {"corner", corner.name},
                                  {"models", models},
                                  {"supply", bias_value(circuit.supply)},
                                  {"instances", parts.body},
                                  {"saves", join(parts.saves, " ")}},
                                 "kit_circuit");
}

}

KitCircuit build_kit_circuit(const Kit& kit, const Corner& corner, const std::string& models)
{
    KitCircuit circuit;
    CircuitParts parts;
    int index = 0;
    for (const auto& device : kit.classes) {
        for (const auto& geometry : device.geometries)
            add_instance(circuit, parts, device, geometry, ++index);
    }
    finish_circuit(circuit, parts, kit, corner, models);
    return circuit;
}

KitCircuit build_device_circuit(const Kit& kit, const Corner& corner, const std::string& models,
                                const DeviceClass& device, const Geometry& geometry)
{
    KitCircuit circuit;
    CircuitParts parts;
    add_instance(circuit, parts, device, geometry, 1);
    finish_circuit(circuit, parts, kit, corner, models);
    return circuit;
}

KitCircuit build_junction_circuit(const Kit& kit, const Corner& corner, const std::string& models,
                                  const std::vector<JunctionInstance>& devices)
{
    KitCircuit circuit;
    CircuitParts parts;
    int index = 0;
    for (const auto& device : devices)
        add_instance(circuit, parts, *device.device, *device.geometry, ++index, device.junction, device.label);
    finish_circuit(circuit, parts, kit, corner, models);
    return circuit;
}

std::string instance_parameter_vector(const Instance& instance, const std::string& parameter)
{
    auto bracket = instance.vth_vector.rfind('[');
    if (instance.vth_vector.empty() || instance.vth_vector.front() != '@' || bracket == std::string::npos ||
        instance.vth_vector.back() != ']')
        throw InputError("the vth vector " + instance.vth_vector + " of class " + instance.device->name +
                         " is no instance parameter such as @m1[vth], so its " + parameter + " cannot be read");
    return instance.vth_vector.substr(0, bracket + 1) + parameter + "]";
}

Fields sweep_fields(const KitCircuit& circuit)
{
    return {{"end", bias_value(circuit.supply)}, {"step", bias_value(sweep_step)}};
}

std::string gate_vector(const Instance& instance)
{
    return "gate" + std::to_string(instance.index);
}

std::string sense_vector(const Instance& instance)
{
    return "vsense" + std::to_string(instance.index) + "#branch";
}

double gate_source(const Instance& instance, double gate, double supply)
{
    return instance.device->polarity == Polarity::p ? supply - gate : gate;
}

std::vector<std::string> curve_vectors(const std::vector<Instance>& instances)
{
    std::vector<std::string> names = {"supply"};
    for (const auto& instance : instances) {
        names.push_back(gate_vector(instance));
        names.push_back(sense_vector(instance));
        names.push_back(instance.vth_vector);
    }
    return names;
}

std::vector<double> rated_supplies(const std::vector<Instance>& instances)
{
    std::vector<double> supplies;
    for (const auto& instance : instances) {
        double rated = instance.device->rated_supply;
        if (std::none_of(supplies.begin(), supplies.end(), [&](double supply) { return std::fabs(supply - rated) < voltage_tolerance; }))
            supplies.push_back(rated);
    }
    return supplies;
}

bool rated_at(const Instance& instance, double rated)
{
    return std::fabs(instance.device->rated_supply - rated) < voltage_tolerance;
}

AnalysisCommands analysis_commands(const std::string& script, const BiasState& state, const Fields& fields)
{
    const std::string instance_text = read_command_script("instance_bias");
    std::string block;
    for (const auto& bias : state.instances) {
        block += fill_template(instance_text,
                               {{"index", std::to_string(bias.index)},
                                {"drive", bias_value(bias.drive)},
                                {"tie", bias_value(bias.tie)},
                                {"drain", bias_value(bias.drain)},
                                {"current", bias_value(bias.current)},
                                {"offset", bias_value(bias.offset)},
                                {"gain", bias_value(bias.gain)}},
                               command_script_file("instance_bias").string());
    }
    Fields all = fields;
    all["temperature"] = bias_value(state.temperature);
    all["supply"] = bias_value(state.supply);
    all["drain_voltage"] = bias_value(state.drain_voltage);
    all["body_voltage"] = bias_value(state.body_voltage);
    all["instances"] = block;
    std::string text = fill_template(read_command_script(script), all, command_script_file(script).string());

    std::vector<std::string> lines = command_lines(text);
    if (lines.empty())
        throw InputError("the command script " + command_script_file(script).string() + " holds no command");
    AnalysisCommands commands;
    commands.analysis = lines.back();
    lines.pop_back();
    commands.state = lines;
    return commands;
}

}
