#pragma once

#include "card/level3.h"
#include "spice/session.h"

#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

struct CardGeometry {
    double width = 0;
    double length = 0;
    std::string label;
};

// one drain sweep: V_SB and the V_GS of every geometry, magnitudes in V
struct CardSweep {
    double body = 0;
    std::vector<double> gate;
};

// the deck text of a card circuit, as CardCircuit writes it
std::string card_circuit_text(const std::string& model, Polarity polarity, const std::string& card,
                              const std::vector<CardGeometry>& geometries);

// The card's own circuit, one instance per geometry. It runs only while it is
// the deck that the session loaded last.
class CardCircuit {
public:
    CardCircuit(Session& session, const std::filesystem::path& deck, const std::string& model, Polarity polarity,
                const std::string& card, const std::vector<CardGeometry>& geometries, double temperature,
                double drain_end, double drain_step);

    void alter(const Level3Card& card);

    // drain current magnitudes, [sweep][geometry][drain point], drain points
    // from 0 to the end in steps
    std::vector<std::vector<std::vector<double>>> currents(const std::vector<CardSweep>& sweeps);

    std::size_t drain_points() const { return drain_points_; }
    double drain_step() const { return drain_step_; }

private:
    void require_current() const;

    Session& session_;
    std::filesystem::path deck_;
    std::string model_;
    Polarity polarity_;
    std::size_t geometries_;
    double temperature_;
    double drain_end_;
    double drain_step_;
    std::size_t drain_points_;
};

}
