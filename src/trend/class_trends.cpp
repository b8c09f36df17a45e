#include "trend/class_trends.h"
#include "csv.h"
#include "record.h"
#include "error.h"
#include "text.h"
#include "trend/trend.h"
#include "trend/device_trends.h"

#include <algorithm>
#include <fstream>
#include <map>
#include <sstream>
#include <tuple>

namespace fs = std::filesystem;

namespace uvt {

const std::vector<std::string> trend_names = {"dibl", "width", "rolloff", "body"};

namespace {

const std::vector<std::string> columns = {
    "kit", "class", "corner", "role", "temperature", "trend", "devices", "points", "slope", "slope_se",
    "reference_slope", "unit",
};

std::string size_text(double value)
{
    return significant(value, 6);
}

std::string device_text(const ResultRow& row)
{
    return "W=" + size_text(row.width) + " L=" + size_text(row.length);
}

ClassTrend fitted(const std::vector<const ResultRow*>& group, const std::string& set, bool by_width)
{
    std::vector<double> x, y, reference;
    for (const ResultRow* row : group) {
        x.push_back(1 / (by_width ? row->width : row->length));
        y.push_back(row->maximum_gm.threshold);
        reference.push_back(row->maximum_gm.vth);
    }
    auto fit = fit_line(x, y);
    ClassTrend trend;
    trend.trend = by_width ? "width" : "rolloff";
    trend.points = fit.points;
    trend.slope = fit.slope * 1e3;
    trend.slope_error = fit.slope_error * 1e3;
    trend.reference_slope = fit_line(x, reference).slope * 1e3;
    trend.unit = "mV um";
    const ResultRow* first = group.front();
    trend.devices = (by_width ? "L=" + size_text(first->length) : "W=" + size_text(first->width)) + ", " +
                    std::to_string(group.size()) + " " + set + "s";
    return trend;
}

}

bool in_set(const ResultRow& row, const std::string& set)
{
    std::istringstream words(row.sets);
    for (std::string word; words >> word;) {
        if (word == set)
            return true;
    }
    return false;
}

std::vector<ClassTrend> class_trends(const std::vector<ResultRow>& rows)
{
    using Key = std::tuple<std::string, std::string, std::string, std::string>;
    std::vector<Key> order;
    std::map<Key, std::vector<const ResultRow*>> groups;
    for (const auto& row : rows) {
        Key key{row.kit, row.device_class, row.corner, row.role};
        if (!groups.count(key))
            order.push_back(key);
        groups[key].push_back(&row);
    }

    std::vector<ClassTrend> trends;
    for (const auto& key : order) {
        const auto& group = groups[key];
        std::vector<const ResultRow*> lengths, widths;
        for (const ResultRow* row : group) {
            if (!row->ok)
                throw InputError("class " + row->device_class + " " + device_text(*row) + " at " + row->corner + " " +
                                 row->role + " failed, so its trends cannot be fitted: " + row->reason);
            if (in_set(*row, "length"))
                lengths.push_back(row);
            if (in_set(*row, "width"))
                widths.push_back(row);
        }
        std::string where = std::get<1>(key) + " at " + std::get<2>(key) + " " + std::get<3>(key);
        if (lengths.empty() || widths.empty())
            throw InputError("class " + where + " has no " + (lengths.empty() ? "length" : "width") +
                             " set, so its trends cannot be fitted");
        auto by_length = [](const ResultRow* first, const ResultRow* second) { return first->length < second->length; };
        const ResultRow* shortest = *std::min_element(lengths.begin(), lengths.end(), by_length);
        const ResultRow* longest = *std::max_element(lengths.begin(), lengths.end(), by_length);

        ClassTrend dibl;
        dibl.trend = "dibl";
        dibl.devices = device_text(*shortest);
        dibl.points = dibl_points;
        dibl.slope = shortest->trends.dibl * 1e3;
        dibl.slope_error = shortest->trends.dibl_error * 1e3;
        dibl.reference_slope = shortest->trends.dibl_vth * 1e3;
        dibl.unit = "mV/V";

        ClassTrend body;
        body.trend = "body";
        body.devices = device_text(*longest);
        body.points = 1 + std::size(body_fractions);
        body.slope = longest->trends.body * 1e3;
        body.slope_error = longest->trends.body_error * 1e3;
        body.reference_slope = longest->trends.body_vth * 1e3;
        body.unit = "mV/V";

        std::vector<ClassTrend> group_trends;
        try {
            group_trends = {dibl, fitted(widths, "width", true), fitted(lengths, "length", false), body};
        } catch (const ExtractionError& error) {
            throw InputError("class " + where + ": " + error.what());
        }
        for (auto& trend : group_trends) {
            trend.kit = std::get<0>(key);
            trend.device_class = std::get<1>(key);
            trend.corner = std::get<2>(key);
            trend.role = std::get<3>(key);
            trend.temperature = group.front()->temperature;
            trends.push_back(trend);
        }
    }
    return trends;
}

void write_trends(const fs::path& file, const std::vector<ClassTrend>& trends)
{
    write_recorded_file(file, [&](std::ostream& out) {
        out << csv_header(columns);
        for (const auto& trend : trends) {
            out << trend.kit << ',' << trend.device_class << ',' << trend.corner << ',' << trend.role << ','
                << csv_value(trend.temperature) << ',' << trend.trend << ',' << quote_csv(trend.devices) << ','
                << trend.points << ',' << csv_value(trend.slope, 5) << ',' << csv_value(trend.slope_error, 3) << ','
                << csv_value(trend.reference_slope, 5) << ',' << quote_csv(trend.unit) << '\n';
        }
    });
}

std::vector<ClassTrend> read_trends(const fs::path& file)
{
    std::istringstream in(read_recorded_file(file, "the trends file"));
    read_csv_header(in, file, columns, "trends");
    std::vector<ClassTrend> trends;
    int number_line = 1;
    for (std::string line; std::getline(in, line);) {
        ++number_line;
        auto fields = split_csv(line);
        std::string at = file.string() + ":" + std::to_string(number_line) + ": ";
        if (fields.size() != columns.size())
            throw InputError(at + std::to_string(fields.size()) + " fields, not " + std::to_string(columns.size()));
        auto value = [&](std::size_t k) { return csv_number(fields[k], file, number_line, columns[k]); };
        ClassTrend trend;
        trend.kit = fields[0];
        trend.device_class = fields[1];
        trend.corner = fields[2];
        trend.role = fields[3];
        trend.temperature = value(4);
        trend.trend = fields[5];
        if (std::find(trend_names.begin(), trend_names.end(), trend.trend) == trend_names.end())
            throw InputError(at + "unknown trend '" + fields[5] + "'");
        trend.devices = fields[6];
        double points = value(7);
        if (points < 1 || points != static_cast<double>(static_cast<std::size_t>(points)))
            throw InputError(at + "points holds '" + fields[7] + "', not a count");
        trend.points = static_cast<std::size_t>(points);
        trend.slope = value(8);
        trend.slope_error = value(9);
        trend.reference_slope = value(10);
        trend.unit = fields[11];
        trends.push_back(trend);
    }
    return trends;
}

}
