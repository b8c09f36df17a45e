#pragma once

#include <cstddef>
#include <filesystem>
#include <functional>
#include <ostream>
#include <string>
#include <vector>

namespace uvt {

// The row count and SHA-256 of each results file stand in this file beside
// it, so that the results files themselves keep the layout they had.
extern const char* const checksum_file_name;

struct FileRecord {
    std::string file;
    std::size_t rows = 0;
    std::string sha256;
};

// lines after the header, a last line without its line end counted
std::size_t csv_rows(const std::string& text);

// InputError naming the record and line of a garbled line
std::vector<FileRecord> read_records(const std::filesystem::path& record);

// FILE through write_whole_file, then its rows and SHA-256 into the record beside it
void write_recorded_file(const std::filesystem::path& file, const std::function<void(std::ostream&)>& write);

// The text of FILE, read once and compared with its record. InputError
// "cannot read WHAT FILE" when it cannot be read, and naming the file when
// it has no record or does not match it.
std::string read_recorded_file(const std::filesystem::path& file, const std::string& what);

}
