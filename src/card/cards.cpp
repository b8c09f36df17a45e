#include "card/cards.h"
#include "card/capacitance.h"
#include "card/card_circuit.h"
#include "error.h"
#include "extract/two_current.h"
#include "csv.h"
#include "record.h"
#include "text.h"
#include "tolerance.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <random>
#include <sstream>

namespace fs = std::filesystem;

namespace uvt {

namespace {

// thermal voltage and intrinsic density at 300 K, for the start value of PHI alone
constexpr double thermal_voltage = 0.025852;
constexpr double intrinsic_density = 1.45e10;

// ngspice's narrow-width factor is DELTA pi eps_si / (2 Cox W)
constexpr double pi = 3.14159265358979323846;

// typical values where the device gives no figure
constexpr double start_saturation_velocity = 1e5;
constexpr double start_saturation_field_factor = 0.2;
constexpr double start_surface_states = 1e11;
constexpr double start_lateral_diffusion = 0.05;

struct Bound {
    double lower;
    double upper;
    bool logarithmic;
};

std::string volts(double value)
{
    return significant(value, 4) + " V";
}

std::string percent(double value)
{
    return fixed(value * 100, 2) + "%";
}

// PHI that ngspice derives from NSUB, for the start values
double surface_potential(double doping)
{
    return 2 * thermal_voltage * std::log(std::max(doping, 1e12) / intrinsic_density);
}

double depletion_width(double phi, double doping)
{
    return std::sqrt(2 * silicon_permittivity * phi / (electron_charge * doping * 1e6));
}

// GAMMA from V_TH against sqrt(PHI + V_SB) - sqrt(PHI), with PHI from the
// NSUB of the previous GAMMA
double body_gamma(const std::vector<double>& body, const std::vector<double>& threshold, double tox)
{
    if (body.size() != threshold.size())
        throw ExtractionError("the body start has " + std::to_string(body.size()) + " V_SB values and " +
                              std::to_string(threshold.size()) + " V_TH values");
    if (body.size() < 2 || body[0] != 0)
        throw ExtractionError("the body start needs V_TH at V_SB = 0 and at one or more V_SB above it");
    double gamma = 0.5;
    for (int pass = 0; pass < 4; ++pass) {
        double phi = surface_potential(substrate_doping(gamma, tox));
        double xx = 0, xy = 0;
        for (std::size_t k = 0; k < body.size(); ++k) {
            double x = std::sqrt(phi + body[k]) - std::sqrt(phi);
            double y = threshold[k] - threshold[0];
            xx += x * x;
            xy += x * y;
        }
        if (!(xx > 0))
            throw ExtractionError("the body start has no V_SB above 0");
        gamma = xy / xx;
    }
    return gamma;
}

std::string geometry_text(double width, double length)
{
    return "W=" + significant(width, 6) + " L=" + significant(length, 6);
}
}

bool card_written(double recorded_worst, double remeasured_worst)
{
    if (!(recorded_worst >= 0) || !(remeasured_worst >= 0))
        throw InputError("a card's worst error is " + significant(recorded_worst, 6) + " recorded and " +
                         significant(remeasured_worst, 6) + " measured again, not two errors");
    return recorded_worst < card_error_bound && remeasured_worst < card_error_bound;
}

CardStart start_card(const CardFigures& figures, const std::string& name, Polarity polarity, double tox,
                     double temperature)
{
    CardStart start;
    Level3Card& card = start.card;
    card.name = name;
    card.polarity = polarity;
    card.tox = tox;
    card.tnom = temperature;
    double cox = oxide_capacitance(tox);

    auto& values = card.values;
    values[LD] = start_lateral_diffusion * figures.shortest_length;
    values[WD] = start_lateral_diffusion * figures.least_width;
    values[VTO] = figures.threshold;
    double effective_width = figures.longest_width - 2 * values[WD];
    double effective_length = figures.longest_length - 2 * values[LD];
    values[KP] = figures.transconductance * effective_length / (effective_width * figures.linear_drain_voltage);
    values[THETA] = figures.theta;
    values[GAMMA] = body_gamma(figures.longest_body, figures.longest_threshold, tox);
    double doping = substrate_doping(values[GAMMA], tox);
    double phi = surface_potential(doping);

    double shortest = figures.shortest_length - 2 * values[LD];
    values[ETA] = figures.dibl * cox * shortest * shortest * shortest / level3_sigma_factor;
    values[DELTA] = 2 * cox * figures.width_slope / (pi * silicon_permittivity * phi);

    // junction depth from the roll-off
    double depletion = depletion_width(phi, doping);
    double slope_per_gamma = -figures.roll_off_slope / (values[GAMMA] * std::sqrt(phi));
    values[XJ] = (slope_per_gamma - level3_depletion_factor * depletion) / level3_junction_factor;
    if (!(values[XJ] > 0))
        start.notes.push_back("the roll-off of " + significant(figures.roll_off_slope * 1e9, 4) +
                              " mV um is reverse or smaller than the depletion term, so XJ starts at its lower bound");
    if (!(values[DELTA] > 0))
        start.notes.push_back("the width term of " + significant(figures.width_slope * 1e9, 4) +
                              " mV um is not a narrow-width rise, so DELTA starts at its lower bound");

    values[VMAX] = start_saturation_velocity;
    values[KAPPA] = start_saturation_field_factor;
    values[NFS] = start_surface_states;

    for (std::size_t k = 0; k < card_parameter_count; ++k) {
        if (!std::isfinite(values[k]))
            throw ExtractionError(std::string("the start value of ") + card_parameter_names[k] + " of " + name +
                                  " is not a number");
    }
    auto parameters = card_parameters(card, figures);
    for (std::size_t k = 0; k < card_parameter_count; ++k) {
        double bounded = std::clamp(values[k], parameters[k].lower, parameters[k].upper);
        if (bounded != values[k] && !(k == XJ && !(values[XJ] > 0)) && !(k == DELTA && !(values[DELTA] > 0)))
            start.notes.push_back(std::string(card_parameter_names[k]) + " starts at its bound " +
                                  significant(bounded, 4) + " in place of " + significant(values[k], 4));
        values[k] = bounded;
    }
    return start;
}

std::vector<FitParameter> card_parameters(const Level3Card& start, const CardFigures& figures)
{
    // NFS stays at or below 1e12 cm^-2, so that the weak-inversion knee VON lies
    // within about 40 mV of the threshold and below the error region. GAMMA stays
    // above that of NSUB = 1e15 cm^-3, because ngspice stops the whole session on
    // a card whose NSUB falls below the intrinsic density.
    const Bound bounds[card_parameter_count] = {
        {0.01, 3.0, false},                          // VTO
        {1e-7, 1e-2, true},                          // KP
        {-0.3, 10, false},                           // THETA
        {1e-6, 10, true},                            // ETA
        {1e-4, 20, true},                            // DELTA
        {1e-9, 2e-6, true},                          // XJ
        {body_factor(card_least_doping, start.tox), 5, true}, // GAMMA
        {1e3, 1e7, true},                            // VMAX
        {1e-3, 20, true},                            // KAPPA
        {1e8, 1e12, true},                           // NFS
        {1e-11, 0.4 * figures.shortest_length, true}, // LD
        {1e-11, 0.4 * figures.least_width, true},    // WD
    };
    std::vector<FitParameter> parameters;
    for (std::size_t k = 0; k < card_parameter_count; ++k) {
        FitParameter parameter;
        parameter.name = lower(card_parameter_names[k]);
        parameter.start = std::clamp(start.values[k], bounds[k].lower, bounds[k].upper);
        parameter.lower = bounds[k].lower;
        parameter.upper = bounds[k].upper;
        parameter.logarithmic = bounds[k].logarithmic;
        parameters.push_back(parameter);
    }
    return parameters;
}

std::vector<CardPoint> card_points(const std::vector<CardDevice>& devices, double liberty_supply,
                                   std::size_t held_out)
{
    std::vector<CardPoint> points;
    for (std::size_t g = 0; g < devices.size(); ++g) {
        const auto& device = devices[g];
        if (device.current.size() != device.body.size() || device.gates.size() != device.body.size() ||
            device.threshold.size() != device.body.size())
            throw InputError("the card sweeps of " + device.label + " do not cover every V_SB");
        for (std::size_t s = 0; s < device.body.size(); ++s) {
            const auto& gates = device.gates[s];
            if (device.current[s].size() != gates.values.size() || gates.check.size() != gates.values.size())
                throw InputError("the card sweeps of " + device.label + " do not cover every V_GS");
            for (std::size_t j = 0; j < gates.values.size(); ++j) {
                if (device.current[s][j].size() != device.drain.size())
                    throw InputError("the card sweeps of " + device.label + " do not cover every V_DS");
                for (std::size_t d = 0; d < device.drain.size(); ++d) {
                    CardPoint point;
                    point.geometry = g;
                    point.sweep = s;
                    point.drain_index = d;
                    point.body = device.body[s];
                    point.gate = gates.values[j];
                    point.drain = device.drain[d];
                    point.threshold = device.threshold[s];
                    point.kit_current = device.current[s][j][d];
                    point.check = gates.check[j] || std::fabs(point.drain - liberty_supply) < voltage_tolerance || g == held_out;
                    points.push_back(point);
                }
            }
        }
    }
    return points;
}

std::vector<double> card_drain_values(const std::vector<CardDevice>& devices)
{
    std::vector<double> drain;
    for (const auto& device : devices)
        drain.insert(drain.end(), device.drain.begin(), device.drain.end());
    std::sort(drain.begin(), drain.end());
    drain.erase(std::unique(drain.begin(), drain.end(),
                            [](double first, double second) { return std::fabs(first - second) <= voltage_tolerance; }),
                drain.end());
    return drain;
}

CardResult fit_card(Session& session, const CardJob& job, double liberty_supply)
{
    CardResult result;
    result.kit = job.kit;
    result.corner = job.corner;
    result.device_class = job.device_class;
    result.kind = job.kind;
    result.temperature = job.temperature;
    result.notes = job.start.notes;
    if (job.devices.empty())
        throw InputError("the " + job.kind + " card of " + job.device_class + " has no device");
    if (job.devices.size() == 1) {
        result.width = job.devices[0].width;
        result.length = job.devices[0].length;
        result.devices = geometry_text(result.width, result.length);
    } else {
        result.devices = std::to_string(job.devices.size()) + " geometries, " + job.devices[job.held_out].label +
                         " held for the check set";
    }
    for (const auto& device : job.devices) {
        result.labels.push_back(device.label);
        result.widths.push_back(device.width);
        result.lengths.push_back(device.length);
        result.scales.push_back(device.scale);
    }

    result.points = card_points(job.devices, liberty_supply, job.held_out);

    // card circuit and its sweeps
    std::vector<CardGeometry> geometries;
    const std::vector<double> drain = card_drain_values(job.devices);
    std::size_t gate_count = 0;
    for (const auto& device : job.devices) {
        geometries.push_back({device.width * device.scale, device.length * device.scale, device.label});
        for (const auto& gates : device.gates)
            gate_count = std::max(gate_count, gates.values.size());
    }
    const std::size_t bodies = job.devices[0].body.size();
    std::vector<CardSweep> sweeps;
    for (std::size_t s = 0; s < bodies; ++s) {
        for (std::size_t j = 0; j < gate_count; ++j) {
            CardSweep sweep;
            sweep.body = job.devices[0].body[s];
            for (const auto& device : job.devices) {
                if (device.body.size() != bodies || std::fabs(device.body[s] - sweep.body) > voltage_tolerance)
                    throw InputError("the devices of the " + job.kind + " card of " + job.device_class +
                                     " differ in V_SB");
                const auto& values = device.gates[s].values;
                sweep.gate.push_back(values[std::min(j, values.size() - 1)]);
            }
            sweeps.push_back(sweep);
        }
    }
    auto sweep_of = [&](const CardPoint& point) {
        const auto& values = job.devices[point.geometry].gates[point.sweep].values;
        auto j = std::find(values.begin(), values.end(), point.gate) - values.begin();
        return point.sweep * gate_count + static_cast<std::size_t>(j);
    };
    auto drain_of = [&](const CardPoint& point) {
        auto at = std::lower_bound(drain.begin(), drain.end(), point.drain - voltage_tolerance) - drain.begin();
        return static_cast<std::size_t>(at);
    };

    fs::create_directories(job.folder);
    Level3Card card = job.start.card;
    CardCircuit circuit(session, job.folder / (card.name + ".sp"), card.name, card.polarity,
                        card_text(card, "start card"), geometries, job.temperature, drain);

    auto all_currents = [&](const Level3Card& trial) -> std::optional<std::vector<double>> {
        circuit.alter(trial);
        auto currents = circuit.converged_currents(sweeps);
        if (!currents)
            return std::nullopt;
        std::vector<double> values;
        for (const auto& point : result.points)
            values.push_back((*currents)[sweep_of(point)][point.geometry][drain_of(point)]);
        return values;
    };

    // fit points in the error region
    std::vector<std::size_t> fit_points;
    for (std::size_t k = 0; k < result.points.size(); ++k) {
        const auto& point = result.points[k];
        if ((!point.check || job.every_point) && point.gate >= point.threshold + card_gate_overdrive - voltage_tolerance &&
            point.drain >= card_least_drain_voltage - voltage_tolerance) {
            if (!(point.kit_current > 0) || !std::isfinite(point.kit_current))
                throw ExtractionError("the kit current of " + job.devices[point.geometry].label + " at V_GS " +
                                      volts(point.gate) + ", V_DS " + volts(point.drain) + " is " +
                                      significant(point.kit_current, 4) + " A");
            fit_points.push_back(k);
        }
    }
    result.fit_points = fit_points.size();

    auto parameters = card_parameters(card, job.figures);
    for (std::size_t k : job.fixed)
        parameters[k].fixed = true;
    auto to_card = [&](const std::vector<double>& values) {
        Level3Card trial = card;
        for (std::size_t k = 0; k < card_parameter_count; ++k)
            trial.values[k] = values[k];
        return trial;
    };
    int evaluations = 0;
    double least_worst = 1e300;
    Residuals residuals = [&](const std::vector<double>& values) {
        auto currents = all_currents(to_card(values));
        if (++evaluations % card_progress_evaluations == 0 && job.progress)
            job.progress(evaluations, least_worst);
        if (!currents)
            return std::vector<double>(fit_points.size(), std::numeric_limits<double>::quiet_NaN());
        std::vector<double> errors;
        errors.reserve(fit_points.size());
        double worst = 0;
        for (std::size_t k : fit_points) {
            errors.push_back(((*currents)[k] - result.points[k].kit_current) / result.points[k].kit_current);
            worst = std::max(worst, std::fabs(errors.back()));
        }
        least_worst = std::min(least_worst, worst);
        return errors;
    };

    // short fits from every start
    std::vector<Level3Card> starts = {card};
    for (const auto& given : job.given_starts) {
        Level3Card start = given;
        start.name = card.name;
        start.tox = card.tox;
        starts.push_back(start);
    }
    for (const auto& drawn : drawn_starts(parameters, job.drawn_starts, job.seed))
        starts.push_back(to_card(drawn));
    result.starts = static_cast<int>(starts.size());

    FitLimits short_limits = job.limits;
    short_limits.evaluations = job.short_evaluations;
    std::vector<FitOutcome> outcomes(starts.size());
    std::vector<bool> finite(starts.size(), false);
    int rejected = 0, total = 0;
    session.set_quiet(true);
    try {
        for (std::size_t k = 0; k < starts.size(); ++k) {
            auto from = parameters;
            for (std::size_t j = 0; j < card_parameter_count; ++j)
                from[j].start = std::clamp(starts[k].values[j], from[j].lower, from[j].upper);
            try {
                outcomes[k] = fit_relative_error(from, residuals, short_limits);
                finite[k] = true;
            } catch (const StartNotFinite&) {
                ++rejected;
                ++total;
                continue;
            }
            rejected += outcomes[k].rejected;
            total += outcomes[k].evaluations;
        }

        // the two least fit-set worst errors go on to the full count
        std::vector<std::size_t> order;
        for (std::size_t k = 0; k < starts.size(); ++k) {
            if (finite[k])
                order.push_back(k);
        }
        if (order.empty())
            throw ExtractionError("no start of the " + job.kind + " card " + card.name +
                                  " gave finite currents at every fit point");
        std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
            return outcomes[a].refined.worst < outcomes[b].refined.worst;
        });
        order.resize(std::min<std::size_t>(order.size(), card_continued_starts));
        std::size_t kept = order.front();
        for (std::size_t k : order) {
            auto from = parameters;
            for (std::size_t j = 0; j < card_parameter_count; ++j)
                from[j].start = outcomes[k].refined.values[j];
            FitLimits full_limits = job.limits;
            full_limits.evaluations = std::max(1, job.limits.evaluations - outcomes[k].evaluations);
            FitOutcome continued = fit_relative_error(from, residuals, full_limits);
            rejected += continued.rejected;
            total += continued.evaluations;
            continued.least_squares.iterations += outcomes[k].least_squares.iterations;
            continued.refined.iterations += outcomes[k].refined.iterations;
            outcomes[k] = continued;
        }
        for (std::size_t k : order) {
            if (outcomes[k].refined.worst < outcomes[kept].refined.worst)
                kept = k;
        }
        for (std::size_t k = 0; k < starts.size(); ++k) {
            if (finite[k] && outcomes[k].refined.worst <= outcomes[kept].refined.worst + card_start_reach)
                ++result.starts_reached;
        }
        result.outcome = outcomes[kept];
        result.outcome.evaluations = total;
        result.outcome.rejected = rejected;
    } catch (...) {
        session.set_quiet(false);
        throw;
    }
    if (rejected > 0)
        result.notes.push_back(std::to_string(rejected) + " trial cards gave no finite current and were rejected");

    auto least_squares_currents = all_currents(to_card(result.outcome.least_squares.values));
    result.card = to_card(result.outcome.refined.values);
    auto card_currents = all_currents(result.card);
    session.set_quiet(false);
    if (!least_squares_currents || !card_currents)
        throw ExtractionError("the kept " + job.kind + " card " + card.name + " no longer converges");
    result.card_currents = *card_currents;
    result.least_squares = card_error(result.points, *least_squares_currents, true);
    result.check = card_error(result.points, result.card_currents, true);
    auto every = result.points;
    for (auto& point : every)
        point.check = true;
    result.every_point = card_error(every, result.card_currents, true);

    // the floor is never written, so it carries no capacitance terms
    if (!job.every_point)
        fit_capacitance(session, job, result);
    return result;
}

