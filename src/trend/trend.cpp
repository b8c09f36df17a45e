#include "trend/trend.h"

#include <cmath>
#include <sstream>
#include <stdexcept>

namespace uvt {

namespace {

LineFit fit_named_line(const std::vector<double>& x, const std::vector<double>& y, const std::string& name)
{
    const std::size_t count = x.size();
    if (count < 3 || y.size() != count)
        throw ExtractionError(name + " has " + std::to_string(count) + " x and " + std::to_string(y.size()) +
                              " y values, and needs at least three of each");

    double mean_x = 0, mean_y = 0;
    for (std::size_t k = 0; k < count; ++k) {
        if (!std::isfinite(x[k]) || !std::isfinite(y[k])) {
            std::ostringstream out;
            out << "point " << k + 1 << " of " << name << " is not finite (x " << x[k] << ", y " << y[k] << ")";
            throw ExtractionError(out.str());
        }
        mean_x += x[k];
        mean_y += y[k];
    }
    mean_x /= count;
    mean_y /= count;

    // centred sums
    double spread = 0, covariance = 0;
    for (std::size_t k = 0; k < count; ++k) {
        spread += (x[k] - mean_x) * (x[k] - mean_x);
        covariance += (x[k] - mean_x) * (y[k] - mean_y);
    }
    if (!(spread > 0)) {
        std::ostringstream out;
        out << "all " << count << " x values of " << name << " equal " << x.front();
        throw ExtractionError(out.str());
    }

    LineFit fit;
    fit.points = count;
    fit.slope = covariance / spread;
    fit.intercept = mean_y - fit.slope * mean_x;

    // standard errors
    double residual_squares = 0;
    for (std::size_t k = 0; k < count; ++k) {
        double residual = y[k] - fit.intercept - fit.slope * x[k];
        residual_squares += residual * residual;
    }
    double variance = residual_squares / (count - 2);
    fit.slope_error = std::sqrt(variance / spread);
    fit.intercept_error = std::sqrt(variance * (1.0 / count + mean_x * mean_x / spread));
    return fit;
}

}

LineFit fit_line(const std::vector<double>& x, const std::vector<double>& y)
{
    return fit_named_line(x, y, "the line fit");
}

double constant_current_voltage(const std::vector<double>& gate_voltage, const std::vector<double>& drain_current,
                                double target)
{
    const std::size_t count = gate_voltage.size();
    if (count < 2 || drain_current.size() != count)
        throw ExtractionError("the constant-current sweep has " + std::to_string(count) + " V_GS and " +
                              std::to_string(drain_current.size()) + " I_D values, and needs at least two of each");
    if (!(target > 0)) {
        std::ostringstream out;
        out << "the constant-current target " << target << " A is not above 0";
        throw ExtractionError(out.str());
    }
    for (std::size_t k = 0; k < count; ++k) {
        if (!std::isfinite(gate_voltage[k]) || !std::isfinite(drain_current[k])) {
            std::ostringstream out;
            out << "point " << k + 1 << " of the constant-current sweep is not finite (V_GS " << gate_voltage[k]
                << " V, I_D " << drain_current[k] << " A)";
            throw ExtractionError(out.str());
        }
        if (k > 0 && !(gate_voltage[k] > gate_voltage[k - 1])) {
            std::ostringstream out;
            out << "V_GS of the constant-current sweep does not rise at point " << k + 1 << " ("
                << gate_voltage[k - 1] << " V, " << gate_voltage[k] << " V)";
            throw ExtractionError(out.str());
        }
    }
    if (drain_current.front() >= target) {
        std::ostringstream out;
        out << "I_D is already " << drain_current.front() << " A at the first V_GS " << gate_voltage.front()
            << " V, at or above the target " << target << " A, so the crossing lies below the sweep";
        throw ExtractionError(out.str());
    }

    for (std::size_t k = 0; k + 1 < count; ++k) {
        if (!(drain_current[k + 1] >= target))
            continue;
        if (!(drain_current[k] > 0)) {
            std::ostringstream out;
            out << "I_D is " << drain_current[k] << " A at V_GS " << gate_voltage[k] << " V, next to the crossing of "
                << target << " A, and its logarithm cannot be interpolated";
            throw ExtractionError(out.str());
        }
        double low = std::log(drain_current[k]);
        double high = std::log(drain_current[k + 1]);
        double fraction = (std::log(target) - low) / (high - low);
        return gate_voltage[k] + fraction * (gate_voltage[k + 1] - gate_voltage[k]);
    }
    std::ostringstream out;
    out << "I_D never reaches " << target << " A in the sweep up to V_GS " << gate_voltage.back() << " V, where it is "
        << drain_current.back() << " A";
    throw ExtractionError(out.str());
}

DiblResult dibl_fit(const std::vector<double>& drain_voltage, const std::vector<double>& threshold)
{
    DiblResult result;
    result.fit = fit_named_line(drain_voltage, threshold, "the DIBL fit of V_TH against V_DS");
    result.dibl = -result.fit.slope;
    return result;
}

double moved_threshold(double threshold, double dibl, double from_drain_voltage, double to_drain_voltage)
{
    if (!std::isfinite(threshold) || !std::isfinite(dibl) || !std::isfinite(from_drain_voltage) ||
        !std::isfinite(to_drain_voltage)) {
        std::ostringstream out;
        out << "V_TH " << threshold << " V with DIBL " << dibl << " V/V cannot be moved from V_DS "
            << from_drain_voltage << " V to " << to_drain_voltage << " V, as a value is not finite";
        throw ExtractionError(out.str());
    }
    return threshold - dibl * (to_drain_voltage - from_drain_voltage);
}

double edge_threshold(const EdgeProbe& near, const EdgeProbe& far)
{
    if (!std::isfinite(near.distance) || !std::isfinite(near.threshold) || !std::isfinite(far.distance) ||
        !std::isfinite(far.threshold) || !(near.distance > 0) || !(far.distance > 0) ||
        near.distance == far.distance) {
        std::ostringstream out;
        out << "the edge probes at distances " << near.distance << " and " << far.distance << " with V_TH "
            << near.threshold << " V and " << far.threshold
            << " V need two different positive distances and finite values";
        throw ExtractionError(out.str());
    }
    double slope = (far.threshold - near.threshold) / (far.distance - near.distance);
    return near.threshold - slope * near.distance;
}

std::optional<double> bin_jump_mv(double lower_edge_threshold, double upper_edge_threshold)
{
    if (!std::isfinite(lower_edge_threshold) || !std::isfinite(upper_edge_threshold))
        throw std::invalid_argument("an edge threshold of the bin-jump rule is not finite");
    double difference = (upper_edge_threshold - lower_edge_threshold) * 1e3;

    // a step of exactly the limit in decimal can come out a few 1e-13 mV under in binary
    if (std::fabs(difference) >= bin_jump_limit_mv - 1e-9)
        return difference;
    return std::nullopt;
}

double interpolate_linear(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (x.size() < 2 || y.size() != x.size())
        throw ExtractionError("interpolation needs two or more points and as many y as x values, not " +
                              std::to_string(x.size()) + " and " + std::to_string(y.size()));
    for (std::size_t j = 0; j + 1 < x.size(); ++j) {
        if (!(x[j + 1] > x[j]))
            throw ExtractionError("interpolation needs rising x values");
        if (at >= x[j] && at <= x[j + 1]) {
            double fraction = (at - x[j]) / (x[j + 1] - x[j]);
            return y[j] + fraction * (y[j + 1] - y[j]);
        }
    }
    std::ostringstream out;
    out << at << " lies outside the points from " << x.front() << " to " << x.back();
    throw ExtractionError(out.str());
}

}
