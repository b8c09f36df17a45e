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
    "kit", "class", "polarity", "width", "length", "sets", "corner", "role", "temperature", "status",
    "n", "id1", "id2", "vgs2_target", "vgs1", "vgs2", "landing_mv", "vth1", "vth2", "vex1", "vex2", "vt",
    "vth_mean", "error_mv",
    "lr_points", "lr_vgs_low", "lr_vgs_high", "lr_slope", "lr_vt", "lr_vth_low", "lr_vth_high", "lr_vth_mean",
    "lr_error_mv",
    "gm_vds", "gm_vgs", "gm_max", "gm_id", "gm_intercept", "gm_vt", "gm_vth", "gm_error_mv",
    "reason",
};

constexpr std::size_t column_count = sizeof(columns) / sizeof(columns[0]);
constexpr std::size_t first_measured = 10;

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

std::string method_name(Method method)
{
    switch (method) {
    case Method::two_current:
        return "two_current";
    case Method::linear_regression:
        return "linear_regression";
    case Method::maximum_gm:
        return "maximum_gm";
    }
    throw std::invalid_argument("unknown method");
}

std::string method_title(Method method)
{
    switch (method) {
    case Method::two_current:
        return "two-current";
    case Method::linear_regression:
        return "linear regression";
    case Method::maximum_gm:
        return "maximum gm";
    }
    throw std::invalid_argument("unknown method");
}

double reported_threshold(const ResultRow& row, Method method)
{
    switch (method) {
    case Method::two_current:
        return polarity_sign(row) * row.two_current.threshold;
    case Method::linear_regression:
        return polarity_sign(row) * row.regression.threshold;
    case Method::maximum_gm:
        return polarity_sign(row) * row.maximum_gm.threshold;
    }
    throw std::invalid_argument("unknown method");
}

double reported_reference(const ResultRow& row, Method method)
{
    switch (method) {
    case Method::two_current:
        return polarity_sign(row) * row.two_current.mean_vth;
    case Method::linear_regression:
        return polarity_sign(row) * row.regression.mean_vth;
    case Method::maximum_gm:
        return polarity_sign(row) * row.maximum_gm.vth;
    }
    throw std::invalid_argument("unknown method");
}

double reported_mean_vth(const ResultRow& row)
{
    return reported_reference(row, Method::two_current);
}

double signed_error_mv(const ResultRow& row, Method method)
{
    return (reported_threshold(row, method) - reported_reference(row, method)) * 1e3;
}

void write_results(const fs::path& file, const std::vector<ResultRow>& rows)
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
        for (const auto& row : rows) {
            double sign = polarity_sign(row);
            const auto& t = row.two_current;
            const auto& r = row.regression;
            const auto& g = row.maximum_gm;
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
                out << r.points << ',' << number(sign * r.low_gate_voltage) << ','
                    << number(sign * r.high_gate_voltage) << ',' << number(r.slope) << ','
                    << number(sign * r.threshold) << ',' << number(sign * r.low_vth) << ','
                    << number(sign * r.high_vth) << ',' << number(sign * r.mean_vth) << ','
                    << number(signed_error_mv(row, Method::linear_regression), 5) << ',';
                out << number(sign * g.drain_voltage) << ',' << number(sign * g.gate_voltage) << ','
                    << number(g.transconductance) << ',' << number(g.current) << ',' << number(sign * g.intercept)
                    << ',' << number(sign * g.threshold) << ',' << number(sign * g.vth) << ','
                    << number(signed_error_mv(row, Method::maximum_gm), 5) << ',';
            } else {
                out << std::string(column_count - first_measured - 1, ',');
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
    if (header.size() != column_count)
        throw InputError(file.string() + ":1: the header has " + std::to_string(header.size()) +
                         " columns, not " + std::to_string(column_count));
    for (std::size_t k = 0; k < column_count; ++k) {
        if (header[k] != columns[k])
            throw InputError(file.string() + ":1: column " + std::to_string(k + 1) + " is '" + header[k] +
                             "', not '" + columns[k] + "'");
    }

    std::vector<ResultRow> rows;
    int number_line = 1;
    while (std::getline(in, line)) {
        ++number_line;
        std::vector<std::string> f = split(line);
        if (f.size() != column_count)
            throw InputError(file.string() + ":" + std::to_string(number_line) + ": " + std::to_string(f.size()) +
                             " fields, not " + std::to_string(column_count));
        std::size_t next = first_measured;
        auto value = [&](std::size_t k) { return parse_number(f[k], file, number_line, columns[k]); };
        auto take = [&]() { return value(next++); };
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
        row.reason = f[column_count - 1];
        if (row.ok) {
            double sign = polarity_sign(row);
            auto& t = row.two_current;
            t.ratio = take();
            t.low_current = take();
            t.high_current = take();
            t.target_gate_voltage = sign * take();
            t.low_gate_voltage = sign * take();
            t.high_gate_voltage = sign * take();
            t.landing = take() * 1e-3;
            t.low_vth = sign * take();
            t.high_vth = sign * take();
            t.low_excess = take();
            t.high_excess = take();
            t.threshold = sign * take();
            t.mean_vth = sign * take();
            t.error = t.threshold - t.mean_vth;
            ++next;

            auto& r = row.regression;
            double points = take();
            if (points != std::floor(points) || points < 3)
                throw InputError(file.string() + ":" + std::to_string(number_line) + ": column lr_points holds '" +
                                 f[next - 1] + "', not a count of three or more");
            r.points = static_cast<int>(points);
            r.low_gate_voltage = sign * take();
            r.high_gate_voltage = sign * take();
            r.slope = take();
            r.threshold = sign * take();
            r.low_vth = sign * take();
            r.high_vth = sign * take();
            r.mean_vth = sign * take();
            r.error = r.threshold - r.mean_vth;
            ++next;

            auto& g = row.maximum_gm;
            g.drain_voltage = sign * take();
            g.gate_voltage = sign * take();
            g.transconductance = take();
            g.current = take();
            g.intercept = sign * take();
            g.threshold = sign * take();
            g.vth = sign * take();
            g.error = g.threshold - g.vth;
        } else {
            for (std::size_t k = first_measured; k + 1 < column_count; ++k) {
                if (!f[k].empty())
                    throw InputError(file.string() + ":" + std::to_string(number_line) + ": a failed row holds '" +
                                     f[k] + "' in column " + columns[k]);
            }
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
                                 const std::string& corner, const std::string& role, Method method)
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
        errors.push_back(signed_error_mv(row, method));
    }
    if (matching.empty())
        return std::nullopt;
    std::size_t worst = worst_index(errors);
    return Worst{matching[worst], errors[worst]};
}

}