std::vector<std::vector<double>> drawn_starts(const std::vector<FitParameter>& parameters, int count,
                                              std::uint32_t seed)
{
    if (count < 0)
        throw InputError("the card fit asks for " + std::to_string(count) + " drawn starts");
    std::mt19937 generator(seed);
    std::vector<std::vector<double>> starts;
    for (int n = 0; n < count; ++n) {
        std::vector<double> values;
        for (const auto& parameter : parameters) {
            double fraction = static_cast<double>(generator()) / 4294967296.0;
            if (parameter.fixed)
                values.push_back(parameter.start);
            else if (parameter.logarithmic)
                values.push_back(std::exp(std::log(parameter.lower) +
                                          fraction * (std::log(parameter.upper) - std::log(parameter.lower))));
            else
                values.push_back(parameter.lower + fraction * (parameter.upper - parameter.lower));
        }
        starts.push_back(values);
    }
    return starts;
}

std::string card_file_name(const CardResult& result)
{
    return result.kit + "_" + result.corner + "_" + result.card.name + ".lib";
}

std::string card_comment(const CardResult& result)
{
    std::ostringstream out;
    const auto& worst = result.points[result.check.worst_point];
    out << "uvt-kitcheck level-3 " << result.kind << " card of " << result.kit << " " << result.device_class << " "
        << result.devices << " at " << result.corner << " " << significant(result.temperature, 6) << " C, fitted by "
        << "uvt-kitcheck\n* check-set error worst " << percent(result.check.worst) << " at V_GS "
        << volts(worst.gate) << ", V_DS " << volts(worst.drain) << ", V_SB " << volts(worst.body) << " on "
        << result.labels[worst.geometry] << ", median " << percent(result.check.median) << " over "
        << result.check.count << " points";
    return out.str();
}

