#pragma once

#include "extract/two_current.h"

#include <cstddef>
#include <optional>
#include <vector>

namespace uvt {

struct LineFit {
    double slope = 0;
    double intercept = 0;
    double slope_error = 0;      // standard error of the slope
    double intercept_error = 0;  // standard error of the intercept
    std::size_t points = 0;
};

// least-squares line with standard errors
LineFit fit_line(const std::vector<double>& x, const std::vector<double>& y);

// in A, per square of W/L
constexpr double dibl_current_per_square = 100e-9;

// V_GS at a constant current
double constant_current_voltage(const std::vector<double>& gate_voltage, const std::vector<double>& drain_current,
                                double target);

// y at x = at by linear interpolation on rising x; ExtractionError outside the points
double interpolate_linear(const std::vector<double>& x, const std::vector<double>& y, double at);

struct DiblResult {
    LineFit fit;      // V_TH against V_DS
    double dibl = 0;  // -slope in V/V, positive when V_TH falls as V_DS rises
};

DiblResult dibl_fit(const std::vector<double>& drain_voltage, const std::vector<double>& threshold);

// V_TH moved along its DIBL
double moved_threshold(double threshold, double dibl, double from_drain_voltage, double to_drain_voltage);

// a probe inside one bin near a model-bin edge
struct EdgeProbe {
    double distance = 0;   // from the edge, positive, in any length unit
    double threshold = 0;  // V_TH in V
};

// V_TH at the edge by the line through the two probes of one side
double edge_threshold(const EdgeProbe& near, const EdgeProbe& far);

// the two sides of a bin edge, each extrapolated to it, may differ by less than this
constexpr double bin_jump_limit_mv = 1;

// upper-side less lower-side edge value in mV, when its magnitude is at or
// above the limit, and no value otherwise
std::optional<double> bin_jump_mv(double lower_edge_threshold, double upper_edge_threshold);

}
