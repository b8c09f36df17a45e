#include "card/capacitance.h"
#include "card/card_circuit.h"
#include "error.h"
#include "text.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>

namespace fs = std::filesystem;

namespace uvt {

namespace {

// a trial overlap of 1e-10 F/m, whose change of the ac result gives one column of the linear fit
constexpr double unit_overlap = 1e-10;

// the junction formula must give ngspice's own card junction to this
constexpr double junction_formula_tolerance = 1e-3;

// written where the card has no junction area or no perimeter, on which they then act on nothing
constexpr double inert_grading = 0.5;
constexpr double inert_potential = 1.0;

std::string percent(double value)
{
    return fixed(value * 100, 2) + "%";
}

// the card's readings at every point of the kit figures: C_gg [device][V_DS][V_GS], then C_gd [device][V_DB]
struct CardReadings {
    std::vector<double> gate_total;
    std::vector<double> gate_drain;
    std::vector<double> drain_total;
};

CardReadings card_readings(CardCircuit& circuit, const std::vector<const KitCapacitance*>& figures)
{
    CardReadings readings;
    std::size_t count = figures.size();
    std::size_t steps = 0;
    for (const auto* own : figures)
        steps = std::max(steps, own->gate.size());
    std::vector<std::vector<std::vector<double>>> gate_total(count);
    for (std::size_t d = 0; d < 2; ++d) {
        for (std::size_t j = 0; j < steps; ++j) {
            std::vector<double> gates;
            for (const auto* own : figures)
                gates.push_back(own->gate[std::min(j, own->gate.size() - 1)]);
            // the geometries of a card share V_DS, and every device of a card has one rated supply
            auto result = circuit.capacitances(gates, figures[0]->drain[d], false);
            for (std::size_t g = 0; g < count; ++g) {
                if (j < figures[g]->gate.size()) {
                    gate_total[g].resize(2);
                    gate_total[g][d].push_back(result[g].gate);
                }
            }
        }
    }
    for (std::size_t g = 0; g < count; ++g) {
        for (const auto& curve : gate_total[g])
            readings.gate_total.insert(readings.gate_total.end(), curve.begin(), curve.end());
    }
    std::vector<std::vector<double>> gate_drain(count), drain_total(count);
    for (std::size_t v = 0; v < figures[0]->junction_voltage.size(); ++v) {
        std::vector<double> gates;
        for (std::size_t g = 0; g < count; ++g)
            gates.push_back(figures[g]->cut_off_gate);
        auto result = circuit.capacitances(gates, figures[0]->junction_voltage[v], true);
        for (std::size_t g = 0; g < count; ++g) {
            gate_drain[g].push_back(result[g].gate);
            drain_total[g].push_back(result[g].drain);
        }
    }
    for (std::size_t g = 0; g < count; ++g) {
        readings.gate_drain.insert(readings.gate_drain.end(), gate_drain[g].begin(), gate_drain[g].end());
        readings.drain_total.insert(readings.drain_total.end(), drain_total[g].begin(), drain_total[g].end());
    }
    return readings;
}

std::vector<double> kit_values(const std::vector<const KitCapacitance*>& figures, bool gate_total)
{
    std::vector<double> values;
    for (const auto* own : figures) {
        if (gate_total) {
            for (const auto& curve : own->gate_total)
                values.insert(values.end(), curve.begin(), curve.end());
        } else {
            values.insert(values.end(), own->gate_drain.begin(), own->gate_drain.end());
        }
    }
    return values;
}

double worst_error(const std::vector<double>& card, const std::vector<double>& kit)
{
    double worst = 0;
    for (std::size_t k = 0; k < kit.size(); ++k)
        worst = std::max(worst, std::fabs(card[k] - kit[k]) / kit[k]);
    return worst;
}

void require_same_points(const std::vector<const KitCapacitance*>& figures, const std::string& card)
{
    for (const auto* own : figures) {
        if (own->drain.size() != 2 || own->gate.empty() || own->gate_total.size() != 2 ||
            own->gate_total[0].size() != own->gate.size() || own->gate_total[1].size() != own->gate.size() ||
            own->junction_voltage.empty() || own->gate_drain.size() != own->junction_voltage.size() ||
            own->drain_total.size() != own->junction_voltage.size())
            throw InputError("the kit capacitances of card " + card + " are not whole");
        if (std::fabs(own->drain[1] - figures[0]->drain[1]) > 1e-9 ||
            own->junction_voltage != figures[0]->junction_voltage)
            throw InputError("the kit capacitances of card " + card + " differ in their drain voltages");
        for (const auto& curve : own->gate_total) {
            for (double value : curve) {
                if (!(value > 0) || !std::isfinite(value))
                    throw InputError("card " + card + " has a kit C_gg of " + significant(value, 4) + " F");
            }
        }
        for (double value : own->gate_drain) {
            if (!(value > 0) || !std::isfinite(value))
                throw InputError("card " + card + " has a kit C_gd of " + significant(value, 4) + " F");
        }
    }
}

// CGSO, CGDO and CGBO with the least sum of squared relative errors and none below 0, from every subset of them
std::array<double, 3> overlap_least_squares(const Eigen::MatrixXd& columns, const Eigen::VectorXd& target,
                                            const std::string& card)
{
    std::array<double, 3> best{};
    double least = -1;
    for (int subset = 1; subset < 8; ++subset) {
        std::vector<int> free;
        for (int k = 0; k < 3; ++k) {
            if (subset & (1 << k))
                free.push_back(k);
        }
        Eigen::MatrixXd part(columns.rows(), static_cast<Eigen::Index>(free.size()));
        for (std::size_t k = 0; k < free.size(); ++k)
            part.col(static_cast<Eigen::Index>(k)) = columns.col(free[k]);
        Eigen::VectorXd solution = part.colPivHouseholderQr().solve(target);
        if (!solution.allFinite() || (solution.array() < 0).any())
            continue;
        double cost = (part * solution - target).squaredNorm();
        if (least < 0 || cost < least) {
            least = cost;
            best = {};
            for (std::size_t k = 0; k < free.size(); ++k)
                best[free[k]] = solution(static_cast<Eigen::Index>(k)) * unit_overlap;
        }
    }
    if (least < 0)
        throw ExtractionError("the overlap fit of card " + card + " finds no CGSO, CGDO and CGBO of 0 or more");
    return best;
}

struct JunctionCurve {
    JunctionTerms terms;
    std::vector<double> voltage;
    std::vector<double> capacitance;
};

}

double level3_junction(const Level3Card& card, const JunctionTerms& junction, double reverse)
{
    double base = 1 + reverse / card.capacitance[PB];
    return card.capacitance[CJ] * junction.drain_area * std::pow(base, -card.capacitance[MJ]) +
           card.capacitance[CJSW] * junction.drain_perimeter * std::pow(base, -card.capacitance[MJSW]);
}

std::string junction_text(const JunctionTerms& junction)
{
    return "ad=" + significant(junction.drain_area, 10) + " as=" + significant(junction.source_area, 10) +
           " pd=" + significant(junction.drain_perimeter, 10) + " ps=" + significant(junction.source_perimeter, 10);
}

CapacitanceError fit_capacitance(Session& session, const CardJob& job, CardResult& result)
{
    Level3Card& card = result.card;
    card.capacitance_fitted = false;
    card.capacitance = {};

    // one card instance per kit instance, junction included
    std::vector<const KitCapacitance*> own;
    std::vector<const KitCapacitance*> all;
    std::vector<CardGeometry> geometries;
    std::vector<std::string> sources;
    std::vector<const CardDevice*> carriers;
    for (const auto& device : job.devices) {
        if (device.capacitance.empty())
            continue;
        carriers.push_back(&device);
        own.push_back(&device.capacitance.front());
        for (const auto& figures : device.capacitance) {
            all.push_back(&figures);
            geometries.push_back({device.width * device.scale, device.length * device.scale, device.label,
                                  junction_text(figures.junction)});
        }
        if (std::find(sources.begin(), sources.end(), device.junction) == sources.end())
            sources.push_back(device.junction);
    }
    if (carriers.empty())
        throw InputError("the " + job.kind + " card of " + job.device_class + " has no device with kit capacitances");
    require_same_points(all, card.name);

    CardCircuit circuit(session, job.folder / (card.name + "_capacitance.sp"), card.name, card.polarity,
                        card_text(card, "I-V card, capacitance terms at 0"), geometries, job.temperature,
                        card_drain_values(job.devices));

    // the instances of each device's own junction, which the overlap fit reads
    std::vector<std::size_t> own_rows;
    for (std::size_t g = 0, d = 0; d < carriers.size(); ++d) {
        own_rows.push_back(g);
        g += carriers[d]->capacitance.size();
    }
    auto own_readings = [&](const Level3Card& trial) {
        for (std::size_t k = 0; k < capacitance_parameter_count; ++k) {
            if (k <= CGBO)
                session.command("altermod " + trial.name + " " + capacitance_parameter_names[k] + " = " +
                                significant(trial.capacitance[k], 10));
        }
        CardReadings readings = card_readings(circuit, all);
        CardReadings mine;
        std::size_t gate_points = all[0]->gate.size() * 2;
        std::size_t junction_points = all[0]->junction_voltage.size();
        for (std::size_t row : own_rows) {
            std::size_t gate_start = 0;
            for (std::size_t g = 0; g < row; ++g)
                gate_start += all[g]->gate.size() * 2;
            gate_points = all[row]->gate.size() * 2;
            mine.gate_total.insert(mine.gate_total.end(), readings.gate_total.begin() + gate_start,
                                   readings.gate_total.begin() + gate_start + gate_points);
            mine.gate_drain.insert(mine.gate_drain.end(), readings.gate_drain.begin() + row * junction_points,
                                   readings.gate_drain.begin() + (row + 1) * junction_points);
        }
        return std::make_pair(mine, readings);
    };

    // overlaps, linear in ngspice's Meyer model: a base run and one run per overlap
    session.set_quiet(true);
    Level3Card trial = card;
    trial.capacitance = {};
    auto base = own_readings(trial).first;
    std::vector<double> kit_gate_total = kit_values(own, true);
    std::vector<double> kit_gate_drain = kit_values(own, false);
    const std::size_t rows = kit_gate_total.size() + kit_gate_drain.size();
    Eigen::MatrixXd columns(static_cast<Eigen::Index>(rows), 3);
    Eigen::VectorXd target(static_cast<Eigen::Index>(rows));
    for (std::size_t k = 0; k < kit_gate_total.size(); ++k)
        target(static_cast<Eigen::Index>(k)) = (kit_gate_total[k] - base.gate_total[k]) / kit_gate_total[k];
    for (std::size_t k = 0; k < kit_gate_drain.size(); ++k)
        target(static_cast<Eigen::Index>(kit_gate_total.size() + k)) =
            (kit_gate_drain[k] - base.gate_drain[k]) / kit_gate_drain[k];
    for (std::size_t p = CGSO; p <= CGBO; ++p) {
        trial.capacitance = {};
        trial.capacitance[p] = unit_overlap;
        auto moved = own_readings(trial).first;
        for (std::size_t k = 0; k < kit_gate_total.size(); ++k)
            columns(static_cast<Eigen::Index>(k), static_cast<Eigen::Index>(p)) =
                (moved.gate_total[k] - base.gate_total[k]) / kit_gate_total[k];
        for (std::size_t k = 0; k < kit_gate_drain.size(); ++k)
            columns(static_cast<Eigen::Index>(kit_gate_total.size() + k), static_cast<Eigen::Index>(p)) =
                (moved.gate_drain[k] - base.gate_drain[k]) / kit_gate_drain[k];
    }
    session.set_quiet(false);
    auto overlaps = overlap_least_squares(columns, target, card.name);
    for (std::size_t p = CGSO; p <= CGBO; ++p)
        card.capacitance[p] = overlaps[p];

    // junction curves of every instance
    std::vector<JunctionCurve> curves;
    bool area = false, perimeter = false;
    for (const auto* figures : all) {
        curves.push_back({figures->junction, figures->junction_voltage, junction_capacitance(*figures)});
        area = area || figures->junction.drain_area > 0;
        perimeter = perimeter || figures->junction.drain_perimeter > 0;
    }
    card.capacitance[CJ] = 0;
    card.capacitance[CJSW] = 0;
    card.capacitance[MJ] = inert_grading;
    card.capacitance[MJSW] = inert_grading;
    card.capacitance[PB] = inert_potential;
    std::string junction_note;
    if (area || perimeter) {
        for (const auto& curve : curves) {
            for (std::size_t v = 0; v < curve.capacitance.size(); ++v) {
                if (!(curve.capacitance[v] > 0))
                    throw ExtractionError("the kit's drain junction of card " + card.name + " at V_DB " +
                                          significant(curve.voltage[v], 4) + " V is " +
                                          significant(curve.capacitance[v], 4) + " F, C_dd less C_gd");
            }
        }
        // start from a plain junction of the measured size at 0 V
        const auto& first = curves.front();
        double zero = first.capacitance.front();
        double area_start = first.terms.drain_area > 0 ? 0.5 * zero / first.terms.drain_area : 1e-3;
        double perimeter_start = first.terms.drain_perimeter > 0 ? 0.5 * zero / first.terms.drain_perimeter : 1e-10;
        std::vector<FitParameter> parameters = {
            {"cj", area_start, area_start * 1e-3, area_start * 1e3, true, !area},
            {"mj", 0.4, 0.05, 0.95, false, !area},
            {"pb", 0.8, 0.2, 3.0, false, false},
            {"cjsw", perimeter_start, perimeter_start * 1e-3, perimeter_start * 1e3, true, !perimeter},
            {"mjsw", 0.3, 0.05, 0.95, false, !perimeter},
        };
        auto to_card = [&](const std::vector<double>& values) {
            Level3Card fitted = card;
            fitted.capacitance[CJ] = area ? values[0] : 0;
            fitted.capacitance[MJ] = area ? values[1] : inert_grading;
            fitted.capacitance[PB] = values[2];
            fitted.capacitance[CJSW] = perimeter ? values[3] : 0;
            fitted.capacitance[MJSW] = perimeter ? values[4] : inert_grading;
            return fitted;
        };
        Residuals residuals = [&](const std::vector<double>& values) {
            Level3Card fitted = to_card(values);
            std::vector<double> errors;
            for (const auto& curve : curves) {
                for (std::size_t v = 0; v < curve.voltage.size(); ++v)
                    errors.push_back((level3_junction(fitted, curve.terms, curve.voltage[v]) - curve.capacitance[v]) /
                                     curve.capacitance[v]);
            }
            return errors;
        };
        FitLimits limits;
        limits.refinement_powers.clear();
        limits.refinement_iterations = 0;
        FitOutcome outcome = fit_relative_error(parameters, residuals, limits);
        if (outcome.least_squares.stopped_at_limit)
            throw ExtractionError("the junction fit of card " + card.name + " stopped at its limit of " +
                                  std::to_string(limits.least_squares_iterations) + " iterations, worst error " +
                                  percent(outcome.least_squares.worst));
        Level3Card fitted = to_card(outcome.least_squares.values);
        card.capacitance = fitted.capacitance;
        for (std::size_t p = CGSO; p <= CGBO; ++p)
            card.capacitance[p] = overlaps[p];
        if (!outcome.at_bound.empty())
            junction_note = ", junction terms at a bound: " + join(outcome.at_bound, ", ");
    } else {
        const auto& curve = curves.front();
        junction_note = ", no junction area or perimeter, so CJ and CJSW are 0 and the kit's " +
                        significant(curve.capacitance.front() * 1e15, 3) + " fF at V_DB 0 V is not carried";
    }
    card.capacitance_fitted = true;

    // the fitted card in ngspice against the kit and against the junction formula
    Level3Card check = card;
    session.set_quiet(true);
    for (std::size_t k = 0; k < capacitance_parameter_count; ++k)
        session.command("altermod " + check.name + " " + capacitance_parameter_names[k] + " = " +
                        significant(check.capacitance[k], 10));
    auto [mine, readings] = own_readings(check);
    session.set_quiet(false);
    CapacitanceError error;
    error.gate_total = worst_error(mine.gate_total, kit_gate_total);
    error.gate_drain = worst_error(mine.gate_drain, kit_gate_drain);
    std::size_t points = all[0]->junction_voltage.size();
    for (std::size_t g = 0; g < curves.size(); ++g) {
        for (std::size_t v = 0; v < points; ++v) {
            double simulated = readings.drain_total[g * points + v] - readings.gate_drain[g * points + v];
            double formula = level3_junction(card, curves[g].terms, curves[g].voltage[v]);
            double scale = std::max(std::fabs(formula), 1e-3 * std::fabs(readings.drain_total[g * points + v]));
            if (std::fabs(simulated - formula) > junction_formula_tolerance * scale)
                throw SimulationError("ngspice gives card " + card.name + " a junction of " +
                                      significant(simulated, 6) + " F at V_DB " + significant(curves[g].voltage[v], 4) +
                                      " V, the junction formula " + significant(formula, 6) + " F");
            if (area || perimeter)
                error.junction = std::max(error.junction,
                                          std::fabs(simulated - curves[g].capacitance[v]) / curves[g].capacitance[v]);
        }
    }

    result.junction = join(sources, "; ");
    result.notes.push_back("capacitance terms worst C_gg " + percent(error.gate_total) + ", C_gd " +
                           percent(error.gate_drain) +
                           (area || perimeter ? ", C_dd less C_gd " + percent(error.junction) : std::string()) +
                           junction_note);
    return error;
}

}
