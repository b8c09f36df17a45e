#pragma once

#include <cstddef>
#include <vector>

namespace uvt {

// the strong-inversion region where a card's current error is taken
constexpr double card_gate_overdrive = 0.1;
constexpr double card_least_drain_voltage = 0.05;

// the drain grid of a card, in V from the source
constexpr double card_drain_spacing = 0.05;

// V_GS values at one V_SB
struct GateValues {
    std::vector<double> values;
    std::vector<bool> check;
};

GateValues gate_values(double threshold, double end, double liberty_supply, int count);

// drain values of a card
std::vector<double> drain_values(double end, double liberty_supply);

struct CardPoint {
    std::size_t geometry = 0;
    std::size_t sweep = 0;
    std::size_t drain_index = 0;
    double body = 0;
    double gate = 0;
    double drain = 0;
    double threshold = 0;
    double kit_current = 0;
    bool check = false;
};

// worst and median relative error over the check points or the fit points
struct CardError {
    double worst = 0;
    double median = 0;
    std::size_t worst_point = 0;
    std::size_t count = 0;
};

CardError card_error(const std::vector<CardPoint>& points, const std::vector<double>& card_currents, bool check);

}
