#pragma once

#include "card/cards.h"
#include "extract/results.h"
#include "extract/thresholds.h"
#include "spice/analyses.h"
#include "spice/kit_circuit.h"
#include "trend/device_trends.h"

#include <filesystem>
#include <vector>

namespace uvt {

// the classes that get level-3 cards, of those whose kit file names an oxide-thickness parameter
enum class CardClasses { none, cell_classes, all };

// drain steps of the card output sweeps, coarsest first
constexpr double card_sweep_steps[] = {0.05, 0.01, 0.005};

// figures at the Liberty temperature that the cards start from
struct CardInputs {
    std::vector<ResultRow> rows;
    std::vector<MaximumGmResult> maximum;
    std::vector<DeviceTrends> trends;
    std::vector<Series> body;
    Failures failures;
};

// class and cell cards, with their files and tables, and the model-form floor of each cell card when asked
std::vector<CardResult> fit_cards(Analyses& analyses, Session& session, const Kit& kit, const Corner& corner,
                                  const KitCircuit& circuit, const CardInputs& in, CardClasses chosen, bool floors,
                                  const std::filesystem::path& folder, const ProgressLine& progress,
                                  std::vector<CardJob>& jobs);

}
