#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

std::string lower(std::string text);
std::string join(const std::vector<std::string>& items, const std::string& separator);

// a number with this many significant digits, as a stream prints it
std::string significant(double value, int digits);

// a number with this many decimals
std::string fixed(double value, int decimals);

// the whole file; InputError naming it when it cannot be read
std::string read_text(const std::filesystem::path& file);

}
