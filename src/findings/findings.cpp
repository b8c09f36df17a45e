#include "findings/findings.h"
#include "csv.h"
#include "record.h"
#include "error.h"
#include "kit/liberty.h"
#include "text.h"
#include "trend/trend.h"
#include "tolerance.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace uvt {

const std::vector<std::string> finding_names = {"method_disagreement", "bin_jump", "corner_ordering"};

namespace {

Finding finding_of(const ResultRow& row)
{
    Finding finding;
    finding.kit = row.kit;
    finding.device_class = row.device_class;
    finding.width = row.width;
    finding.length = row.length;
    finding.corner = row.corner;
    finding.role = row.role;
    finding.temperature = row.temperature;
    return finding;
}

const DeviceClass& class_of(const Kit& kit, const std::string& name)
{
    for (const auto& device : kit.classes) {
        if (device.name == name)
            return device;
    }
    throw InputError("kit " + kit.name + " has no class " + name);
}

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

std::optional<double> maximum_gm_disagreement(double two_current_threshold, double moved_threshold, double limit_mv)
{
    if (!std::isfinite(two_current_threshold) || !std::isfinite(moved_threshold) || !std::isfinite(limit_mv))
        throw std::invalid_argument("a value of the maximum-gm disagreement rule is not finite");
    if (!(limit_mv > 0))
        throw std::invalid_argument("the maximum-gm disagreement limit must be above 0 mV");
    double difference = (two_current_threshold - moved_threshold) * 1e3;
    if (std::fabs(difference) > limit_mv)
        return difference;
    return std::nullopt;
}

double moved_maximum_gm(const ResultRow& row)
{
    double mean_drain = 0.5 * (row.two_current.low_gate_voltage + row.two_current.high_gate_voltage);
    return moved_threshold(row.maximum_gm.threshold, row.trends.dibl, row.maximum_gm.drain_voltage, mean_drain);
}

std::vector<Finding> method_findings(const Kit& kit, const std::vector<ResultRow>& rows)
{
    std::vector<Finding> findings;
    for (const auto& row : rows) {
        if (!row.ok)
            throw InputError("class " + row.device_class + " W=" + csv_value(row.width) + " L=" + csv_value(row.length) +
                             " at " + row.corner + " " + row.role + " failed, so its findings cannot be judged: " +
                             row.reason);
        Finding finding = finding_of(row);
        finding.finding = "method_disagreement";
        auto difference = diode_method_disagreement(reported_threshold(row, Method::two_current),
                                                    reported_threshold(row, Method::linear_regression));
        if (difference) {
            finding.detail = "two-current less linear regression";
            finding.value_mv = *difference;
            finding.limit_mv = diode_method_limit_mv;
            findings.push_back(finding);
        }
        double limit = class_of(kit, row.device_class).maximum_gm_limit_mv;
        double sign = polarity_sign(row);
        auto moved = maximum_gm_disagreement(reported_threshold(row, Method::two_current),
                                             sign * moved_maximum_gm(row), limit);
        if (moved) {
            finding.detail = "two-current less maximum gm moved by DIBL to the diode's mean V_DS";
            finding.value_mv = *moved;
            finding.limit_mv = limit;
            findings.push_back(finding);
        }
    }
    return findings;
}

std::vector<Finding> bin_jump_findings(const Kit& kit, const std::vector<ResultRow>& rows)
{
    struct Side {
        std::vector<const Geometry*> probes;
        std::string bin;
    };
    struct Edge {
        Axis axis = Axis::length;
        double edge = 0;
        double fixed = 0;
        Side lower, upper;
    };

    // corners and roles in the order the rows give them
    std::vector<std::pair<std::string, std::string>> runs;
    for (const auto& row : rows) {
        std::pair<std::string, std::string> run{row.corner, row.role};
        if (row.kit == kit.name && std::find(runs.begin(), runs.end(), run) == runs.end())
            runs.push_back(run);
    }

    std::vector<Finding> findings;
    for (const auto& device : kit.classes) {
        // the probes of each edge
        std::vector<Edge> edges;
        for (const auto& geometry : device.geometries) {
            for (const auto& probe : geometry.probes) {
                double fixed = probe.axis == Axis::length ? geometry.width : geometry.length;
                auto it = std::find_if(edges.begin(), edges.end(), [&](const Edge& candidate) {
                    return candidate.axis == probe.axis && std::fabs(candidate.edge - probe.edge) < size_tolerance &&
                           std::fabs(candidate.fixed - fixed) < size_tolerance;
                });
                if (it == edges.end()) {
                    edges.push_back({probe.axis, probe.edge, fixed, {}, {}});
                    it = edges.end() - 1;
                }
                Side& side = probe.side < 0 ? it->lower : it->upper;
                side.probes.push_back(&geometry);
                side.bin = probe.bin;
            }
        }

        for (const auto& edge : edges) {
            for (const auto& [corner, role] : runs) {
                auto threshold_at = [&](const Geometry* geometry) {
                    for (const auto& row : rows) {
                        if (row.kit == kit.name && row.device_class == device.name && row.corner == corner &&
                            row.role == role && std::fabs(row.width - geometry->width) < size_tolerance &&
                            std::fabs(row.length - geometry->length) < size_tolerance) {
                            if (!row.ok)
                                throw InputError("probe " + device.name + " W=" + csv_value(row.width) + " L=" +
                                                 csv_value(row.length) + " at " + corner + " " + role +
                                                 " failed, so its bin edge cannot be judged: " + row.reason);
                            return &row;
                        }
                    }
                    throw InputError("probe " + device.name + " W=" + csv_value(geometry->width) + " L=" +
                                     csv_value(geometry->length) + " has no result at " + corner + " " + role);
                };
                auto side_value = [&](const Side& side) {
                    if (side.probes.size() != 2)
                        throw InputError("bin edge " + csv_value(edge.edge) + " of " + device.name + " has " +
                                         std::to_string(side.probes.size()) + " probes on one side, not 2");
                    std::vector<EdgeProbe> probes;
                    for (const Geometry* geometry : side.probes) {
                        double size = edge.axis == Axis::length ? geometry->length : geometry->width;
                        probes.push_back({std::fabs(size - edge.edge), threshold_at(geometry)->maximum_gm.threshold});
                    }
                    if (probes[0].distance > probes[1].distance)
                        std::swap(probes[0], probes[1]);
                    return edge_threshold(probes[0], probes[1]);
                };
                double lower = side_value(edge.lower);
                double upper = side_value(edge.upper);
                auto step = bin_jump_mv(lower, upper);
                if (!step)
                    continue;
                const ResultRow* sample = threshold_at(edge.lower.probes.front());
                Finding finding = finding_of(*sample);
                finding.width = edge.axis == Axis::length ? edge.fixed : edge.edge;
                finding.length = edge.axis == Axis::length ? edge.edge : edge.fixed;
                finding.finding = "bin_jump";
                finding.detail = std::string(edge.axis == Axis::length ? "length" : "width") + " edge from " +
                                 edge.lower.bin + " to " + edge.upper.bin;
                finding.value_mv = *step;
                finding.limit_mv = bin_jump_limit_mv;
                findings.push_back(finding);
            }
        }
    }
    return findings;
}

std::vector<std::string> ascending(const std::vector<Ranked>& values)
{
    std::vector<Ranked> sorted = values;
    for (const auto& value : sorted) {
        if (!std::isfinite(value.value))
            throw std::invalid_argument("the value of corner " + value.corner + " is not finite");
    }
    std::stable_sort(sorted.begin(), sorted.end(),
                     [](const Ranked& first, const Ranked& second) { return first.value < second.value; });
    std::vector<std::string> names;
    for (const auto& value : sorted)
        names.push_back(value.corner);
    return names;
}

std::optional<double> ordering_reversal_mv(const std::vector<Ranked>& thresholds, const std::vector<Ranked>& delays)
{
    if (thresholds.size() != delays.size() || thresholds.size() < 2)
        throw std::invalid_argument("the ordering rule needs the same two or more corners on both sides");
    auto delay_of = [&](const std::string& corner) {
        for (const auto& delay : delays) {
            if (delay.corner == corner)
                return delay.value;
        }
        throw std::invalid_argument("corner " + corner + " has a threshold but no delay");
    };
    for (const auto& delay : delays) {
        auto matching = std::count_if(thresholds.begin(), thresholds.end(),
                                      [&](const Ranked& threshold) { return threshold.corner == delay.corner; });
        if (matching != 1)
            throw std::invalid_argument("corner " + delay.corner + " has a delay and " + std::to_string(matching) +
                                        " thresholds, not one");
    }
    ascending(delays);
    std::optional<double> worst;
    for (const auto& faster : thresholds) {
        for (const auto& slower : thresholds) {
            if (!std::isfinite(faster.value) || !std::isfinite(slower.value))
                throw std::invalid_argument("a threshold of the ordering rule is not finite");
            // a faster corner with the higher threshold
            if (delay_of(faster.corner) < delay_of(slower.corner) && faster.value > slower.value) {
                double reversal = (faster.value - slower.value) * 1e3;
                if (!worst || reversal > *worst)
                    worst = reversal;
            }
        }
    }
    return worst;
}

ShippedDelays read_shipped_delays(const std::vector<Kit>& kits, const std::vector<std::string>& corners)
{
    struct Reading {
        std::vector<std::string> cells;
        double time_unit = 0;
    };
    std::map<fs::path, Reading> files;
    for (const auto& kit : kits) {
        const auto chosen = kit.chosen_corners(corners);
        for (const auto& corner : kit.corners) {
            if (kit.cells.empty() && std::find(chosen.begin(), chosen.end(), corner.name) == chosen.end())
                continue;
            auto& reading = files[corner.liberty];
            reading.time_unit = corner.header.time_unit;
            for (const auto& cell : kit.cells) {
                if (std::find(reading.cells.begin(), reading.cells.end(), cell.name) == reading.cells.end())
                    reading.cells.push_back(cell.name);
            }
        }
    }

    ShippedDelays shipped;
    for (const auto& [file, reading] : files) {
        for (const auto& delay : read_liberty_file(file, reading.cells, reading.time_unit))
            shipped[{file, delay.cell}] = delay.mean;
    }
    return shipped;
}

std::vector<Finding> corner_ordering_findings(const Kit& kit, const std::vector<ResultRow>& rows,
                                              const ShippedDelays& shipped)
{
    std::vector<Finding> findings;
    for (const auto& cell : kit.cells) {
        // shipped delay of the cell at every corner
        std::vector<Ranked> delays;
        for (const auto& corner : kit.corners) {
            auto delay = shipped.find({corner.liberty, cell.name});
            if (delay == shipped.end())
                throw std::logic_error("the delay of cell " + cell.name + " in " + corner.liberty.string() +
                                       " was not read before the findings");
            delays.push_back({corner.name, delay->second});
        }

        for (const auto& class_name : cell.classes) {
            for (const auto& geometry : class_of(kit, class_name).geometries) {
                if (std::find(geometry.sets.begin(), geometry.sets.end(), "probe") != geometry.sets.end() &&
                    geometry.sets.size() == 1)
                    continue;
                auto row_at = [&](const std::string& corner, const std::string& role) -> const ResultRow* {
                    for (const auto& row : rows) {
                        if (row.kit == kit.name && row.device_class == class_name && row.corner == corner &&
                            row.role == role && std::fabs(row.width - geometry.width) < size_tolerance &&
                            std::fabs(row.length - geometry.length) < size_tolerance)
                            return &row;
                    }
                    return nullptr;
                };
                std::vector<Ranked> room, liberty;
                bool complete = true;
                for (const auto& corner : kit.corners) {
                    const ResultRow* at_room = row_at(corner.name, "25C");
                    const ResultRow* at_liberty = row_at(corner.name, "liberty");
                    if (!at_room || !at_liberty) {
                        complete = false;
                        break;
                    }
                    for (const ResultRow* row : {at_room, at_liberty}) {
                        if (!row->ok)
                            throw InputError("class " + class_name + " W=" + csv_value(row->width) + " L=" +
                                             csv_value(row->length) + " at " + row->corner + " " + row->role +
                                             " failed, so its corner ordering cannot be judged: " + row->reason);
                    }
                    room.push_back({corner.name, at_room->maximum_gm.threshold});
                    liberty.push_back({corner.name, at_liberty->maximum_gm.threshold});
                }
                if (!complete)
                    continue;
                auto reversal = ordering_reversal_mv(room, delays);
                if (!reversal)
                    continue;
                auto listed = [](const std::vector<Ranked>& values, double scale, int decimals) {
                    std::vector<std::string> parts;
                    for (const auto& name : ascending(values)) {
                        for (const auto& value : values) {
                            if (value.corner == name)
                                parts.push_back(name + " " + fixed(value.value * scale, decimals));
                        }
                    }
                    return join(parts, " < ");
                };
                Finding finding;
                finding.kit = kit.name;
                finding.device_class = class_name;
                finding.width = geometry.width;
                finding.length = geometry.length;
                finding.corner = "all";
                finding.role = "25C";
                finding.temperature = room_temperature;
                finding.finding = "corner_ordering";
                finding.detail = "abs(V_TH) by maximum gm at 25 C " + listed(room, 1e3, 1) +
                                 " mV, at the Liberty temperature " + listed(liberty, 1e3, 1) + " mV, " + cell.name +
                                 " mean delay " + listed(delays, 1e12, 1) + " ps";
                finding.value_mv = *reversal;
                finding.limit_mv = 0;
                findings.push_back(finding);
            }
        }
    }
    return findings;
}

std::vector<Finding> device_findings(const Kit& kit, const std::vector<ResultRow>& rows,
                                     const ShippedDelays& shipped)
{
    std::vector<ResultRow> own;
    for (const auto& row : rows) {
        if (row.kit == kit.name)
            own.push_back(row);
    }
    auto findings = method_findings(kit, own);
    for (auto part : {bin_jump_findings(kit, own), corner_ordering_findings(kit, own, shipped)})
        findings.insert(findings.end(), part.begin(), part.end());
    return findings;
}

void write_findings(const fs::path& file, const std::vector<Finding>& findings)
{
    write_recorded_file(file, [&](std::ostream& out) {
        out << csv_header(columns);
        for (const auto& finding : findings) {
            out << finding.kit << ',' << finding.device_class << ',' << csv_value(finding.width) << ','
                << csv_value(finding.length) << ',' << finding.corner << ',' << finding.role << ','
                << csv_value(finding.temperature) << ',' << finding.finding << ',' << quote_csv(finding.detail) << ','
                << csv_value(finding.value_mv, 5) << ',' << csv_value(finding.limit_mv) << '\n';
        }
    });
}

std::vector<Finding> read_findings(const fs::path& file)
{
    std::istringstream in(read_recorded_file(file, "the findings file"));
    read_csv_header(in, file, columns, "findings");

    std::string line;
    std::vector<Finding> findings;
    int number_line = 1;
    while (std::getline(in, line)) {
        ++number_line;
        auto fields = split_csv(line);
        if (fields.size() != columns.size())
            throw InputError(file.string() + ":" + std::to_string(number_line) + ": " + std::to_string(fields.size()) +
                             " fields, not " + std::to_string(columns.size()));
        auto value = [&](std::size_t k) { return csv_number(fields[k], file, number_line, columns[k]); };
        Finding finding;
        finding.kit = fields[0];
        finding.device_class = fields[1];
        finding.width = value(2);
        finding.length = value(3);
        finding.corner = fields[4];
        finding.role = fields[5];
        finding.temperature = value(6);
        finding.finding = fields[7];
        finding.detail = fields[8];
        finding.value_mv = value(9);
        finding.limit_mv = value(10);
        if (std::find(finding_names.begin(), finding_names.end(), finding.finding) == finding_names.end())
            throw InputError(file.string() + ":" + std::to_string(number_line) + ": unknown finding '" + fields[7] +
                             "'");
        findings.push_back(finding);
    }
    return findings;
}

}
