#include "extract/maximum_gm.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace uvt {

namespace {

// value at x of the parabola through three points
double quadratic(double x0, double y0, double x1, double y1, double x2, double y2, double x)
{
    return y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2)) + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2)) +
           y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
}

}

std::vector<double> central_derivative(const std::vector<double>& x, const std::vector<double>& y)
{
    if (x.size() != y.size())
        throw ExtractionError("the derivative has " + std::to_string(x.size()) + " x and " +
                              std::to_string(y.size()) + " y values");
    std::vector<double> slope(x.size(), NAN);
    for (std::size_t k = 1; k + 1 < x.size(); ++k) {
        double before = x[k] - x[k - 1];
        double after = x[k + 1] - x[k];
        if (!(before > 0 && after > 0)) {
            std::ostringstream out;
            out << "x does not rise at point " << k + 1 << " (" << x[k - 1] << ", " << x[k] << ", " << x[k + 1]
                << ")";
            throw ExtractionError(out.str());
        }
        slope[k] = (before * before * y[k + 1] - after * after * y[k - 1] + (after * after - before * before) * y[k]) /
                   (before * after * (before + after));
    }
    return slope;
}

MaximumGmResult maximum_gm(const TransferCurve& curve, double drain_voltage)
{
    const auto& gate = curve.gate_voltage;
    const auto& current = curve.drain_current;
    const auto& vth = curve.vth;
    if (gate.size() < 5 || current.size() != gate.size() || vth.size() != gate.size())
        throw ExtractionError("the transfer_lin curve has " + std::to_string(gate.size()) + " V_GS, " +
                              std::to_string(current.size()) + " I_D and " + std::to_string(vth.size()) +
                              " vth values, and needs at least five of each");
    if (!(drain_voltage > 0))
        throw ExtractionError("V_DS of the maximum-gm sweep must be above 0");
    for (std::size_t k = 0; k < gate.size(); ++k) {
        if (!std::isfinite(current[k]) || !std::isfinite(vth[k]))
            throw ExtractionError("point " + std::to_string(k + 1) + " of the transfer_lin curve is not finite");
    }

    std::vector<double> gm = central_derivative(gate, current);
    std::size_t best = 1;
    for (std::size_t k = 2; k + 1 < gate.size(); ++k) {
        if (gm[k] > gm[best])
            best = k;
    }
    if (best == 1 || best + 2 == gate.size()) {
        std::ostringstream out;
        out << "gm is largest at the " << (best == 1 ? "start" : "end") << " of the sweep, V_GS " << gate[best]
            << " V, so the curve holds no maximum";
        throw ExtractionError(out.str());
    }
    if (!(gm[best] > 0))
        throw ExtractionError("gm is nowhere positive");

    // parabola vertex; with the middle point highest it stays within half a step either side
    double x0 = gate[best - 1], x1 = gate[best], x2 = gate[best + 1];
    double g0 = gm[best - 1], g1 = gm[best], g2 = gm[best + 1];
    double place = x1;
    double denominator = (x1 - x0) * (g1 - g2) - (x1 - x2) * (g1 - g0);
    if (denominator != 0) {
        double numerator = (x1 - x0) * (x1 - x0) * (g1 - g2) - (x1 - x2) * (x1 - x2) * (g1 - g0);
        place = x1 - 0.5 * numerator / denominator;
        place = std::clamp(place, x0, x2);
    }

    MaximumGmResult result;
    result.drain_voltage = drain_voltage;
    result.gate_voltage = place;
    result.transconductance = quadratic(x0, g0, x1, g1, x2, g2, place);
    result.current = quadratic(x0, current[best - 1], x1, current[best], x2, current[best + 1], place);
    result.intercept = place - result.current / result.transconductance;
    result.threshold = result.intercept - 0.5 * drain_voltage;
    std::size_t low = place < x1 ? best - 1 : best;
    double fraction = (place - gate[low]) / (gate[low + 1] - gate[low]);
    result.vth = vth[low] + fraction * (vth[low + 1] - vth[low]);
    result.error = result.threshold - result.vth;
    return result;
}

}
