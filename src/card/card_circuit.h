#pragma once

#include "card/level3.h"
#include "spice/session.h"

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace uvt {

struct CardGeometry {
    double width = 0;
    double length = 0;
    std::string label;

    // AD, AS, PD and PS of the instance in m^2 and m, none for the I-V fit
    std::string junction = {};
};

// one geometry's reading of an ac analysis, in F
struct CardCapacitance {
    double gate = 0;
    double drain = 0;
};

// one drain sweep: V_SB and the V_GS of every geometry, magnitudes in V
struct CardSweep {
    double body = 0;
    std::vector<double> gate;
};

// the deck text of a card circuit, as CardCircuit writes it
std::string card_circuit_text(const std::string& model, Polarity polarity, const std::string& card,
                              const std::vector<CardGeometry>& geometries, const std::vector<double>& drain);

// The card's own circuit, one instance per geometry. It runs only while it is
// the deck that the session loaded last.
class CardCircuit {
public:
    CardCircuit(Session& session, const std::filesystem::path& deck, const std::string& model, Polarity polarity,
                const std::string& card, const std::vector<CardGeometry>& geometries, double temperature,
                const std::vector<double>& drain);

    void alter(const Level3Card& card);

    // drain current magnitudes, [sweep][geometry][drain value]
    std::vector<std::vector<std::vector<double>>> currents(const std::vector<CardSweep>& sweeps);

    // no value when a sweep did not converge within the circuit's iteration counts
    std::optional<std::vector<std::vector<std::vector<double>>>> converged_currents(const std::vector<CardSweep>& sweeps);

    // One ac analysis at 1 MHz with V_SB = 0: C_gg and C_dg with the gate
    // excited, C_gd and C_dd with the drain excited. Magnitudes in V.
    std::vector<CardCapacitance> capacitances(const std::vector<double>& gate, double drain, bool drain_excited);

    std::size_t drain_points() const { return drain_.size(); }

private:
    void require_current() const;

    Session& session_;
    std::filesystem::path deck_;
    std::string model_;
    Polarity polarity_;
    std::size_t geometries_;
    double temperature_;
    std::vector<double> drain_;
};

// an ngspice line that says an operating point or sweep point did not converge
bool is_convergence_failure(const std::string& line);

}