namespace {

const std::vector<std::string> card_columns = {
    "kit", "corner", "class", "polarity", "kind", "model", "file", "temperature", "width", "length", "devices",
    "fit_points", "check_points", "least_squares_worst_pct", "least_squares_median_pct", "worst_pct", "median_pct",
    "worst_gate_v", "worst_drain_v", "worst_body_v", "worst_device", "worst_kit_current", "worst_card_current",
    "iterations", "evaluations", "stopped_at_limit", "at_bound", "notes", "remeasured_worst_pct", "written", "starts",
    "starts_reached", "floor_worst_pct", "floor_median_pct", "junction"};

const std::vector<std::string> check_columns = {"kit", "corner", "model", "temperature", "width", "length", "scale",
                                                "body_v", "gate_v", "drain_v", "kit_current", "card_current"};

CardRow row_of(const CardResult& result)
{
    CardRow row;
    row.kit = result.kit;
    row.corner = result.corner;
    row.device_class = result.device_class;
    row.polarity = result.card.polarity;
    row.kind = result.kind;
    row.model = result.card.name;
    row.file = card_file_name(result);
    row.temperature = result.temperature;
    row.width = result.width;
    row.length = result.length;
    row.devices = result.devices;
    row.fit_points = result.fit_points;
    row.check_points = result.check.count;
    row.least_squares_worst = result.least_squares.worst;
    row.least_squares_median = result.least_squares.median;
    row.worst = result.check.worst;
    row.median = result.check.median;
    const auto& worst = result.points[result.check.worst_point];
    row.worst_gate = worst.gate;
    row.worst_drain = worst.drain;
    row.worst_body = worst.body;
    row.worst_device = result.labels[worst.geometry];
    row.worst_kit_current = worst.kit_current;
    row.worst_card_current = result.card_currents[result.check.worst_point];
    row.iterations = result.outcome.least_squares.iterations + result.outcome.refined.iterations;
    row.evaluations = result.outcome.evaluations;
    row.stopped_at_limit = result.outcome.least_squares.stopped_at_limit || result.outcome.refined.stopped_at_limit;
    row.at_bound = join(result.outcome.at_bound, "; ");
    row.notes = join(result.notes, "; ");
    row.written = result.kind == "cell" ? "pending" : "reported";
    row.starts = result.starts;
    row.starts_reached = result.starts_reached;
    if (result.floor_fitted) {
        row.floor_worst = result.floor.worst;
        row.floor_median = result.floor.median;
    }
    row.junction = result.junction;
    return row;
}

}

