#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace uvt {

using Fields = std::map<std::string, std::string>;

// Replaces every {name} in the text. A placeholder without a field, or a
// field that the text does not use, is an error naming the template.
std::string fill_template(const std::string& text, const Fields& fields, const std::string& template_name);

std::string read_template(const std::string& name);

// the command lines of a filled analysis template, without comments and blank lines
std::vector<std::string> command_lines(const std::string& text);

std::filesystem::path decks_folder();

// a SPICE number with its scale suffix; NaN when it does not parse
double parse_spice_number(const std::string& text);

}
