#include "findings.h"
#include "csv.h"
#include "error.h"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace uvt {

namespace {

const std::vector<std::string> columns = {
    "kit", "class", "width", "length", "corner", "role", "temperature", "finding", "detail", "value_mv", "limit_mv",
};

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
            throw InputError("class " + row.device_class + " W=" + csv_value(row.width) + " L=" + csv_value(row.length) +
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
    write_whole_file(file, [&](std::ostream& out) {
        out << csv_header(columns);
        for (const auto& f : findings) {
            out << f.kit << ',' << f.device_class << ',' << csv_value(f.width) << ',' << csv_value(f.length) << ','
                << f.corner << ',' << f.role << ',' << csv_value(f.temperature) << ',' << f.finding << ','
                << quote_csv(f.detail) << ',' << csv_value(f.value_mv, 5) << ',' << csv_value(f.limit_mv) << '\n';
        }
    });
}

std::vector<Finding> read_findings(const fs::path& file)
{
    std::ifstream in(file);
    if (!in)
        throw InputError("cannot read the findings file " + file.string());
    read_csv_header(in, file, columns, "findings");

    std::string line;
    std::vector<Finding> findings;
    int number_line = 1;
    while (std::getline(in, line)) {
        ++number_line;
        auto f = split_csv(line);
        if (f.size() != columns.size())
            throw InputError(file.string() + ":" + std::to_string(number_line) + ": " + std::to_string(f.size()) +
                             " fields, not " + std::to_string(columns.size()));
        auto value = [&](std::size_t k) { return csv_number(f[k], file, number_line, columns[k]); };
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