void write_card_rows(const fs::path& file, const std::vector<CardRow>& rows)
{
    write_recorded_file(file, [&](std::ostream& out) {
        out << csv_header(card_columns);
        for (const auto& row : rows) {
            std::vector<std::string> fields = {
                row.kit, row.corner, row.device_class, row.polarity == Polarity::p ? "p" : "n", row.kind, row.model,
                row.file, csv_value(row.temperature),
                row.kind == "cell" ? csv_value(row.width) : "", row.kind == "cell" ? csv_value(row.length) : "",
                row.devices, std::to_string(row.fit_points), std::to_string(row.check_points),
                csv_value(row.least_squares_worst * 100), csv_value(row.least_squares_median * 100),
                csv_value(row.worst * 100), csv_value(row.median * 100), csv_value(row.worst_gate),
                csv_value(row.worst_drain), csv_value(row.worst_body), row.worst_device,
                csv_value(row.worst_kit_current), csv_value(row.worst_card_current), std::to_string(row.iterations),
                std::to_string(row.evaluations), row.stopped_at_limit ? "yes" : "no", row.at_bound, row.notes,
                row.remeasured < 0 ? "" : csv_value(row.remeasured * 100), row.written, std::to_string(row.starts),
                std::to_string(row.starts_reached), row.floor_worst < 0 ? "" : csv_value(row.floor_worst * 100),
                row.floor_median < 0 ? "" : csv_value(row.floor_median * 100), row.junction};
            for (std::size_t k = 0; k < fields.size(); ++k)
                out << (k ? "," : "") << quote_csv(fields[k]);
            out << "\n";
        }
    });
}

