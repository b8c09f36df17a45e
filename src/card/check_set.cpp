#include "card/check_set.h"
#include "error.h"
#include "text.h"
#include "tolerance.h"

#include <algorithm>
#include <cmath>
#include <string>
#include <utility>

namespace uvt {

namespace {


std::string volts(double value)
{
    return significant(value, 6) + " V";
}

void require_finite(const std::string& what, double value, const std::string& figure)
{
    if (!std::isfinite(value))
        throw InputError(what + ": " + figure + " " + significant(value, 6) + " is not a finite number");
}

std::string point_name(std::size_t index, const CardPoint& point)
{
    return "point " + std::to_string(index) + " at V_GS " + volts(point.gate) + ", V_DS " + volts(point.drain) +
           ", V_SB " + volts(point.body);
}

double median_of(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    auto middle = values.size() / 2;
    if (values.size() % 2 == 1)
        return values[middle];
    return 0.5 * (values[middle - 1] + values[middle]);
}

}

GateValues gate_values(double threshold, double end, double liberty_supply, int count)
{
    const std::string what = "card gate values";
    require_finite(what, threshold, "threshold");
    require_finite(what, end, "sweep end");
    require_finite(what, liberty_supply, "Liberty supply");
    if (count < 5)
        throw InputError(what + ": count " + std::to_string(count) +
                         " is below the five that the specification asks for");
    const double first = threshold + card_gate_overdrive;
    if (!(end > first))
        throw InputError(what + ": sweep end " + volts(end) + " is not above the threshold plus the overdrive, " +
                         volts(first));

    // evenly spaced, the top a check value
    GateValues gate;
    for (int k = 0; k < count; ++k) {
        double value = k == count - 1 ? end : first + (end - first) * k / (count - 1);
        gate.values.push_back(value);
        gate.check.push_back((count - 1 - k) % 2 == 0);
    }

    // liberty supply, marked where it falls on a value and inserted between two
    for (std::size_t k = 0; k < gate.values.size(); ++k) {
        if (std::fabs(gate.values[k] - liberty_supply) <= voltage_tolerance) {
            gate.check[k] = true;
            return gate;
        }
    }
    if (liberty_supply > first && liberty_supply < end) {
        auto place = std::upper_bound(gate.values.begin(), gate.values.end(), liberty_supply) - gate.values.begin();
        gate.values.insert(gate.values.begin() + place, liberty_supply);
        gate.check.insert(gate.check.begin() + place, true);
    }
    return gate;
}

std::vector<double> drain_values(double end, double liberty_supply)
{
    const std::string what = "card drain values";
    require_finite(what, end, "sweep end");
    require_finite(what, liberty_supply, "Liberty supply");
    if (end < card_least_drain_voltage)
        throw InputError(what + ": sweep end " + volts(end) + " is below the least drain voltage " +
                         volts(card_least_drain_voltage));
    if (!(liberty_supply > 0) || liberty_supply > end)
        throw InputError(what + ": Liberty supply " + volts(liberty_supply) +
                         " must be above 0 V and no more than the sweep end " + volts(end));

    // grid values near the end or the supply take their exact value, so that
    // the duplicates below compare equal
    std::vector<double> drain;
    for (int k = 1; k * card_drain_spacing <= end + voltage_tolerance; ++k) {
        double value = k * card_drain_spacing;
        if (std::fabs(value - end) <= voltage_tolerance)
            value = end;
        else if (std::fabs(value - liberty_supply) <= voltage_tolerance)
            value = liberty_supply;
        drain.push_back(value);
    }
    drain.push_back(liberty_supply);
    drain.push_back(end);

    std::sort(drain.begin(), drain.end());
    auto same = [](double first, double second) { return std::fabs(first - second) <= voltage_tolerance; };
    drain.erase(std::unique(drain.begin(), drain.end(), same), drain.end());
    return drain;
}

CardError card_error(const std::vector<CardPoint>& points, const std::vector<double>& card_currents, bool check)
{
    const std::string what = "card error";
    const std::string set = check ? "check" : "fit";
    if (points.size() != card_currents.size())
        throw InputError(what + ": the point count " + std::to_string(points.size()) +
                         " differs from the card current count " + std::to_string(card_currents.size()));

    CardError result;
    std::vector<double> errors;
    for (std::size_t k = 0; k < points.size(); ++k) {
        const auto& point = points[k];
        if (point.check != check)
            continue;

        // voltages that decide the region
        for (auto [figure, value] : {std::pair{"V_GS", point.gate}, std::pair{"V_DS", point.drain},
                                     std::pair{"V_SB", point.body}, std::pair{"V_TH", point.threshold}})
            if (!std::isfinite(value))
                throw InputError(what + ": point " + std::to_string(k) + " has " + figure + " " +
                                 significant(value, 6) + ", not a finite number");
        bool in_region = point.gate >= point.threshold + card_gate_overdrive - voltage_tolerance &&
                         point.drain >= card_least_drain_voltage - voltage_tolerance;
        if (!in_region)
            continue;

        // currents
        const double kit = point.kit_current;
        const double card = card_currents[k];
        if (!std::isfinite(kit) || !(kit > 0))
            throw InputError(what + ": " + point_name(k, point) + " has kit current " + significant(kit, 6) +
                             " A, not a finite positive number");
        if (!std::isfinite(card))
            throw InputError(what + ": " + point_name(k, point) + " has card current " + significant(card, 6) +
                             " A, not a finite number");

        double error = std::fabs(card - kit) / kit;
        if (errors.empty() || error > result.worst) {
            result.worst = error;
            result.worst_point = k;
        }
        errors.push_back(error);
    }

    if (errors.empty())
        throw InputError(what + ": no " + set + " point has V_GS at least " + volts(card_gate_overdrive) +
                         " above V_TH and V_DS at least " + volts(card_least_drain_voltage));
    result.median = median_of(errors);
    result.count = errors.size();
    return result;
}

}
