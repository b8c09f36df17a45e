#pragma once

#include "card/cards.h"
#include "spice/analyses.h"
#include "spice/session.h"

#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

// file name of a kit's card library in cards/
std::string card_library_name(const std::string& kit);

// Writes the card library of each kit with cell cards among the rows, one
// .lib section for each corner in the order of the rows. A section holds the
// written cards of its corner and names the cards that are not written.
void write_card_libraries(const std::filesystem::path& folder, const std::vector<CardRow>& rows);

// Measures every card of the folder's cards.csv again in the session, sets
// each cell card written or not, and writes the card libraries.
void check_cards(Session& session, const std::filesystem::path& folder, const ProgressLine& progress);

}
