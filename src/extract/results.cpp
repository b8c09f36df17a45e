#include "extract/results.h"
#include "csv.h"
#include "record.h"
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
    "kit", "class", "polarity", "width", "length", "sets", "corner", "role", "temperature", "status",
    "n", "id1", "id2", "vgs2_target", "vgs1", "vgs2", "landing_mv", "vth1", "vth2", "vex1", "vex2", "vt",
    "vth_mean", "error_mv",
    "lr_points", "lr_vgs_low", "lr_vgs_high", "lr_slope", "lr_vt", "lr_vth_low", "lr_vth_high", "lr_vth_mean",
    "lr_error_mv",
    "gm_vds", "gm_vgs", "gm_max", "gm_id", "gm_intercept", "gm_vt", "gm_vth", "gm_error_mv",
    "dibl", "dibl_se", "dibl_id", "dibl_vth", "body", "body_se", "body_vth", "lambda", "theta", "theta_vt",
    "theta_fit_error", "model_error_mv",
    "reason",
};

const std::size_t column_count = columns.size();
constexpr std::size_t first_measured = 10;

// the nine columns that name the device, corner and role, each followed by a comma
void write_device(std::ostream& out, const DeviceRow& row)
{
    out << row.kit << ',' << row.device_class << ',' << row.polarity << ',' << csv_value(row.width) << ','
        << csv_value(row.length) << ',' << quote_csv(row.sets) << ',' << row.corner << ',' << row.role << ','
        << csv_value(row.temperature) << ',';
}

void read_device(const std::vector<std::string>& fields, const fs::path& file, int line,
                 const std::vector<std::string>& names, DeviceRow& row)
{
    row.kit = fields[0];
    row.device_class = fields[1];
    row.polarity = fields[2];
    if (row.polarity != "n" && row.polarity != "p")
        throw InputError(file.string() + ":" + std::to_string(line) + ": polarity '" + fields[2] + "' is neither n nor p");
    row.width = csv_number(fields[3], file, line, names[3]);
    row.length = csv_number(fields[4], file, line, names[4]);
    row.sets = fields[5];
    row.corner = fields[6];
    row.role = fields[7];
    row.temperature = csv_number(fields[8], file, line, names[8]);
}

}

double polarity_sign(const ResultRow& row)
{
    return row.polarity == "p" ? -1 : 1;
}

namespace {

struct MethodText {
    const char* name;
    const char* title;
    const char* figure_prefix;
};

const MethodText& text_of(Method method)
{
    static const MethodText texts[] = {
        {"two_current", "two-current", ""},
        {"linear_regression", "linear regression", "lr_"},
        {"maximum_gm", "maximum gm", "gm_"},
    };
    auto index = static_cast<std::size_t>(method);
    if (index >= sizeof(texts) / sizeof(texts[0]))
        throw std::invalid_argument("unknown method");
    return texts[index];
}

// V_T and its reference of one method, as magnitudes
std::pair<double, double> threshold_and_reference(const ResultRow& row, Method method)
{
    switch (method) {
    case Method::two_current:
        return {row.two_current.threshold, row.two_current.mean_vth};
    case Method::linear_regression:
        return {row.regression.threshold, row.regression.mean_vth};
    case Method::maximum_gm:
        return {row.maximum_gm.threshold, row.maximum_gm.vth};
    }
    throw std::invalid_argument("unknown method");
}

}

std::string method_name(Method method)
{
    return text_of(method).name;
}

std::string method_title(Method method)
{
    return text_of(method).title;
}

std::string figure_prefix(Method method)
{
    return text_of(method).figure_prefix;
}

double reported_threshold(const ResultRow& row, Method method)
{
    return polarity_sign(row) * threshold_and_reference(row, method).first;
}

double reported_reference(const ResultRow& row, Method method)
{
    return polarity_sign(row) * threshold_and_reference(row, method).second;
}

double reported_mean_vth(const ResultRow& row)
{
    return reported_reference(row, Method::two_current);
}

double signed_error_mv(const ResultRow& row, Method method)
{
    return (reported_threshold(row, method) - reported_reference(row, method)) * 1e3;
}

