#pragma once

#include "extract/results.h"
#include "findings/findings.h"

#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

namespace uvt {

// worst V_T error of each method per class, corner and temperature, and the count of each finding
void print_summary(const std::vector<ResultRow>& rows, const std::vector<Finding>& findings, std::ostream& out);

// lists each failed device on standard error; true when any failed
bool report_failures(const std::vector<ResultRow>& rows, const std::string& prefix,
                     const std::filesystem::path& folder);

// Prints, from the cards.csv of a checked run folder, how many cell cards
// went into the card library and how many did not.
void print_card_summary(const std::filesystem::path& folder);

}
