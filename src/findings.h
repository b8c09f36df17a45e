#pragma once

#include "results.h"

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace uvt {

// the two diode methods share the bias window, so they may differ by no more than this (R10)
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

// every finding of the rows; a failed row is an error
std::vector<Finding> method_findings(const std::vector<ResultRow>& rows);

void write_findings(const std::filesystem::path& file, const std::vector<Finding>& findings);
std::vector<Finding> read_findings(const std::filesystem::path& file);

}