namespace {

void write_result_row(std::ostream& out, const ResultRow& row)
{
    double sign = polarity_sign(row);
    const auto& measured = row.two_current;
    const auto& regression = row.regression;
    const auto& maximum = row.maximum_gm;
    write_device(out, row);
    out << (row.ok ? "ok" : "failed") << ',';
    if (row.ok) {
        out << csv_value(measured.ratio) << ',' << csv_value(measured.low_current) << ',' << csv_value(measured.high_current) << ','
            << csv_value(sign * measured.target_gate_voltage) << ',' << csv_value(sign * measured.low_gate_voltage) << ','
            << csv_value(sign * measured.high_gate_voltage) << ',' << csv_value(measured.landing * 1e3, 4) << ','
            << csv_value(sign * measured.low_vth) << ',' << csv_value(sign * measured.high_vth) << ',' << csv_value(measured.low_excess)
            << ',' << csv_value(measured.high_excess) << ',' << csv_value(reported_threshold(row)) << ','
            << csv_value(reported_mean_vth(row)) << ',' << csv_value(signed_error_mv(row), 5) << ',';
        out << regression.points << ',' << csv_value(sign * regression.low_gate_voltage) << ','
            << csv_value(sign * regression.high_gate_voltage) << ',' << csv_value(regression.slope) << ','
            << csv_value(sign * regression.threshold) << ',' << csv_value(sign * regression.low_vth) << ','
            << csv_value(sign * regression.high_vth) << ',' << csv_value(sign * regression.mean_vth) << ','
            << csv_value(signed_error_mv(row, Method::linear_regression), 5) << ',';
        out << csv_value(sign * maximum.drain_voltage) << ',' << csv_value(sign * maximum.gate_voltage) << ','
            << csv_value(maximum.transconductance) << ',' << csv_value(maximum.current) << ',' << csv_value(sign * maximum.intercept)
            << ',' << csv_value(sign * maximum.threshold) << ',' << csv_value(sign * maximum.vth) << ','
            << csv_value(signed_error_mv(row, Method::maximum_gm), 5) << ',';
        const auto& trends = row.trends;
        out << csv_value(trends.dibl) << ',' << csv_value(trends.dibl_error) << ',' << csv_value(trends.dibl_current) << ','
            << csv_value(trends.dibl_vth) << ',' << csv_value(trends.body) << ',' << csv_value(trends.body_error) << ','
            << csv_value(trends.body_vth) << ',' << csv_value(trends.lambda) << ',' << csv_value(trends.theta) << ','
            << csv_value(sign * trends.theta_threshold) << ',' << csv_value(trends.theta_fit_error, 3) << ','
            << csv_value(sign * trends.model_error * 1e3, 5) << ',';
    } else {
        out << std::string(column_count - first_measured - 1, ',');
    }
    out << quote_csv(row.reason);
}

ResultRow read_result_row(const std::vector<std::string>& fields, const fs::path& file, int number_line)
{
    if (fields.size() != column_count)
        throw InputError(file.string() + ":" + std::to_string(number_line) + ": " + std::to_string(fields.size()) +
                         " fields, not " + std::to_string(column_count));
    std::size_t next = first_measured;
    auto value = [&](std::size_t k) { return csv_number(fields[k], file, number_line, columns[k]); };
    auto take = [&]() { return value(next++); };
    ResultRow row;
    read_device(fields, file, number_line, columns, row);
    if (fields[9] != "ok" && fields[9] != "failed")
        throw InputError(file.string() + ":" + std::to_string(number_line) + ": status '" + fields[9] +
                         "' is neither ok nor failed");
    row.ok = fields[9] == "ok";
    row.reason = fields[column_count - 1];
    if (row.ok) {
        double sign = polarity_sign(row);
        auto& measured = row.two_current;
        measured.ratio = take();
        measured.low_current = take();
        measured.high_current = take();
        measured.target_gate_voltage = sign * take();
        measured.low_gate_voltage = sign * take();
        measured.high_gate_voltage = sign * take();
        measured.landing = take() * 1e-3;
        measured.low_vth = sign * take();
        measured.high_vth = sign * take();
        measured.low_excess = take();
        measured.high_excess = take();
        measured.threshold = sign * take();
        measured.mean_vth = sign * take();
        measured.error = measured.threshold - measured.mean_vth;
        ++next;

        auto& regression = row.regression;
        double points = take();
        if (points != std::floor(points) || points < 3)
            throw InputError(file.string() + ":" + std::to_string(number_line) + ": column lr_points holds '" +
                             fields[next - 1] + "', not a count of three or more");
        regression.points = static_cast<int>(points);
        regression.low_gate_voltage = sign * take();
        regression.high_gate_voltage = sign * take();
        regression.slope = take();
        regression.threshold = sign * take();
        regression.low_vth = sign * take();
        regression.high_vth = sign * take();
        regression.mean_vth = sign * take();
        regression.error = regression.threshold - regression.mean_vth;
        ++next;

        auto& maximum = row.maximum_gm;
        maximum.drain_voltage = sign * take();
        maximum.gate_voltage = sign * take();
        maximum.transconductance = take();
        maximum.current = take();
        maximum.intercept = sign * take();
        maximum.threshold = sign * take();
        maximum.vth = sign * take();
        maximum.error = maximum.threshold - maximum.vth;
        ++next;

        auto& trends = row.trends;
        trends.dibl = take();
        trends.dibl_error = take();
        trends.dibl_current = take();
        trends.dibl_vth = take();
        trends.body = take();
        trends.body_error = take();
        trends.body_vth = take();
        trends.lambda = take();
        trends.theta = take();
        trends.theta_threshold = sign * take();
        trends.theta_fit_error = take();
        trends.model_error = sign * take() * 1e-3;
    } else {
        for (std::size_t k = first_measured; k + 1 < column_count; ++k) {
            if (!fields[k].empty())
                throw InputError(file.string() + ":" + std::to_string(number_line) + ": a failed row holds '" +
                                 fields[k] + "' in column " + columns[k]);
        }
    }
    return row;
}

}

