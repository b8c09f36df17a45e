#pragma once

#include "extract/linear_regression.h"
#include "extract/maximum_gm.h"
#include "extract/two_current.h"

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace uvt {

// Trend terms of one device, from magnitudes. DIBL and body slopes are
// positive when |V_TH| falls with V_DS and rises with V_SB.
struct DeviceTrends {
    double dibl = 0;
    double dibl_error = 0;
    double dibl_current = 0;
    double dibl_vth = 0;
    double body = 0;
    double body_error = 0;
    double body_vth = 0;
    double lambda = 0;
    double theta = 0;
    double theta_threshold = 0;
    double theta_fit_error = 0;
    double model_error = 0;
};

// one device at one corner and temperature
struct DeviceRow {
    std::string kit;
    std::string device_class;
    std::string polarity;
    double width = 0;
    double length = 0;
    std::string sets;
    std::string corner;
    std::string role;
    double temperature = 0;
};

// The three methods and the trend terms of one device. Voltages in the
// record are magnitudes; the CSV gives p-channel V_GS, vth and V_T negative.
struct ResultRow : DeviceRow {
    bool ok = false;
    std::string reason;
    TwoCurrentResult two_current;
    RegressionResult regression;
    MaximumGmResult maximum_gm;
    DeviceTrends trends;
};

// One rung of the V_ex2 ladder for one device. A rung whose V_GS2 would
// pass the class's rated supply has the status not_run.
struct LadderRow : DeviceRow {
    double excess_target = 0;
    std::string status;
    std::string reason;
    TwoCurrentResult two_current;
    RegressionResult regression;
};

void write_ladder(const std::filesystem::path& file, const std::vector<LadderRow>& rows);
std::vector<LadderRow> read_ladder(const std::filesystem::path& file);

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

// the rows of one kit and corner as written, against that kit and corner's rows of the file
void check_same_rows(const std::filesystem::path& file, const std::string& kit, const std::string& corner,
                     const std::vector<ResultRow>& rows);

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

// Worst abs(V_T - reference) of one method over the rows that match, bin-edge
// probes left out, as the class bounds are set over the kit file's own
// geometries. A matching row that failed is an error.
std::optional<Worst> worst_error(const std::vector<ResultRow>& rows, const std::string& device_class,
                                 const std::string& corner, const std::string& role,
                                 Method method = Method::two_current);

}
