#include "findings.h"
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
    "kit", "class", "width", "length", "corner", "role", "temperature", "finding", "detail", "value_mv", "limit_mv",
};

constexpr std::size_t column_count = sizeof(columns) / sizeof(columns[0]);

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
    for (char c : line) {
        if (c == ',') {
            fields.push_back(field);
            field.clear();
        } else {
            field += c;
        }
    }
    fields.push_back(field);
    return fields;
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

std::optional<double> diode_method_disagreement(double two_current_threshold, double regression_threshold)
{
    if (!std::isfinite(two_current_threshold) || !std::isfinite(regression_threshold))
        throw std::invalid_argument("a threshold of the disagreement rule is not finite");
    double difference = (two_current_threshold - regression_threshold) * 1e3;
    if (std::fabs(difference) > diode_method_limit_mv)
        return difference;
    return std::nullopt;
}

std::vector<Finding> method_findings(const std::vector<ResultRow>& rows)
{
    std::vector<Finding> findings;
    for (const auto& row : rows) {
        if (!row.ok)
            throw InputError("class " + row.device_class + " W=" + number(row.width) + " L=" + number(row.length) +
                             " at " + row.corner + " " + row.role + " failed, so its findings cannot be judged: " +
                             row.reason);
        auto difference = diode_method_disagreement(reported_threshold(row, Method::two_current),
                                                    reported_threshold(row, Method::linear_regression));
        if (!difference)
            continue;
        Finding finding;
        finding.kit = row.kit;
        finding.device_class = row.device_class;
        finding.width = row.width;
        finding.length = row.length;
        finding.corner = row.corner;
        finding.role = row.role;
        finding.temperature = row.temperature;
        finding.finding = "method_disagreement";
        finding.detail = "two-current less linear regression";
        finding.value_mv = *difference;
        finding.limit_mv = diode_method_limit_mv;
        findings.push_back(finding);
    }
    return findings;
}

void write_findings(const fs::path& file, const std::vector<Finding>& findings)
{
    fs::path temporary = file;
    temporary += ".partial";
    {
        std::ofstream out(temporary);
        if (!out)
            throw InputError("cannot write " + temporary.string());
        for (std::size_t k = 0; k < column_count; ++k)
            out << (k ? "," : "") << columns[k];
        out << '\n';
        for (const auto& f : findings) {
            out << f.kit << ',' << f.device_class << ',' << number(f.width) << ',' << number(f.length) << ','
                << f.corner << ',' << f.role << ',' << number(f.temperature) << ',' << f.finding << ',' << f.detail
                << ',' << number(f.value_mv, 5) << ',' << number(f.limit_mv) << '\n';
        }
        if (!out)
            throw InputError("cannot write " + temporary.string());
    }
    fs::rename(temporary, file);
}

std::vector<Finding> read_findings(const fs::path& file)
{
    std::ifstream in(file);
    if (!in)
        throw InputError("cannot read the findings file " + file.string());
    std::string line;
    if (!std::getline(in, line))
        throw InputError(file.string() + ": the findings file is empty");
    std::vector<std::string> header = split(line);
    if (header.size() != column_count)
        throw InputError(file.string() + ":1: the header has " + std::to_string(header.size()) + " columns, not " +
                         std::to_string(column_count));
    for (std::size_t k = 0; k < column_count; ++k) {
        if (header[k] != columns[k])
            throw InputError(file.string() + ":1: column " + std::to_string(k + 1) + " is '" + header[k] +
                             "', not '" + columns[k] + "'");
    }

    std::vector<Finding> findings;
    int number_line = 1;
    while (std::getline(in, line)) {
        ++number_line;
        auto f = split(line);
        if (f.size() != column_count)
            throw InputError(file.string() + ":" + std::to_string(number_line) + ": " + std::to_string(f.size()) +
                             " fields, not " + std::to_string(column_count));
        auto value = [&](std::size_t k) { return parse_number(f[k], file, number_line, columns[k]); };
        Finding finding;
        finding.kit = f[0];
        finding.device_class = f[1];
        finding.width = value(2);
        finding.length = value(3);
        finding.corner = f[4];
        finding.role = f[5];
        finding.temperature = value(6);
        finding.finding = f[7];
        finding.detail = f[8];
        finding.value_mv = value(9);
        finding.limit_mv = value(10);
        if (finding.finding != "method_disagreement")
            throw InputError(file.string() + ":" + std::to_string(number_line) + ": unknown finding '" + f[7] + "'");
        findings.push_back(finding);
    }
    return findings;
}

}
