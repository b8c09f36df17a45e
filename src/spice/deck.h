#pragma once

#include "text.h"

#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

// a netlist template, decks/NAME.sp
std::string read_template(const std::string& name);

// an ngspice command script, decks/commands/NAME.cmd
std::filesystem::path command_script_file(const std::string& name);
std::string read_command_script(const std::string& name);

// the command lines of a filled command script, without comments and blank lines
std::vector<std::string> command_lines(const std::string& text);

std::filesystem::path decks_folder();

}