void write_results(const fs::path& file, const std::vector<ResultRow>& rows)
{
    write_recorded_file(file, [&](std::ostream& out) {
        out << csv_header(columns);
        for (const auto& row : rows) {
            write_result_row(out, row);
            out << '\n';
        }
    });
}

void check_same_rows(const fs::path& file, const std::string& kit, const std::string& corner,
                     const std::vector<ResultRow>& rows)
{
    std::istringstream in(read_recorded_file(file, "the results file"));
    read_csv_header(in, file, columns, "results");
    const std::string which = kit + "/" + corner;

    std::size_t next = 0;
    int number_line = 1;
    for (std::string line; std::getline(in, line);) {
        ++number_line;
        const std::string at = file.string() + ":" + std::to_string(number_line) + ": ";
        std::vector<std::string> recorded = split_csv(line);
        if (recorded.size() != column_count)
            throw InputError(at + std::to_string(recorded.size()) + " fields, not " + std::to_string(column_count));
        if (recorded[0] != kit || recorded[6] != corner)
            continue;
        if (next == rows.size())
            throw InputError(at + "a row of " + which + " beyond the " + std::to_string(rows.size()) +
                             " that the extraction now gives");

        // the row as the worker writes it and the run's merge writes it again
        std::ostringstream written, merged;
        write_result_row(written, rows[next++]);
        write_result_row(merged, read_result_row(split_csv(written.str()), file, number_line));
        std::vector<std::string> again = split_csv(merged.str());
        for (std::size_t k = 0; k < column_count; ++k) {
            if (again[k] != recorded[k])
                throw InputError(at + "column " + columns[k] + " holds '" + recorded[k] + "', and the extraction of " +
                                 which + " now gives '" + again[k] + "'");
        }
    }
    if (next < rows.size())
        throw InputError(file.string() + " holds " + std::to_string(next) + " rows of " + which +
                         ", and the extraction now gives " + std::to_string(rows.size()));
}