void write_card_table(const fs::path& file, const std::vector<CardResult>& results)
{
    std::vector<CardRow> rows;
    for (const auto& result : results)
        rows.push_back(row_of(result));
    write_card_rows(file, rows);
}

void write_card_check_rows(const fs::path& file, const std::vector<CardCheck>& checks)
{
    write_recorded_file(file, [&](std::ostream& out) {
        out << csv_header(check_columns);
        for (const auto& check : checks) {
            std::vector<std::string> fields = {
                check.kit, check.corner, check.model, csv_value(check.temperature), csv_value(check.width),
                csv_value(check.length), csv_value(check.scale), csv_value(check.body, 10), csv_value(check.gate, 10),
                csv_value(check.drain, 10), csv_value(check.kit_current, 10), csv_value(check.card_current, 10)};
            for (std::size_t k = 0; k < fields.size(); ++k)
                out << (k ? "," : "") << quote_csv(fields[k]);
            out << "\n";
        }
    });
}

void write_card_checks(const fs::path& file, const std::vector<CardResult>& results)
{
    std::vector<CardCheck> checks;
    for (const auto& result : results) {
        for (std::size_t k = 0; k < result.points.size(); ++k) {
            const auto& point = result.points[k];
            if (!point.check || point.gate < point.threshold + card_gate_overdrive - voltage_tolerance ||
                point.drain < card_least_drain_voltage - voltage_tolerance)
                continue;
            CardCheck check;
            check.kit = result.kit;
            check.corner = result.corner;
            check.model = result.card.name;
            check.temperature = result.temperature;
            check.width = result.widths[point.geometry];
            check.length = result.lengths[point.geometry];
            check.scale = result.scales[point.geometry];
            check.body = point.body;
            check.gate = point.gate;
            check.drain = point.drain;
            check.kit_current = point.kit_current;
            check.card_current = result.card_currents[k];
            checks.push_back(check);
        }
    }
    write_card_check_rows(file, checks);
}

