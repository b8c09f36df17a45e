#pragma once

#include "kit/kit.h"
#include "spice/analyses.h"
#include "spice/kit_circuit.h"

#include <cstddef>
#include <string>
#include <vector>

namespace uvt {

constexpr double capacitance_frequency = 1e6;

// V_DB of the junction curve, as fractions of the sweep end
constexpr double junction_fractions[] = {0, 0.25, 0.5, 0.75, 1};

// The drain-excited analyses hold the gate in accumulation, at this fraction of
// the sweep end below the source, because at V_GS = 0 a long device still has
// an intrinsic C_gd (sky130 nfet_01v8 W=4 L=6 at ff gives -7e-16 F there).
constexpr double cut_off_gate_fraction = -1.0 / 3;

// ngspice's effective junction terms of an instance, in m^2 and m
struct JunctionTerms {
    double drain_area = 0;
    double source_area = 0;
    double drain_perimeter = 0;
    double source_perimeter = 0;
};

// the kit figures of one instance, voltages as magnitudes, capacitances in F
struct KitCapacitance {
    // C_gg [V_DS][V_GS], V_GS from 0 and V_DS at 0 and at the sweep end
    std::vector<double> gate;
    std::vector<double> drain;
    std::vector<std::vector<double>> gate_total;

    // at V_GS = cut_off_gate and V_SB = 0, so that V_DB is V_DS
    double cut_off_gate = 0;
    std::vector<double> junction_voltage;
    std::vector<double> gate_drain;
    std::vector<double> drain_total;

    JunctionTerms junction;
};

// V_GS above 0 in ten equal steps to the sweep end, for a device without card bias points
std::vector<double> capacitance_gate_grid(double end);

// C_dd less C_gd, the drain junction at each V_DB
std::vector<double> junction_capacitance(const KitCapacitance& figures);

enum class Excitation { gate, drain };

// One ac analysis at 1 MHz of the whole circuit. gates holds the V_GS
// magnitude of each instance of the circuit. The reading of each chosen
// instance is imag(voffsetN#branch) and imag(vsenseN#branch), and with
// junction_terms also its ad, as, pd and ps.
AnalysisRequest capacitance_request(const KitCircuit& circuit, const std::vector<std::size_t>& chosen,
                                    double temperature, double drain_voltage, const std::vector<double>& gates,
                                    Excitation excitation, bool junction_terms);

// every request of the chosen instances in the order measure_capacitance sends them, with a title each
struct TitledRequest {
    std::string title;
    AnalysisRequest request;
};
std::vector<TitledRequest> capacitance_requests(const KitCircuit& circuit, const Corner& corner,
                                                const std::vector<std::size_t>& chosen,
                                                const std::vector<std::vector<double>>& gates, double temperature);

// C = Im(I)/(2 pi f) of the instance from one analysis, with the sign that
// makes C_gg, C_gd and C_dd positive whatever the polarity
double gate_capacitance(const Vectors& vectors, const Instance& instance, Excitation excitation);
double drain_capacitance(const Vectors& vectors, const Instance& instance, Excitation excitation);

// The capacitance template of the chosen instances of the circuit. gates
// holds, for each chosen instance, its V_GS values above 0. ExtractionError
// when a figure is not a positive number or a junction term is negative.
std::vector<KitCapacitance> measure_capacitance(Analyses& analyses, const KitCircuit& circuit, const Corner& corner,
                                                const std::vector<std::size_t>& chosen,
                                                const std::vector<std::vector<double>>& gates, double temperature);

}
