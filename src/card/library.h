#pragma once

#include "spice/analyses.h"
#include "spice/session.h"

#include <filesystem>

namespace uvt {

// Measures every card of the folder's cards.csv again in the session, sets
// each cell card written or not, and writes the card library of each kit and
// corner with the written cards.
void check_cards(Session& session, const std::filesystem::path& folder, const ProgressLine& progress);

}
