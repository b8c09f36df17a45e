#pragma once

#include "kit/kit.h"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace uvt {

// the unit of every parameter that a card file may hold, by its name in the file, "none" where it has none
const std::map<std::string, std::string>& card_parameter_units();

// one parameter of a card file, its value as the file writes it
struct CardFileValue {
    std::string name;
    std::string unit;
    std::string text;
};

// Checks the card file against the card writer and the polarity that
// cards.csv records, then reads its parameters in file order. A parameter
// without a unit in UNITS fails, naming the file and line.
std::vector<CardFileValue> read_card_file_values(const std::filesystem::path& file, Polarity polarity,
                                                 const std::map<std::string, std::string>& units);

}
