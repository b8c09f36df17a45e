#pragma once

#include "extract/two_current.h"
#include "kit/kit.h"
#include "spice/analyses.h"
#include "spice/cache.h"
#include "spice/kit_circuit.h"

#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

// the analyses of the kit circuit, in the worker's order
extern const std::vector<std::string> deck_analyses;

// whether the analysis needs the device's measured bias from a run
bool needs_measured_bias(const std::string& analysis);

// one analysis of a deck and its wrdata file, which holds the scale and then the vectors of the request
struct DeckData {
    std::string title;
    AnalysisRequest request;
    std::string file;
};

struct StandaloneDeck {
    KitCircuit circuit;
    std::string text;
    std::string spiceinit;
    std::vector<DeckData> data;
};

// The worker's own analysis of one device, as instance 1 of a circuit of the
// kit. measured holds the magnitudes of I_D, n I_D, V_GS1 and V_GS2 of the
// device, and may be null for an analysis that does not need them.
StandaloneDeck standalone_deck(const Kit& kit, const Corner& corner, const DeviceClass& device,
                               const Geometry& geometry, const std::string& analysis, double temperature,
                               const TwoCurrentResult* measured);

// The kit's .spiceinit with every variable expanded, the kit's environment
// ahead of the caller's. A reference to the variable that its own set line
// sets, as in setcs sourcepath = ( $sourcepath ... ), is ngspice's and stays.
std::string resolved_spiceinit(const Kit& kit);

// deck.sp and .spiceinit
void write_standalone_deck(const StandaloneDeck& deck, const std::filesystem::path& folder);

// one wrdata file as the deck in the folder wrote it, without its scale
Vectors read_deck_data(const std::filesystem::path& folder, const DeckData& data);

struct DeckOptions {
    std::string kit;
    std::string corner;
    std::string device_class;
    std::string geometry;
    std::string analysis;
    bool temperature_given = false;
    double temperature = 0;
    std::filesystem::path run;
    std::filesystem::path out;
};

int write_deck(const DeckOptions& options);

}
