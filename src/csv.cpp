#include "csv.h"
#include "error.h"
#include "signals.h"

#include <cerrno>
#include <cmath>
#include <cstring>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <sstream>

namespace fs = std::filesystem;

namespace uvt {

std::vector<std::string> split_csv(const std::string& line)
{
    std::vector<std::string> fields;
    std::string field;
    bool quoted = false;
    for (std::size_t k = 0; k < line.size(); ++k) {
        char c = line[k];
        if (quoted) {
            if (c == '"' && k + 1 < line.size() && line[k + 1] == '"') {
                field += '"';
                ++k;
            } else if (c == '"') {
                quoted = false;
            } else {
                field += c;
            }
        } else if (c == '"') {
            quoted = true;
        } else if (c == ',') {
            fields.push_back(field);
            field.clear();
        } else {
            field += c;
        }
    }
    fields.push_back(field);
    return fields;
}

std::string quote_csv(const std::string& text)
{
    if (text.find_first_of(",\"\n") == std::string::npos)
        return text;
    std::string result = "\"";
    for (char c : text) {
        if (c == '"')
            result += '"';
        result += c == '\n' ? ' ' : c;
    }
    return result + "\"";
}

std::string csv_value(double value, int digits)
{
    std::ostringstream out;
    out << std::setprecision(digits) << value;
    return out.str();
}

double csv_number(const std::string& text, const fs::path& file, int line, const std::string& column)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end || !std::isfinite(value))
        throw InputError(file.string() + ":" + std::to_string(line) + ": column " + column + " holds '" + text +
                         "', not a number");
    return value;
}

void read_csv_header(std::istream& in, const fs::path& file, const std::vector<std::string>& columns,
                     const std::string& what)
{
    std::string line;
    if (!std::getline(in, line))
        throw InputError(file.string() + ": the " + what + " file is empty");
    std::vector<std::string> header = split_csv(line);
    if (header.size() != columns.size())
        throw InputError(file.string() + ":1: the header has " + std::to_string(header.size()) + " columns, not " +
                         std::to_string(columns.size()));
    for (std::size_t k = 0; k < columns.size(); ++k) {
        if (header[k] != columns[k])
            throw InputError(file.string() + ":1: column " + std::to_string(k + 1) + " is '" + header[k] +
                             "', not '" + columns[k] + "'");
    }
}

std::string csv_header(const std::vector<std::string>& columns)
{
    std::string line;
    for (std::size_t k = 0; k < columns.size(); ++k)
        line += (k ? "," : "") + columns[k];
    return line + "\n";
}

void write_whole_file(const fs::path& file, const std::function<void(std::ostream&)>& write)
{
    fs::path temporary = file;
    temporary += ".partial";
    TemporaryFileGuard guard(temporary);
    auto fail = [&](const std::string& reason) {
        std::error_code ignored;
        fs::remove(temporary, ignored);
        return InputError("cannot write " + temporary.string() + ": " + reason);
    };

    // the stream leaves errno as the system call that failed set it
    errno = 0;
    try {
        std::ofstream out(temporary);
        if (!out)
            throw fail(errno ? std::strerror(errno) : "the system gives no reason");
        write(out);
        out.close();
        if (!out)
            throw fail(errno ? std::strerror(errno) : "the system gives no reason");
    } catch (...) {
        std::error_code ignored;
        fs::remove(temporary, ignored);
        throw;
    }

    std::error_code error;
    fs::rename(temporary, file, error);
    if (error)
        throw fail("the rename to " + file.string() + " failed: " + error.message());
}

}