std::vector<CardRow> read_card_table(const fs::path& file)
{
    std::istringstream in(read_recorded_file(file, "the card table"));
    read_csv_header(in, file, card_columns, "card table");
    std::vector<CardRow> rows;
    int line_number = 1;
    for (std::string line; std::getline(in, line);) {
        ++line_number;
        auto fields = split_csv(line);
        if (fields.size() != card_columns.size())
            throw InputError(file.string() + ":" + std::to_string(line_number) + ": " + std::to_string(fields.size()) +
                             " fields, not " + std::to_string(card_columns.size()));
        auto number = [&](std::size_t k) { return csv_number(fields[k], file, line_number, card_columns[k]); };
        auto count = [&](std::size_t k) {
            double value = number(k);
            if (value < 0 || value != std::floor(value))
                throw InputError(file.string() + ":" + std::to_string(line_number) + ": column " + card_columns[k] +
                                 " holds '" + fields[k] + "', not a count");
            return static_cast<std::size_t>(value);
        };
        auto one_of = [&](std::size_t k, const std::vector<std::string>& words) {
            if (std::find(words.begin(), words.end(), fields[k]) == words.end())
                throw InputError(file.string() + ":" + std::to_string(line_number) + ": column " + card_columns[k] +
                                 " holds '" + fields[k] + "', not one of " + join(words, ", "));
            return fields[k];
        };
        CardRow row;
        row.kit = fields[0];
        row.corner = fields[1];
        row.device_class = fields[2];
        row.polarity = one_of(3, {"n", "p"}) == "p" ? Polarity::p : Polarity::n;
        row.kind = fields[4];
        row.model = fields[5];
        row.file = fields[6];
        row.temperature = number(7);
        if (row.kind == "cell") {
            row.width = number(8);
            row.length = number(9);
        } else if (row.kind != "class") {
            throw InputError(file.string() + ":" + std::to_string(line_number) + ": kind '" + row.kind +
                             "' is neither class nor cell");
        }
        row.devices = fields[10];
        row.fit_points = count(11);
        row.check_points = count(12);
        row.least_squares_worst = number(13) / 100;
        row.least_squares_median = number(14) / 100;
        row.worst = number(15) / 100;
        row.median = number(16) / 100;
        row.worst_gate = number(17);
        row.worst_drain = number(18);
        row.worst_body = number(19);
        row.worst_device = fields[20];
        row.worst_kit_current = number(21);
        row.worst_card_current = number(22);
        row.iterations = static_cast<int>(count(23));
        row.evaluations = static_cast<int>(count(24));
        row.stopped_at_limit = one_of(25, {"yes", "no"}) == "yes";
        row.at_bound = fields[26];
        row.notes = fields[27];
        row.remeasured = fields[28].empty() ? -1 : number(28) / 100;
        row.written = one_of(29, {"yes", "no", "reported", "pending"});
        row.starts = static_cast<int>(count(30));
        row.starts_reached = static_cast<int>(count(31));
        if (row.starts_reached > row.starts)
            throw InputError(file.string() + ":" + std::to_string(line_number) + ": " + fields[31] +
                             " starts reached the kept card of " + fields[30]);
        row.floor_worst = fields[32].empty() ? -1 : number(32) / 100;
        row.floor_median = fields[33].empty() ? -1 : number(33) / 100;
        if ((row.floor_worst < 0) != (row.floor_median < 0))
            throw InputError(file.string() + ":" + std::to_string(line_number) +
                             ": the floor has one of its worst and median errors only");
        row.junction = fields[34];
        rows.push_back(row);
    }
    return rows;
}