std::vector<ResultRow> read_results(const fs::path& file)
{
    std::istringstream in(read_recorded_file(file, "the results file"));
    read_csv_header(in, file, columns, "results");

    std::string line;
    std::vector<ResultRow> rows;
    int number_line = 1;
    while (std::getline(in, line)) {
        ++number_line;
        rows.push_back(read_result_row(split_csv(line), file, number_line));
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
            (!role.empty() && row.role != role) || row.sets == "probe")
            continue;
        if (!row.ok)
            throw InputError("class " + device_class + " W=" + csv_value(row.width) + " L=" + csv_value(row.length) +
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

namespace uvt {

namespace {

const std::vector<std::string> ladder_columns = {
    "kit", "class", "polarity", "width", "length", "sets", "corner", "role", "temperature", "vex2_target", "status",
    "id1", "id2", "vgs2_target", "vgs1", "vgs2", "landing_mv", "vth1", "vth2", "vex1", "vex2", "vt", "vth_mean",
    "error_mv", "lr_vgs_low", "lr_vgs_high", "lr_vt", "lr_vth_low", "lr_vth_high", "lr_error_mv", "reason",
};

constexpr std::size_t ladder_first_measured = 11;

}

void write_ladder(const fs::path& file, const std::vector<LadderRow>& rows)
{
    write_recorded_file(file, [&](std::ostream& out) {
        out << csv_header(ladder_columns);
        for (const auto& row : rows) {
            double sign = row.polarity == "p" ? -1 : 1;
            const auto& measured = row.two_current;
            const auto& regression = row.regression;
            write_device(out, row);
            out << csv_value(row.excess_target) << ',' << row.status << ',';
            if (row.status == "run") {
                out << csv_value(measured.low_current) << ',' << csv_value(measured.high_current) << ','
                    << csv_value(sign * measured.target_gate_voltage) << ',' << csv_value(sign * measured.low_gate_voltage) << ','
                    << csv_value(sign * measured.high_gate_voltage) << ',' << csv_value(measured.landing * 1e3, 4) << ','
                    << csv_value(sign * measured.low_vth) << ',' << csv_value(sign * measured.high_vth) << ','
                    << csv_value(measured.low_excess) << ',' << csv_value(measured.high_excess) << ','
                    << csv_value(sign * measured.threshold) << ',' << csv_value(sign * measured.mean_vth) << ','
                    << csv_value(sign * measured.error * 1e3, 5) << ',' << csv_value(sign * regression.low_gate_voltage) << ','
                    << csv_value(sign * regression.high_gate_voltage) << ',' << csv_value(sign * regression.threshold) << ','
                    << csv_value(sign * regression.low_vth) << ',' << csv_value(sign * regression.high_vth) << ','
                    << csv_value(sign * regression.error * 1e3, 5) << ',';
            } else {
                out << std::string(ladder_columns.size() - ladder_first_measured - 1, ',');
            }
            out << quote_csv(row.reason) << '\n';
        }
    });
}

std::vector<LadderRow> read_ladder(const fs::path& file)
{
    std::istringstream in(read_recorded_file(file, "the ladder file"));
    read_csv_header(in, file, ladder_columns, "ladder");

    std::vector<LadderRow> rows;
    int number_line = 1;
    for (std::string line; std::getline(in, line);) {
        ++number_line;
        auto fields = split_csv(line);
        auto at = [&]() { return file.string() + ":" + std::to_string(number_line) + ": "; };
        if (fields.size() != ladder_columns.size())
            throw InputError(at() + std::to_string(fields.size()) + " fields, not " +
                             std::to_string(ladder_columns.size()));
        auto value = [&](std::size_t k) { return csv_number(fields[k], file, number_line, ladder_columns[k]); };
        LadderRow row;
        read_device(fields, file, number_line, ladder_columns, row);
        row.excess_target = value(9);
        row.status = fields[10];
        if (row.status != "run" && row.status != "not_run" && row.status != "failed")
            throw InputError(at() + "status '" + fields[10] + "' is not run, not_run or failed");
        row.reason = fields.back();
        if (row.status != "run") {
            if (row.reason.empty())
                throw InputError(at() + "a rung that was not run gives no reason");
            for (std::size_t k = ladder_first_measured; k + 1 < ladder_columns.size(); ++k) {
                if (!fields[k].empty())
                    throw InputError(at() + "a rung that was not run holds '" + fields[k] + "' in column " +
                                     ladder_columns[k]);
            }
            rows.push_back(row);
            continue;
        }
        double sign = row.polarity == "p" ? -1 : 1;
        auto& measured = row.two_current;
        measured.low_current = value(11);
        measured.high_current = value(12);
        measured.target_gate_voltage = sign * value(13);
        measured.low_gate_voltage = sign * value(14);
        measured.high_gate_voltage = sign * value(15);
        measured.landing = value(16) * 1e-3;
        measured.low_vth = sign * value(17);
        measured.high_vth = sign * value(18);
        measured.low_excess = value(19);
        measured.high_excess = value(20);
        measured.threshold = sign * value(21);
        measured.mean_vth = sign * value(22);
        measured.error = measured.threshold - measured.mean_vth;
        value(23);
        value(29);
        auto& regression = row.regression;
        regression.low_gate_voltage = sign * value(24);
        regression.high_gate_voltage = sign * value(25);
        regression.threshold = sign * value(26);
        regression.low_vth = sign * value(27);
        regression.high_vth = sign * value(28);
        regression.mean_vth = 0.5 * (regression.low_vth + regression.high_vth);
        regression.error = regression.threshold - regression.mean_vth;
        rows.push_back(row);
    }
    return rows;
}

}
