#pragma once

#include <filesystem>

namespace uvt {

int list_kits();

int check_cache_folder(const std::filesystem::path& folder);

// Measures every card of a run or bench folder again in this process's
// session, sets each cell card written or not, and writes the card libraries.
int check_card_folder(const std::filesystem::path& run);

}
