#pragma once

#include "text.h"

#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

std::string read_template(const std::string& name);

// the command lines of a filled analysis template, without comments and blank lines
std::vector<std::string> command_lines(const std::string& text);

std::filesystem::path decks_folder();

}