std::vector<CardCheck> read_card_checks(const fs::path& file)
{
    std::istringstream in(read_recorded_file(file, "the card check points"));
    read_csv_header(in, file, check_columns, "card check points");
    std::vector<CardCheck> checks;
    int line_number = 1;
    for (std::string line; std::getline(in, line);) {
        ++line_number;
        auto fields = split_csv(line);
        if (fields.size() != check_columns.size())
            throw InputError(file.string() + ":" + std::to_string(line_number) + ": " + std::to_string(fields.size()) +
                             " fields, not " + std::to_string(check_columns.size()));
        auto number = [&](std::size_t k) { return csv_number(fields[k], file, line_number, check_columns[k]); };
        CardCheck check;
        check.kit = fields[0];
        check.corner = fields[1];
        check.model = fields[2];
        check.temperature = number(3);
        check.width = number(4);
        check.length = number(5);
        check.scale = number(6);
        check.body = number(7);
        check.gate = number(8);
        check.drain = number(9);
        check.kit_current = number(10);
        check.card_current = number(11);
        if (!(check.kit_current > 0))
            throw InputError(file.string() + ":" + std::to_string(line_number) + ": the kit current " + fields[10] +
                             " is not positive");
        checks.push_back(check);
    }
    return checks;
}

std::vector<double> remeasure_cards(Session& session, const fs::path& folder, const std::vector<CardRow>& rows,
                                    const std::vector<CardCheck>& checks)
{
    // every card file whole before the first is measured
    for (const auto& row : rows) {
        fs::path file = folder / row.file;
        if (!fs::is_regular_file(file))
            throw InputError("the card file " + file.string() + " does not exist");
        check_card_text(read_text(file), file, row.polarity);
    }

    std::vector<double> worst;
    for (std::size_t r = 0; r < rows.size(); ++r) {
        const auto& row = rows[r];
        std::vector<const CardCheck*> mine;
        for (const auto& check : checks) {
            if (check.kit == row.kit && check.corner == row.corner && check.model == row.model)
                mine.push_back(&check);
        }
        if (mine.empty())
            throw InputError("card " + row.model + " of " + row.kit + " " + row.corner + " has no check point");
        fs::path file = folder / row.file;

        // one instance per geometry, each sweep at one V_SB and V_GS
        std::vector<CardGeometry> geometries;
        std::vector<std::size_t> geometry_of;
        std::map<std::pair<double, double>, std::vector<std::size_t>> sweeps_of;
        std::vector<double> drain;
        for (std::size_t k = 0; k < mine.size(); ++k) {
            const auto& check = *mine[k];
            std::size_t g = 0;
            while (g < geometries.size() && !(std::fabs(geometries[g].width - check.width * check.scale) < 1e-15 &&
                                              std::fabs(geometries[g].length - check.length * check.scale) < 1e-15))
                ++g;
            if (g == geometries.size())
                geometries.push_back({check.width * check.scale, check.length * check.scale,
                                      geometry_text(check.width, check.length)});
            geometry_of.push_back(g);
            sweeps_of[{check.body, check.gate}].push_back(k);
            drain.push_back(check.drain);
        }
        std::sort(drain.begin(), drain.end());
        drain.erase(std::unique(drain.begin(), drain.end(),
                                [](double first, double second) { return std::fabs(first - second) <= voltage_tolerance; }),
                    drain.end());
        if (drain.size() < 2)
            drain.insert(drain.begin(), 0.0);
        CardCircuit circuit(session, fs::current_path() / (row.kit + "_" + row.corner + "_" + row.model + "_check.sp"),
                            row.model, row.polarity, ".include " + fs::absolute(file).string(), geometries,
                            mine[0]->temperature, drain);

        double largest = 0;
        for (const auto& [bias, members] : sweeps_of) {
            CardSweep sweep{bias.first, std::vector<double>(geometries.size(), bias.second)};
            auto currents = circuit.currents({sweep});
            for (std::size_t k : members) {
                const auto& check = *mine[k];
                auto drain_point = static_cast<std::size_t>(
                    std::lower_bound(drain.begin(), drain.end(), check.drain - voltage_tolerance) - drain.begin());
                double card = currents[0][geometry_of[k]].at(drain_point);
                largest = std::max(largest, std::fabs(card - check.kit_current) / check.kit_current);
            }
        }
        worst.push_back(largest);
    }
    return worst;
}

}
