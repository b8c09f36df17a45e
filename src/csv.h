#pragma once

#include <filesystem>
#include <functional>
#include <istream>
#include <ostream>
#include <string>
#include <vector>

namespace uvt {

// fields of one line, with double quotes around a field that holds a comma
std::vector<std::string> split_csv(const std::string& line);
std::string quote_csv(const std::string& text);

// seven significant digits unless told otherwise
std::string csv_value(double value, int digits = 7);

// InputError naming the file, line and column unless the text is a finite number
double csv_number(const std::string& text, const std::filesystem::path& file, int line, const std::string& column);

// reads the first line and requires exactly these columns
void read_csv_header(std::istream& in, const std::filesystem::path& file, const std::vector<std::string>& columns,
                     const std::string& what);

std::string csv_header(const std::vector<std::string>& columns);

// writes FILE.partial and renames it, so that a reader never sees half a file
void write_whole_file(const std::filesystem::path& file, const std::function<void(std::ostream&)>& write);

}
