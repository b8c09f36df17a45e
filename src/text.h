#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace uvt {

std::string lower(std::string text);
std::string join(const std::vector<std::string>& items, const std::string& separator);

// the words of a line, split at blanks
std::vector<std::string> split_words(const std::string& line);

// a number with this many significant digits, as a stream prints it
std::string significant(double value, int digits);

// a number with this many decimals
std::string fixed(double value, int decimals);

// the whole file; InputError naming it when it cannot be read
std::string read_text(const std::filesystem::path& file);

using Fields = std::map<std::string, std::string>;

// Replaces every {name} in the text. A placeholder without a field, or a
// field that the text does not use, is an error naming the template.
std::string fill_template(const std::string& text, const Fields& fields, const std::string& template_name);

// a SPICE number with its scale suffix; NaN when it does not parse
double parse_spice_number(const std::string& text);

}
