#pragma once

#include "kit/kit.h"
#include "extract/results.h"

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace uvt {

constexpr double diode_method_limit_mv = 25;

struct Finding {
    std::string kit;
    std::string device_class;
    double width = 0;
    double length = 0;
    std::string corner;
    std::string role;
    double temperature = 0;
    std::string finding;
    std::string detail;
    double value_mv = 0;
    double limit_mv = 0;
};

// V_T(two-current) - V_T(linear regression) in mV when the two differ by
// more than the limit, and no value otherwise
std::optional<double> diode_method_disagreement(double two_current_threshold, double regression_threshold);

// V_T(two-current) - V_TH(maximum gm, moved) in mV when the two differ by
// more than the class's limit, and no value otherwise
std::optional<double> maximum_gm_disagreement(double two_current_threshold, double moved_threshold, double limit_mv);

// maximum-gm V_TH moved from its V_DS to the diode's mean V_DS by the device's own DIBL, as a magnitude
double moved_maximum_gm(const ResultRow& row);

// both method rules over the rows of one kit; a failed row is an error
std::vector<Finding> method_findings(const Kit& kit, const std::vector<ResultRow>& rows);

// steps at the probed bin edges
std::vector<Finding> bin_jump_findings(const Kit& kit, const std::vector<ResultRow>& rows);

struct Ranked {
    std::string corner;
    double value = 0;
};

// corner names by rising value; equal values keep the order given
std::vector<std::string> ascending(const std::vector<Ranked>& values);

// The largest reversal in mV between the order of abs(V_TH) and the order of
// delay, both over the same corners, or no value when the orders agree.
std::optional<double> ordering_reversal_mv(const std::vector<Ranked>& thresholds, const std::vector<Ranked>& delays);

// mean shipped cell_rise and cell_fall delay in seconds, by Liberty file and cell
using ShippedDelays = std::map<std::pair<std::filesystem::path, std::string>, double>;

// shipped delays, each file once
ShippedDelays read_shipped_delays(const std::vector<Kit>& kits, const std::vector<std::string>& corners);

// Ranks abs(V_TH) at 25 C against the shipped delay. A class that no cell
// uses, and a geometry without a row at every corner and temperature, get no row.
std::vector<Finding> corner_ordering_findings(const Kit& kit, const std::vector<ResultRow>& rows,
                                              const ShippedDelays& shipped);

// every finding of one kit's rows
std::vector<Finding> device_findings(const Kit& kit, const std::vector<ResultRow>& rows,
                                     const ShippedDelays& shipped);

// names a finding may carry
extern const std::vector<std::string> finding_names;

void write_findings(const std::filesystem::path& file, const std::vector<Finding>& findings);
std::vector<Finding> read_findings(const std::filesystem::path& file);

}
