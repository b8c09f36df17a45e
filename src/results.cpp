#include "results.h"
#include "error.h"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace uvt {

namespace {

const char* columns[] = {
    "kit", "class", "polarity", "width", "length", "sets", "corner", "role", "temperature", "status", "n",
    "id1", "id2", "vgs2_target", "vgs1", "vgs2", "landing_mv", "vth1", "vth2", "vex1", "vex2", "vt",
    "vth_mean", "error_mv", "reason",
};

std::string number(double value, int digits = 7)
{
    std::ostringstream out;
    out << std::setprecision(digits) << value;
    return out.str();
}

std::vector<std::string> split(const std::string& line)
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

std::string quote(const std::string& text)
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

double parse_number(const std::string& text, const fs::path& file, int line, const std::string& column)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end || !std::isfinite(value))
        throw InputError(file.string() + ":" + std::to_string(line) + ": column " + column + " holds '" + text +
                         "', not a number");
    return value;
}

}

double polarity_sign(const ResultRow& row)
{
    return row.polarity == "p" ? -1 : 1;
}

double reported_threshold(const ResultRow& row)
{
    return polarity_sign(row) * row.two_current.threshold;
}

double reported_mean_vth(const ResultRow& row)
{
    return polarity_sign(row) * row.two_current.mean_vth;
}

double signed_error_mv(const ResultRow& row)
{
    return (reported_threshold(row) - reported_mean_vth(row)) * 1e3;
}

void write_results(const fs::path& file, const std::vector<ResultRow>& rows)
{
    fs::path temporary = file;
    temporary += ".partial";
    {
        std::ofstream out(temporary);
        if (!out)
            throw InputError("cannot write " + temporary.string());
        bool first = true;
        for (const char* column : columns) {
            out << (first ? "" : ",") << column;
            first = false;
        }
        out << '\n';
        for (const auto& row : rows) {
            double sign = polarity_sign(row);
            const auto& t = row.two_current;
            out << row.kit << ',' << row.device_class << ',' << row.polarity << ',' << number(row.width) << ','
                << number(row.length) << ',' << quote(row.sets) << ',' << row.corner << ',' << row.role << ','
                << number(row.temperature) << ',' << (row.ok ? "ok" : "failed") << ',';
            if (row.ok) {
                out << number(t.ratio) << ',' << number(t.low_current) << ',' << number(t.high_current) << ','
                    << number(sign * t.target_gate_voltage) << ',' << number(sign * t.low_gate_voltage) << ','
                    << number(sign * t.high_gate_voltage) << ',' << number(t.landing * 1e3, 4) << ','
                    << number(sign * t.low_vth) << ',' << number(sign * t.high_vth) << ',' << number(t.low_excess)
                    << ',' << number(t.high_excess) << ',' << number(reported_threshold(row)) << ','
                    << number(reported_mean_vth(row)) << ',' << number(signed_error_mv(row), 5) << ',';
            } else {
                out << ",,,,,,,,,,,,,,";
            }
            out << quote(row.reason) << '\n';
        }
        if (!out)
            throw InputError("cannot write " + temporary.string());
    }
    fs::rename(temporary, file);
}

std::vector<ResultRow> read_results(const fs::path& file)
{
    std::ifstream in(file);
    if (!in)
        throw InputError("cannot read the results file " + file.string());
    std::string line;
    if (!std::getline(in, line))
        throw InputError(file.string() + ": the results file is empty");
    std::vector<std::string> header = split(line);
    const std::size_t count = sizeof(columns) / sizeof(columns[0]);
    if (header.size() != count)
        throw InputError(file.string() + ":1: the header has " + std::to_string(header.size()) +
                         " columns, not " + std::to_string(count));
    for (std::size_t k = 0; k < count; ++k) {
        if (header[k] != columns[k])
            throw InputError(file.string() + ":1: column " + std::to_string(k + 1) + " is '" + header[k] +
                             "', not '" + columns[k] + "'");
    }

    std::vector<ResultRow> rows;
    int number_line = 1;
    while (std::getline(in, line)) {
        ++number_line;
        std::vector<std::string> f = split(line);
        if (f.size() != count)
            throw InputError(file.string() + ":" + std::to_string(number_line) + ": " + std::to_string(f.size()) +
                             " fields, not " + std::to_string(count));
        auto value = [&](std::size_t k) { return parse_number(f[k], file, number_line, columns[k]); };
        ResultRow row;
        row.kit = f[0];
        row.device_class = f[1];
        row.polarity = f[2];
        if (row.polarity != "n" && row.polarity != "p")
            throw InputError(file.string() + ":" + std::to_string(number_line) + ": polarity '" + f[2] +
                             "' is neither n nor p");
        row.width = value(3);
        row.length = value(4);
        row.sets = f[5];
        row.corner = f[6];
        row.role = f[7];
        row.temperature = value(8);
        if (f[9] != "ok" && f[9] != "failed")
            throw InputError(file.string() + ":" + std::to_string(number_line) + ": status '" + f[9] +
                             "' is neither ok nor failed");
        row.ok = f[9] == "ok";
        row.reason = f[24];
        if (row.ok) {
            double sign = polarity_sign(row);
            auto& t = row.two_current;
            t.ratio = value(10);
            t.low_current = value(11);
            t.high_current = value(12);
            t.target_gate_voltage = sign * value(13);
            t.low_gate_voltage = sign * value(14);
            t.high_gate_voltage = sign * value(15);
            t.landing = value(16) * 1e-3;
            t.low_vth = sign * value(17);
            t.high_vth = sign * value(18);
            t.low_excess = value(19);
            t.high_excess = value(20);
            t.threshold = sign * value(21);
            t.mean_vth = sign * value(22);
            t.error = t.threshold - t.mean_vth;
        }
        rows.push_back(row);
    }
    return rows;
}

std::size_t worst_index(const std::vector<double>& values)
{
    if (values.empty())
        throw std::invalid_argument("no values to take the worst of");
    std::size_t worst = 0;
    for (std::size_t k = 0; k < values.size(); ++k) {
        if (!std::isfinite(values[k]))
            throw std::invalid_argument("value " + std::to_string(k) + " is not finite");
        if (std::fabs(values[k]) > std::fabs(values[worst]))
            worst = k;
    }
    return worst;
}

std::optional<Worst> worst_error(const std::vector<ResultRow>& rows, const std::string& device_class,
                                 const std::string& corner, const std::string& role)
{
    std::vector<std::size_t> matching;
    std::vector<double> errors;
    for (std::size_t k = 0; k < rows.size(); ++k) {
        const auto& row = rows[k];
        if (row.device_class != device_class || (!corner.empty() && row.corner != corner) ||
            (!role.empty() && row.role != role))
            continue;
        if (!row.ok)
            throw InputError("class " + device_class + " W=" + number(row.width) + " L=" + number(row.length) +
                             " at " + row.corner + " " + row.role + " failed: " + row.reason);
        matching.push_back(k);
        errors.push_back(signed_error_mv(row));
    }
    if (matching.empty())
        return std::nullopt;
    std::size_t worst = worst_index(errors);
    return Worst{matching[worst], errors[worst]};
}

}
