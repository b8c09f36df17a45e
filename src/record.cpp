#include "record.h"
#include "digest.h"
#include "error.h"
#include "csv.h"
#include "text.h"

#include <algorithm>
#include <charconv>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;

namespace uvt {

const char* const checksum_file_name = "checksums.csv";

namespace {

const std::vector<std::string> record_columns = {"file", "rows", "sha256"};

fs::path checksum_file_of(const fs::path& file)
{
    return file.parent_path() / checksum_file_name;
}

bool is_count(const std::string& text, std::size_t& count)
{
    if (text.empty() || !std::all_of(text.begin(), text.end(), [](char c) { return c >= '0' && c <= '9'; }))
        return false;
    auto parsed = std::from_chars(text.data(), text.data() + text.size(), count);
    return parsed.ec == std::errc() && parsed.ptr == text.data() + text.size();
}

FileRecord record_of_text(const fs::path& file, const std::string& text)
{
    return {file.filename().string(), csv_rows(text), sha256_hex(text)};
}

std::string described(std::size_t rows, const std::string& sha256)
{
    return std::to_string(rows) + (rows == 1 ? " row" : " rows") + " and SHA-256 " + sha256;
}

std::vector<FileRecord> records_beside(const fs::path& file)
{
    const fs::path record = checksum_file_of(file);
    return fs::exists(record) ? read_records(record) : std::vector<FileRecord>();
}

void store(const fs::path& file, std::vector<FileRecord> records, const FileRecord& entry)
{
    auto same = std::find_if(records.begin(), records.end(), [&](const FileRecord& record) { return record.file == entry.file; });
    if (same == records.end())
        records.push_back(entry);
    else
        *same = entry;

    write_whole_file(checksum_file_of(file), [&](std::ostream& out) {
        out << csv_header(record_columns);
        for (const auto& record : records)
            out << quote_csv(record.file) << ',' << record.rows << ',' << record.sha256 << '\n';
    });
}

}

std::size_t csv_rows(const std::string& text)
{
    std::size_t lines = std::count(text.begin(), text.end(), '\n');
    if (!text.empty() && text.back() != '\n')
        ++lines;
    return lines > 0 ? lines - 1 : 0;
}

std::vector<FileRecord> read_records(const fs::path& record)
{
    std::ifstream in(record);
    if (!in)
        throw InputError("cannot read the checksum file " + record.string());
    read_csv_header(in, record, record_columns, "checksum");

    std::vector<FileRecord> records;
    int line_number = 1;
    for (std::string line; std::getline(in, line);) {
        ++line_number;
        const std::string at = record.string() + ":" + std::to_string(line_number) + ": ";
        auto fields = split_csv(line);
        if (fields.size() != record_columns.size())
            throw InputError(at + std::to_string(fields.size()) + " fields, not " + std::to_string(record_columns.size()));
        FileRecord entry;
        entry.file = fields[0];
        if (entry.file.empty() || entry.file.find('/') != std::string::npos || entry.file == "." || entry.file == "..")
            throw InputError(at + "column file holds '" + fields[0] + "', not the name of a file in this folder");
        if (!is_count(fields[1], entry.rows))
            throw InputError(at + "column rows holds '" + fields[1] + "', not a count");
        entry.sha256 = fields[2];
        if (!is_sha256_hex(entry.sha256))
            throw InputError(at + "column sha256 holds '" + fields[2] + "', not 64 lower-case hexadecimal digits");
        for (const auto& earlier : records) {
            if (earlier.file == entry.file)
                throw InputError(at + entry.file + " is recorded a second time");
        }
        records.push_back(entry);
    }
    return records;
}

void write_recorded_file(const fs::path& file, const std::function<void(std::ostream&)>& write)
{
    std::ostringstream text;
    write(text);
    const std::string bytes = text.str();
    auto records = records_beside(file);
    write_whole_file(file, [&](std::ostream& out) { out << bytes; });
    store(file, records, record_of_text(file, bytes));
}

std::string read_recorded_file(const fs::path& file, const std::string& what)
{
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw InputError("cannot read " + what + " " + file.string());
    std::ostringstream stream;
    stream << in.rdbuf();
    const std::string text = stream.str();

    const fs::path record = checksum_file_of(file);
    if (!fs::exists(record))
        throw InputError(file.string() + " has no record of its rows and SHA-256: " + record.string() +
                         " does not exist");
    std::vector<FileRecord> records;
    try {
        records = read_records(record);
    } catch (const InputError& error) {
        throw InputError(std::string(error.what()) + ", so " + file.string() + " cannot be checked");
    }

    const FileRecord found = record_of_text(file, text);
    auto recorded = std::find_if(records.begin(), records.end(), [&](const FileRecord& record) { return record.file == found.file; });
    if (recorded == records.end())
        throw InputError(file.string() + " has no record of its rows and SHA-256 in " + record.string());
    if (recorded->rows != found.rows || recorded->sha256 != found.sha256)
        throw InputError(file.string() + " does not match its record in " + record.string() + ": it has " +
                         described(found.rows, found.sha256) + ", and the record gives " +
                         described(recorded->rows, recorded->sha256) +
                         ". The file was cut or changed after it was written.");
    return text;
}

}
