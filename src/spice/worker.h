#pragma once

#include "card/cards.h"
#include "spice/deck.h"
#include "kit/kit.h"
#include "report/results.h"

#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

// the classes that get level-3 cards, of those whose kit file names an oxide-thickness parameter
enum class CardClasses { none, cell_classes, all };

struct WorkerOptions {
    std::string corner;
    std::filesystem::path folder;
    double ratio = 4;
    double excess = 0.3;

    // no cache when empty
    std::filesystem::path cache;

    // bench mode: this include replaces the corner's own model line
    std::string models;
    std::string progress_prefix;
    CardClasses cards = CardClasses::all;

    // the card bench needs no V_ex2 ladder
    bool ladder = true;
};

constexpr double sweep_step = 0.005;
constexpr double room_temperature = 25;
constexpr double resistance_closed = 1e-3;
constexpr double resistance_open = 1e12;

// transfer_dibl drain voltages, evenly from the first to the class's rated supply
constexpr int dibl_points = 6;
constexpr double dibl_first_drain_voltage = 0.05;

// body template V_SB, as fractions of the class's rated supply
constexpr double body_fractions[] = {0.3, 0.6};

// drain steps of the card output sweeps, coarsest first
constexpr double card_sweep_steps[] = {0.05, 0.01, 0.005};

// the V_ex2 ladder of the reproduction, in V
constexpr double ladder_excess[] = {0.1, 0.2, 0.3, 0.4, 0.5, 0.6};

// The sweep runs to the larger of the class's rated supply and the corner's
// Liberty supply, so that the top of the corner's operating range is covered.
double sweep_end(const DeviceClass& device, const Corner& corner);

// vth as a positive magnitude by the class's sign convention; ExtractionError
// when the value does not fit an enhancement device of that polarity
double vth_magnitude(const DeviceClass& device, double value);

// the state of one fixture, as decks/instance_bias.sp sends it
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

// Fills an analysis template of decks/ (diode_transfer, diode, diode_sweep,
// transfer_lin, transfer_dibl, body, output). Every analysis sends the whole bias state first, so that
// nothing left on the shared circuit by an earlier analysis carries over.
AnalysisCommands analysis_commands(const std::string& template_name, const BiasState& state, const Fields& fields);

// Runs in this process: prepares the folder, changes into it, sets HOME and
// the kit's environment, initialises libngspice and extracts every device.
// Rows of devices whose extraction failed are returned with their reason.
// The results are written before the cards are fitted, so that a card that
// cannot be fitted loses no extraction result.
struct WorkerResults {
    std::vector<ResultRow> rows;
    std::vector<LadderRow> ladder;
    std::vector<CardResult> cards;
    std::vector<CardJob> card_jobs;
};

WorkerResults run_worker(const Kit& kit, const WorkerOptions& options);

}
