#pragma once

#include "linear_regression.h"
#include "maximum_gm.h"
#include "two_current.h"

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace uvt {

// One device at one corner and temperature. Voltages in the record are
// magnitudes; the CSV gives p-channel V_GS, vth and V_T negative.
struct ResultRow {
    std::string kit;
    std::string device_class;
    std::string polarity;
    double width = 0;
    double length = 0;
    std::string sets;
    std::string corner;
    std::string role;
    double temperature = 0;
    bool ok = false;
    std::string reason;
    TwoCurrentResult two_current;
    RegressionResult regression;
    MaximumGmResult maximum_gm;
};

enum class Method { two_current, linear_regression, maximum_gm };

constexpr Method methods[] = {Method::two_current, Method::linear_regression, Method::maximum_gm};

// two_current, linear_regression, maximum_gm
std::string method_name(Method method);

// two-current, linear regression, maximum gm
std::string method_title(Method method);

// empty for two-current, whose bench figures kept the names they had before the other methods
std::string figure_prefix(Method method);

void write_results(const std::filesystem::path& file, const std::vector<ResultRow>& rows);
std::vector<ResultRow> read_results(const std::filesystem::path& file);

// +1 for n-channel rows, -1 for p-channel rows, whose V_T is reported negative
double polarity_sign(const ResultRow& row);

// V_T of the method and its reference vth, signed as reported
double reported_threshold(const ResultRow& row, Method method = Method::two_current);
double reported_reference(const ResultRow& row, Method method = Method::two_current);
double reported_mean_vth(const ResultRow& row);
double signed_error_mv(const ResultRow& row, Method method = Method::two_current);

// Index of the greatest magnitude; the first of equal magnitudes wins.
// Throws std::invalid_argument on an empty list or a value that is not finite.
std::size_t worst_index(const std::vector<double>& values);

struct Worst {
    std::size_t row = 0;
    double error_mv = 0;
};

// worst abs(V_T - reference) of one method over the rows that match; rows that failed are an error
std::optional<Worst> worst_error(const std::vector<ResultRow>& rows, const std::string& device_class,
                                 const std::string& corner, const std::string& role,
                                 Method method = Method::two_current);

}
