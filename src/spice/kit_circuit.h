#pragma once

#include "kit/kit.h"
#include "text.h"

#include <cstddef>
#include <string>
#include <vector>

namespace uvt {

constexpr double sweep_step = 0.005;
constexpr double resistance_closed = 1e-3;
constexpr double resistance_open = 1e12;

// ten digits, so that the bias values sent to ngspice keep their precision
std::string bias_value(double value);

struct Instance {
    const DeviceClass* device = nullptr;
    const Geometry* geometry = nullptr;
    int index = 0;
    std::string vth_vector;

    // junction terms appended to the kit's instance line, empty for the kit's defaults
    std::string junction;
};

// every device of a kit as its own instance of one circuit
struct KitCircuit {
    std::string text;
    std::vector<Instance> instances;
    double supply = 0;
    std::size_t points = 0;
    std::string models;
};

// The sweep runs to the larger of the class's rated supply and the corner's
// Liberty supply, so that the top of the corner's operating range is covered.
double sweep_end(const DeviceClass& device, const Corner& corner);

double highest_supply(const Kit& kit, const Corner& corner);

// the instances point into the kit, which must outlive the circuit
KitCircuit build_kit_circuit(const Kit& kit, const Corner& corner, const std::string& models);

// one device of the kit as instance 1, with the supply and sweep of the whole kit
KitCircuit build_device_circuit(const Kit& kit, const Corner& corner, const std::string& models,
                                const DeviceClass& device, const Geometry& geometry);

// a device of the kit with junction terms of its own
struct JunctionInstance {
    const DeviceClass* device = nullptr;
    const Geometry* geometry = nullptr;
    std::string junction;
    std::string label;
};

// the given devices alone, numbered from 1, with the supply and sweep of the whole kit
KitCircuit build_junction_circuit(const Kit& kit, const Corner& corner, const std::string& models,
                                  const std::vector<JunctionInstance>& devices);

// the instance vector of a device parameter, as @m.xdut1.mname[ad] beside the vth vector @m.xdut1.mname[vth]
std::string instance_parameter_vector(const Instance& instance, const std::string& parameter);

// end and step of the gate and drain sweeps
Fields sweep_fields(const KitCircuit& circuit);

// vectors of one instance
std::string gate_vector(const Instance& instance);
std::string sense_vector(const Instance& instance);
std::vector<std::string> curve_vectors(const std::vector<Instance>& instances);

// V_GS as a magnitude, since a p-channel source sits at the supply
double gate_source(const Instance& instance, double gate, double supply);

// rated supplies of the instances, each once
std::vector<double> rated_supplies(const std::vector<Instance>& instances);
bool rated_at(const Instance& instance, double rated);

// the state of one fixture, as decks/commands/instance_bias.cmd sends it
struct InstanceBias {
    int index = 0;
    double drive = resistance_closed;
    double tie = resistance_closed;
    double drain = resistance_open;
    double current = 0;
    double offset = 0;
    double gain = 1;
};

struct BiasState {
    double temperature = room_temperature;
    double supply = 0;
    double drain_voltage = 0;
    double body_voltage = 0;
    std::vector<InstanceBias> instances;
};

struct AnalysisCommands {
    std::vector<std::string> state;
    std::string analysis;
};

// Every analysis sends the whole bias state first, so that nothing left on
// the shared circuit by an earlier analysis carries over.
AnalysisCommands analysis_commands(const std::string& script, const BiasState& state, const Fields& fields);

}
