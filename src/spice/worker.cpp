#include "spice/worker.h"
#include "report/csv.h"
#include "trend/class_trends.h"
#include "spice/cache.h"
#include "trend/model_error.h"
#include "trend/trend.h"
#include "spice/deck.h"
#include "error.h"
#include "spice/progress.h"
#include "spice/session.h"
#include "text.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iomanip>
#include <limits>
#include <map>
#include <optional>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace uvt {

namespace {

struct Instance {
    const DeviceClass* device = nullptr;
    const Geometry* geometry = nullptr;
    int index = 0;
    std::string vth_vector;
};

// ten digits, so that the bias values sent to ngspice keep their precision
std::string format(double value)
{
    return significant(value, 10);
}

// Analyses through the cache, when there is one. The circuit is loaded at
// the first analysis that the cache cannot serve, because the model load
// takes most of a worker's time and a warm run needs none.
class Analyses {
public:
    Analyses(Session& session, std::optional<Cache> cache, std::string context, Progress& progress,
             std::function<void()> load, fs::path deck)
        : session_(session), cache_(std::move(cache)), context_(std::move(context)), progress_(progress),
          load_(std::move(load)), deck_(std::move(deck))
    {
    }

    // A model parameter as showmod answers it for one instance, through the
    // cache like an analysis. An answer that is not a number is an error.
    // The caller prints the progress, one line for a class.
    double model_parameter(const std::string& instance, const std::string& parameter, const std::string& owner,
                           bool& from_cache)
    {
        std::string line = "showmod " + instance + " : " + parameter;
        std::string key;
        from_cache = false;
        if (cache_) {
            key = result_key(context_, {}, line, 1, {parameter});
            if (auto stored = cache_->read(key)) {
                from_cache = true;
                return stored->at(parameter).at(0);
            }
        }
        ensure_loaded();
        session_.command(line);
        std::string answer;
        for (const auto& raw : session_.last_output()) {
            std::istringstream words(raw.rfind("stdout ", 0) == 0 ? raw.substr(7) : raw);
            std::string name, value;
            words >> name >> value;
            if (lower(name) == lower(parameter))
                answer = value;
        }
        char* end = nullptr;
        double value = std::strtod(answer.c_str(), &end);
        if (answer.empty() || *end || !std::isfinite(value) || !(value > 0))
            throw InputError("ngspice answers '" + answer + "' for " + parameter + " of " + instance +
                             ", which is not an oxide thickness; the kit file names oxide_thickness = \"" +
                             parameter + "\" for class " + owner);
        if (cache_)
            cache_->write(key, {{parameter, {value}}});
        return value;
    }

    Vectors run(const std::string& title, const AnalysisCommands& commands, std::size_t length,
                const std::vector<std::string>& names)
    {
        std::string key;
        if (cache_) {
            key = result_key(context_, commands.state, commands.analysis, length, names);
            if (auto stored = cache_->read(key)) {
                progress_.stage(title + ", from the cache");
                return *stored;
            }
        }
        ensure_loaded();
        progress_.stage(title);
        for (const auto& line : commands.state)
            session_.command(line);
        auto vectors = session_.analysis(commands.analysis, length, names);
        if (cache_)
            cache_->write(key, vectors);
        return vectors;
    }

private:
    void ensure_loaded()
    {
        if (!loaded_) {
            load_();
            loaded_ = true;
        }
        if (session_.current_deck() != deck_)
            throw SimulationError("the kit circuit " + deck_.string() + " is no longer the session's circuit");
    }

    Session& session_;
    std::optional<Cache> cache_;
    std::string context_;
    Progress& progress_;
    std::function<void()> load_;
    fs::path deck_;
    bool loaded_ = false;
};

void prepare_folder(const Kit& kit, const fs::path& folder)
{
    fs::create_directories(folder);
    fs::copy_file(kit.spiceinit, folder / ".spiceinit", fs::copy_options::overwrite_existing);
    fs::current_path(folder);
    if (setenv("HOME", folder.c_str(), 1) != 0)
        throw InputError("cannot set HOME to " + folder.string());
    for (const auto& [name, value] : kit.environment) {
        if (setenv(name.c_str(), value.c_str(), 1) != 0)
            throw InputError("cannot set " + name + " for kit " + kit.name);
    }
}

double highest_supply(const Kit& kit, const Corner& corner)
{
    double supply = 0;
    for (const auto& device : kit.classes)
        supply = std::max(supply, sweep_end(device, corner));
    return supply;
}

std::string build_deck(const Kit& kit, const Corner& corner, const std::string& models,
                       std::vector<Instance>& instances)
{
    const std::string nmos = read_template("fixture_nmos");
    const std::string pmos = read_template("fixture_pmos");
    std::string body;
    std::vector<std::string> saves;
    int index = 0;
    for (const auto& device : kit.classes) {
        for (const auto& geometry : device.geometries) {
            ++index;
            std::string name = "dut" + std::to_string(index);
            bool p = device.polarity == Polarity::p;
            std::string drain = "drain" + std::to_string(index);
            std::string gate = "gate" + std::to_string(index);
            Fields fields = {{"name", name},
                             {"drain", drain},
                             {"gate", gate},
                             {"source", p ? "supply" : "0"},
                             {"bulk", p ? "bulkp" : "bulkn"},
                             {"width", format(geometry.width)},
                             {"length", format(geometry.length)}};
            if (device.instance.find("{fingers}") != std::string::npos)
                fields["fingers"] = std::to_string(geometry.fingers);
            std::string line = fill_template(device.instance, fields, "instance of class " + device.name);
            std::string label = device.name + " W=" + format(geometry.width) + " L=" + format(geometry.length) +
                                (geometry.fingers > 1 ? " ng=" + std::to_string(geometry.fingers) : std::string()) +
                                " (" + join(geometry.sets, " ") + ")";
            body += fill_template(p ? pmos : nmos,
                                  {{"label", label},
                                   {"index", std::to_string(index)},
                                   {"closed", format(resistance_closed)},
                                   {"open", format(resistance_open)},
                                   {"device", line}},
                                  p ? "fixture_pmos" : "fixture_nmos");
            Instance instance;
            instance.device = &device;
            instance.geometry = &geometry;
            instance.index = index;
            instance.vth_vector = lower(fill_template(device.vth_vector, {{"name", name}}, "vth of " + device.name));
            saves.push_back(instance.vth_vector);
            instances.push_back(instance);
        }
    }
    return fill_template(read_template("kit_circuit"),
                         {{"kit", kit.name},
                          {"corner", corner.name},
                          {"models", models},
                          {"supply", format(highest_supply(kit, corner))},
                          {"instances", body},
                          {"saves", join(saves, " ")}},
                         "kit_circuit");
}

double magnitude_vth(const Instance& instance, double value)
{
    return vth_magnitude(*instance.device, value);
}

std::string gate_vector(const Instance& instance)
{
    return "gate" + std::to_string(instance.index);
}

std::string sense_vector(const Instance& instance)
{
    return "vsense" + std::to_string(instance.index) + "#branch";
}

double gate_source(const Instance& instance, double gate, double supply)
{
    return instance.device->polarity == Polarity::p ? supply - gate : gate;
}

std::vector<std::string> curve_vectors(const std::vector<Instance>& instances)
{
    std::vector<std::string> names = {"supply"};
    for (const auto& instance : instances) {
        names.push_back(gate_vector(instance));
        names.push_back(sense_vector(instance));
        names.push_back(instance.vth_vector);
    }
    return names;
}

// one device's curve in magnitudes, up to its class's sweep end
TransferCurve device_curve(const Instance& instance, Vectors& vectors, double end)
{
    TransferCurve curve;
    const auto& supply = vectors["supply"];
    const auto& gate = vectors[gate_vector(instance)];
    const auto& sense = vectors[sense_vector(instance)];
    const auto& vth = vectors[instance.vth_vector];
    for (std::size_t j = 0; j < gate.size(); ++j) {
        double vgs = gate_source(instance, gate[j], supply[j]);
        if (vgs > end + 1e-9)
            break;
        curve.gate_voltage.push_back(vgs);
        curve.drain_current.push_back(sense[j]);
        curve.vth.push_back(magnitude_vth(instance, vth[j]));
    }
    return curve;
}

BiasState base_state(const std::vector<Instance>& instances, double temperature, double supply)
{
    BiasState state;
    state.temperature = temperature;
    state.supply = supply;
    state.drain_voltage = linear_drain_voltage;
    for (const auto& instance : instances) {
        InstanceBias bias;
        bias.index = instance.index;
        state.instances.push_back(bias);
    }
    return state;
}

struct Operating {
    std::vector<double> gate_voltage;
    std::vector<double> vth;
    std::vector<std::string> failure;
};

Operating operating_point(Analyses& analyses, const std::string& title, const std::vector<Instance>& instances,
                          double temperature, double supply, const std::vector<double>& currents)
{
    BiasState state = base_state(instances, temperature, supply);
    for (std::size_t k = 0; k < instances.size(); ++k) {
        state.instances[k].drive = resistance_open;
        state.instances[k].current = currents[k];
    }
    std::vector<std::string> names = {"supply"};
    for (const auto& instance : instances) {
        names.push_back(gate_vector(instance));
        names.push_back(instance.vth_vector);
    }
    auto vectors = analyses.run(title, analysis_commands("diode", state, {}), 1, names);
    Operating result;
    double supply_node = vectors["supply"][0];
    for (const auto& instance : instances) {
        result.gate_voltage.push_back(gate_source(instance, vectors[gate_vector(instance)][0], supply_node));
        try {
            result.vth.push_back(magnitude_vth(instance, vectors[instance.vth_vector][0]));
            result.failure.push_back("");
        } catch (const ExtractionError& error) {
            result.vth.push_back(NAN);
            result.failure.push_back(error.what());
        }
    }
    return result;
}


DeviceRow device_row(const Kit& kit, const Corner& corner, const Instance& instance, double temperature)
{
    DeviceRow row;
    row.kit = kit.name;
    row.device_class = instance.device->name;
    row.polarity = instance.device->polarity == Polarity::p ? "p" : "n";
    row.width = instance.geometry->width;
    row.length = instance.geometry->length;
    row.sets = join(instance.geometry->sets, " ");
    row.corner = corner.name;
    row.temperature = temperature;
    return row;
}

using Failures = std::vector<std::string>;

void fail_once(Failures& failures, std::size_t k, const std::string& stage, const std::string& reason)
{
    if (failures[k].empty())
        failures[k] = stage + ": " + reason;
}

std::vector<double> rated_supplies(const std::vector<Instance>& instances)
{
    std::vector<double> supplies;
    for (const auto& instance : instances) {
        double rated = instance.device->rated_supply;
        if (std::none_of(supplies.begin(), supplies.end(), [&](double s) { return std::fabs(s - rated) < 1e-9; }))
            supplies.push_back(rated);
    }
    return supplies;
}

bool rated_at(const Instance& instance, double rated)
{
    return std::fabs(instance.device->rated_supply - rated) < 1e-9;
}

TransferCurve up_to(const TransferCurve& curve, double end)
{
    TransferCurve part;
    for (std::size_t j = 0; j < curve.gate_voltage.size() && curve.gate_voltage[j] <= end + 1e-9; ++j) {
        part.gate_voltage.push_back(curve.gate_voltage[j]);
        part.drain_current.push_back(curve.drain_current[j]);
        part.vth.push_back(curve.vth[j]);
    }
    return part;
}

// linear-region connection: tie open, drain held, and devices of other supplies or failed ones off
BiasState linear_state(const std::vector<Instance>& instances, double temperature, double supply, double rated,
                       const Failures& failures)
{
    BiasState state = base_state(instances, temperature, supply);
    for (std::size_t k = 0; k < instances.size(); ++k) {
        auto& bias = state.instances[k];
        bias.tie = resistance_open;
        bias.drain = resistance_closed;
        if (!rated_at(instances[k], rated) || !failures[k].empty())
            bias.gain = 0;
    }
    return state;
}

// V_TH and vth of each device against one bias of the linear connection
struct Series {
    std::vector<double> bias;
    std::vector<double> threshold;
    std::vector<double> vth;
};

struct Family {
    std::string analysis;
    std::string bias_name;
    std::function<std::vector<double>(double rated)> values;
    std::function<void(BiasState&, double value)> apply;
    std::function<std::pair<double, double>(const Instance&, const TransferCurve&, const BiasState&)> read;
};

// one transfer sweep for each rated supply of the kit and each bias value of that supply
void sweep_family(Analyses& analyses, const std::vector<Instance>& instances, const Corner& corner,
                  double temperature, double supply, std::size_t points, const Family& family, Failures& failures,
                  std::vector<Series>& series)
{
    const auto names = curve_vectors(instances);
    for (double rated : rated_supplies(instances)) {
        for (double value : family.values(rated)) {
            std::string stage = family.analysis + " at " + format(temperature) + " C, " + family.bias_name + " " +
                                format(value) + " V";
            BiasState state = linear_state(instances, temperature, supply, rated, failures);
            family.apply(state, value);
            auto vectors = analyses.run(stage + ", " + std::to_string(points) + " points",
                                        analysis_commands(family.analysis, state,
                                                          {{"end", format(supply)}, {"step", format(sweep_step)}}),
                                        points, names);
            for (std::size_t k = 0; k < instances.size(); ++k) {
                if (!rated_at(instances[k], rated) || !failures[k].empty())
                    continue;
                try {
                    const Instance& instance = instances[k];
                    TransferCurve curve = device_curve(instance, vectors, sweep_end(*instance.device, corner));
                    auto [threshold, vth] = family.read(instance, curve, state);
                    series[k].bias.push_back(value);
                    series[k].threshold.push_back(threshold);
                    series[k].vth.push_back(vth);
                } catch (const ExtractionError& error) {
                    fail_once(failures, k, stage, error.what());
                }
            }
        }
    }
}

// V_TH at a constant current per square against V_DS
void measure_dibl(Analyses& analyses, const std::vector<Instance>& instances, const Corner& corner,
                  double temperature, double supply, std::size_t points, Failures& failures,
                  std::vector<DeviceTrends>& trends)
{
    Family family;
    family.analysis = "transfer_dibl";
    family.bias_name = "V_DS";
    family.values = [](double rated) {
        std::vector<double> values;
        for (int j = 0; j < dibl_points; ++j)
            values.push_back(dibl_first_drain_voltage + j * (rated - dibl_first_drain_voltage) / (dibl_points - 1));
        return values;
    };
    family.apply = [](BiasState& state, double value) { state.drain_voltage = value; };
    family.read = [](const Instance& instance, const TransferCurve& curve, const BiasState&) {
        double target = dibl_current_per_square * instance.geometry->width / instance.geometry->length;
        double gate = constant_current_voltage(curve.gate_voltage, curve.drain_current, target);
        return std::pair{gate, interpolate_linear(curve.gate_voltage, curve.vth, gate)};
    };
    std::vector<Series> series(instances.size());
    sweep_family(analyses, instances, corner, temperature, supply, points, family, failures, series);

    for (std::size_t k = 0; k < instances.size(); ++k) {
        if (!failures[k].empty())
            continue;
        try {
            auto fit = dibl_fit(series[k].bias, series[k].threshold);
            trends[k].dibl = fit.dibl;
            trends[k].dibl_error = fit.fit.slope_error;
            trends[k].dibl_vth = dibl_fit(series[k].bias, series[k].vth).dibl;
            trends[k].dibl_current =
                dibl_current_per_square * instances[k].geometry->width / instances[k].geometry->length;
        } catch (const ExtractionError& error) {
            fail_once(failures, k, "DIBL fit", error.what());
        }
    }
}

// maximum-gm V_TH against V_SB, with V_SB = 0 taken from transfer_lin
void measure_body(Analyses& analyses, const std::vector<Instance>& instances, const Corner& corner,
                  double temperature, double supply, std::size_t points, const std::vector<MaximumGmResult>& maximum,
                  Failures& failures, std::vector<DeviceTrends>& trends, std::vector<Series>& series)
{
    series.assign(instances.size(), Series{});
    for (std::size_t k = 0; k < instances.size(); ++k) {
        if (failures[k].empty())
            series[k] = {{0}, {maximum[k].threshold}, {maximum[k].vth}};
    }

    Family family;
    family.analysis = "body";
    family.bias_name = "V_SB";
    family.values = [](double rated) {
        std::vector<double> values;
        for (double fraction : body_fractions)
            values.push_back(fraction * rated);
        return values;
    };
    family.apply = [](BiasState& state, double value) { state.body_voltage = value; };
    family.read = [](const Instance&, const TransferCurve& curve, const BiasState& state) {
        auto gm = maximum_gm(curve, state.drain_voltage);
        return std::pair{gm.threshold, gm.vth};
    };
    sweep_family(analyses, instances, corner, temperature, supply, points, family, failures, series);

    for (std::size_t k = 0; k < instances.size(); ++k) {
        if (!failures[k].empty())
            continue;
        try {
            auto fit = fit_line(series[k].bias, series[k].threshold);
            trends[k].body = fit.slope;
            trends[k].body_error = fit.slope_error;
            trends[k].body_vth = fit_line(series[k].bias, series[k].vth).slope;
        } catch (const ExtractionError& error) {
            fail_once(failures, k, "body fit", error.what());
        }
    }
}

// lambda from the output sweep at V_GS2, theta from the diode_sweep curve
void measure_model_error(Analyses& analyses, const std::vector<Instance>& instances, double temperature,
                         double supply, std::size_t points, const std::vector<TwoCurrentResult>& two,
                         const std::vector<TransferCurve>& saturation, Failures& failures,
                         std::vector<DeviceTrends>& trends)
{
    const std::size_t count = instances.size();
    BiasState state = base_state(instances, temperature, supply);
    for (std::size_t k = 0; k < count; ++k) {
        auto& bias = state.instances[k];
        bias.tie = resistance_open;
        bias.drain = resistance_closed;
        bias.gain = 0;
        bias.offset = failures[k].empty() ? two[k].high_gate_voltage : 0;
    }
    std::vector<std::string> names = {"drainbias"};
    for (const auto& instance : instances)
        names.push_back(sense_vector(instance));
    std::string stage = "output at " + format(temperature) + " C";
    auto vectors = analyses.run(stage + ", V_GS2 of each device, " + std::to_string(points) + " points",
                                analysis_commands("output", state,
                                                  {{"end", format(supply)}, {"step", format(sweep_step)}}),
                                points, names);
    std::string term = "model-error term at " + format(temperature) + " C";
    for (std::size_t k = 0; k < count; ++k) {
        if (!failures[k].empty())
            continue;
        OutputConductance output;
        try {
            output = output_lambda(vectors["drainbias"], vectors[sense_vector(instances[k])],
                                   two[k].high_gate_voltage);
        } catch (const ExtractionError& error) {
            fail_once(failures, k, stage, error.what());
            continue;
        }
        try {
            auto fit = fit_theta(saturation[k].gate_voltage, saturation[k].drain_current, output.lambda);
            trends[k].lambda = output.lambda;
            trends[k].theta = fit.theta;
            trends[k].theta_threshold = fit.threshold;
            trends[k].theta_fit_error = fit.worst_relative_error;
            trends[k].model_error = model_error_term(output.lambda, fit.theta, two[k].high_excess);
        } catch (const ExtractionError& error) {
            fail_once(failures, k, term, error.what());
        }
    }
}

struct Rung {
    std::size_t index = 0;
    LadderRow row;
};

std::vector<Rung> run_ladder(Analyses& analyses, const std::vector<Instance>& instances, double temperature,
                             double supply, const WorkerOptions& options, const std::vector<TransferCurve>& transfer,
                             const std::vector<TwoCurrentResult>& two, const std::vector<RegressionResult>& regression,
                             const Failures& failures)
{
    const std::size_t count = instances.size();
    std::vector<Rung> rungs;
    for (double excess : ladder_excess) {
        bool main = std::fabs(excess - options.excess) < 1e-9;
        std::string at = "V_ex2 " + format(excess) + " V at " + format(temperature) + " C";
        std::vector<LadderRow> rows(count);
        std::vector<BiasChoice> choices(count);
        std::vector<bool> active(count, false);
        auto failed = [&](std::size_t k, const std::string& reason) {
            rows[k].status = "failed";
            rows[k].reason = reason;
            active[k] = false;
        };

        // bias of each device, or the reason it has none
        for (std::size_t k = 0; k < count; ++k) {
            rows[k].excess_target = excess;
            if (!failures[k].empty()) {
                failed(k, "the device failed, " + failures[k]);
                continue;
            }
            if (main) {
                rows[k].status = "run";
                rows[k].two_current = two[k];
                rows[k].regression = regression[k];
                continue;
            }
            double rated = instances[k].device->rated_supply;
            TransferCurve curve = up_to(transfer[k], rated);
            double reach = curve.gate_voltage.back() - curve.vth.back();
            if (reach < excess) {
                rows[k].status = "not_run";
                rows[k].reason = "V_GS2 would pass the rated supply of " + format(rated) + " V, where V_GS - vth is " +
                                 significant(reach, 4) + " V";
                continue;
            }
            try {
                choices[k] = choose_bias(curve, excess, options.ratio);
                active[k] = true;
            } catch (const ExtractionError& error) {
                failed(k, std::string("diode_transfer, ") + error.what());
            }
        }

        if (!main && std::count(active.begin(), active.end(), true) > 0) {
            // diode at I_D and n I_D
            std::vector<double> low(count, 0.0), high(count, 0.0);
            for (std::size_t k = 0; k < count; ++k) {
                if (active[k]) {
                    low[k] = choices[k].low_current;
                    high[k] = choices[k].high_current;
                }
            }
            Operating first = operating_point(analyses, "ladder " + at + ", diode at I_D", instances, temperature,
                                              supply, low);
            Operating second = operating_point(analyses, "ladder " + at + ", diode at n I_D", instances, temperature,
                                               supply, high);
            for (std::size_t k = 0; k < count; ++k) {
                if (!active[k])
                    continue;
                if (!first.failure[k].empty() || !second.failure[k].empty()) {
                    std::vector<std::string> reasons;
                    for (const auto& reason : {first.failure[k], second.failure[k]}) {
                        if (!reason.empty())
                            reasons.push_back(reason);
                    }
                    failed(k, "diode, " + join(reasons, ", "));
                    continue;
                }
                try {
                    rows[k].two_current = two_current(choices[k], options.ratio, first.gate_voltage[k], first.vth[k],
                                                      second.gate_voltage[k], second.vth[k]);
                } catch (const ExtractionError& error) {
                    failed(k, std::string("two-current, ") + error.what());
                }
            }

            // diode_sweep for linear regression
            BiasState state = base_state(instances, temperature, supply);
            for (std::size_t k = 0; k < count; ++k) {
                if (!active[k]) {
                    state.instances[k].gain = 0;
                    continue;
                }
                const auto& t = rows[k].two_current;
                state.instances[k].offset = t.low_gate_voltage;
                state.instances[k].gain = (t.high_gate_voltage - t.low_gate_voltage) / (regression_points - 1);
            }
            auto vectors = analyses.run("ladder " + at + ", diode_sweep, " + std::to_string(regression_points) +
                                            " points",
                                        analysis_commands("diode_sweep", state,
                                                          {{"points", std::to_string(regression_points)},
                                                           {"last", std::to_string(regression_points - 1)}}),
                                        regression_points, curve_vectors(instances));
            for (std::size_t k = 0; k < count; ++k) {
                if (!active[k])
                    continue;
                try {
                    TransferCurve curve = device_curve(instances[k], vectors, 1e9);
                    rows[k].regression = linear_regression(curve.gate_voltage, curve.drain_current, curve.vth);
                    rows[k].status = "run";
                } catch (const ExtractionError& error) {
                    failed(k, std::string("diode_sweep, ") + error.what());
                }
            }
        }

        for (std::size_t k = 0; k < count; ++k)
            rungs.push_back({k, rows[k]});
    }
    return rungs;
}


bool is_probe(const Geometry& geometry)
{
    return std::find(geometry.sets.begin(), geometry.sets.end(), "probe") != geometry.sets.end();
}

bool in_geometry_set(const Geometry& geometry, const std::string& set)
{
    return std::find(geometry.sets.begin(), geometry.sets.end(), set) != geometry.sets.end();
}

// the instance that a vth vector such as @m.xdut1.mname[vth] reads
std::string instance_path(const Instance& instance)
{
    std::string path = instance.vth_vector;
    if (!path.empty() && path.front() == '@')
        path.erase(0, 1);
    auto bracket = path.find('[');
    if (bracket != std::string::npos)
        path.erase(bracket);
    return path;
}

std::string cell_card_name(const DeviceClass& device, const Geometry& geometry, double scale)
{
    auto nanometres = [](double metres) { return std::to_string(std::lround(metres * 1e9)) + "n"; };
    return lower(device.name) + "_w" + nanometres(geometry.width * scale) + "_l" + nanometres(geometry.length * scale);
}

// figures at the Liberty temperature that the cards start from
struct CardInputs {
    std::vector<ResultRow> rows;
    std::vector<MaximumGmResult> maximum;
    std::vector<DeviceTrends> trends;
    std::vector<Series> body;
    Failures failures;
};

std::vector<CardResult> run_cards(Analyses& analyses, Session& session, const Kit& kit, const Corner& corner,
                                  const std::vector<Instance>& instances, double supply, const CardInputs& in,
                                  const WorkerOptions& options, const fs::path& folder, Progress& progress,
                                  std::vector<CardJob>& jobs)
{
    const double temperature = corner.header.nominal_temperature;
    const double liberty = corner.header.nominal_voltage;

    // classes and their devices
    std::set<std::string> cell_classes;
    for (const auto& cell : kit.cells)
        cell_classes.insert(cell.classes.begin(), cell.classes.end());
    std::vector<const DeviceClass*> classes;
    for (const auto& device : kit.classes) {
        if (device.oxide_thickness.empty() || options.cards == CardClasses::none)
            continue;
        if (options.cards == CardClasses::cell_classes && !cell_classes.count(device.name))
            continue;
        classes.push_back(&device);
    }
    if (classes.empty())
        return {};

    std::vector<std::size_t> members;
    std::map<std::size_t, CardDevice> data;
    for (std::size_t k = 0; k < instances.size(); ++k) {
        const auto& instance = instances[k];
        if (std::find(classes.begin(), classes.end(), instance.device) == classes.end() || is_probe(*instance.geometry))
            continue;
        std::string label = instance.device->name + " W=" + format(instance.geometry->width) +
                            " L=" + format(instance.geometry->length);
        if (!in.failures[k].empty())
            throw ExtractionError("the cards of " + instance.device->name + " need " + label +
                                  ", whose extraction failed: " + in.failures[k]);
        CardDevice device;
        device.label = label;
        device.width = instance.geometry->width;
        device.length = instance.geometry->length;
        device.scale = kit.geometry_scale;
        device.body = in.body[k].bias;
        device.threshold = in.body[k].threshold;
        double end = sweep_end(*instance.device, corner);
        for (double threshold : device.threshold)
            device.gates.push_back(gate_values(threshold, end, liberty, card_gate_count));
        device.drain = drain_values(end, liberty);
        device.current.resize(device.body.size());
        for (std::size_t s = 0; s < device.body.size(); ++s)
            device.current[s].assign(device.gates[s].values.size(), std::vector<double>(device.drain.size(), 0.0));
        members.push_back(k);
        data[k] = device;
    }

    // kit output sweeps at every V_SB and V_GS step
    double card_step = 1;
    std::vector<Instance> member_instances;
    for (std::size_t k : members)
        member_instances.push_back(instances[k]);
    for (double rated : rated_supplies(member_instances)) {
        std::vector<std::size_t> group;
        for (std::size_t k : members) {
            if (rated_at(instances[k], rated))
                group.push_back(k);
        }
        const auto& bodies = data[group.front()].body;
        std::size_t steps = 0;
        for (std::size_t k : group) {
            if (data[k].body.size() != bodies.size())
                throw ExtractionError("the body sweeps of the card devices differ in their V_SB");
            for (const auto& gates : data[k].gates)
                steps = std::max(steps, gates.values.size());
        }
        std::vector<std::string> names = {"drainbias"};
        for (std::size_t k : group)
            names.push_back(sense_vector(instances[k]));

        // the coarsest step that holds every card drain voltage, because a drain sweep of the whole kit circuit is slow
        double step = 0;
        for (double candidate : card_sweep_steps) {
            auto on_grid = [&](double value) {
                return std::fabs(value / candidate - std::round(value / candidate)) < 1e-6;
            };
            bool fits = on_grid(supply);
            for (std::size_t k : group) {
                for (double value : data[k].drain)
                    fits = fits && on_grid(value);
            }
            if (fits) {
                step = candidate;
                break;
            }
        }
        if (step == 0)
            throw ExtractionError("the card drain voltages of " + format(rated) + " V classes lie on no " +
                                  format(card_sweep_steps[std::size(card_sweep_steps) - 1]) + " V grid");
        card_step = std::min(card_step, step);
        std::size_t card_points = static_cast<std::size_t>(std::lround(supply / step)) + 1;
        for (std::size_t s = 0; s < bodies.size(); ++s) {
            for (std::size_t j = 0; j < steps; ++j) {
                BiasState state = base_state(instances, temperature, supply);
                for (auto& bias : state.instances) {
                    bias.tie = resistance_open;
                    bias.drain = resistance_closed;
                    bias.gain = 0;
                }
                for (std::size_t k : group) {
                    const auto& values = data[k].gates[s].values;
                    if (j < values.size())
                        state.instances[k].offset = values[j];
                }
                state.body_voltage = bodies[s];
                std::string title = "card output at " + format(temperature) + " C, V_SB " + format(bodies[s]) +
                                    " V, V_GS step " + std::to_string(j + 1) + " of " + std::to_string(steps) + ", " +
                                    std::to_string(card_points) + " points";
                auto vectors = analyses.run(title,
                                            analysis_commands("output", state,
                                                              {{"end", format(supply)}, {"step", format(step)}}),
                                            card_points, names);
                const auto& drain = vectors["drainbias"];
                for (std::size_t k : group) {
                    auto& device = data[k];
                    if (j >= device.gates[s].values.size())
                        continue;
                    const auto& sense = vectors[sense_vector(instances[k])];
                    for (std::size_t d = 0; d < device.drain.size(); ++d) {
                        auto index = static_cast<std::size_t>(std::lround(device.drain[d] / step));
                        if (index >= drain.size() || std::fabs(drain[index] - device.drain[d]) > 1e-9)
                            throw ExtractionError("the card output sweep has no point at V_DS " +
                                                  format(device.drain[d]) + " V");
                        device.current[s][j][d] = std::fabs(sense[index]);
                    }
                }
            }
        }
    }

    // oxide thickness of every card device
    std::map<std::size_t, double> tox;
    for (const DeviceClass* device : classes) {
        double least = 0, greatest = 0;
        std::size_t devices = 0, cached = 0;
        for (std::size_t k : members) {
            if (instances[k].device != device)
                continue;
            bool from_cache = false;
            double value = analyses.model_parameter(instance_path(instances[k]), device->oxide_thickness, device->name,
                                                    from_cache);
            tox[k] = value;
            least = devices == 0 ? value : std::min(least, value);
            greatest = devices == 0 ? value : std::max(greatest, value);
            ++devices;
            cached += from_cache ? 1 : 0;
        }
        if (devices == 0)
            continue;
        std::string thickness = format(least * 1e9) + (greatest > least ? " to " + format(greatest * 1e9) : "") + " nm";
        progress.stage("oxide thickness " + device->oxide_thickness + " of " + device->name + ": " + thickness +
                       " on " + std::to_string(devices) + " card devices, " + std::to_string(cached) +
                       " from the cache");
    }

    // class card, then the cell cards from it
    auto trends = class_trends(in.rows);
    auto trend_slope = [&](const DeviceClass& device, const std::string& name) {
        for (const auto& trend : trends) {
            if (trend.device_class == device.name && trend.trend == name)
                return trend.slope * 1e-3;
        }
        throw ExtractionError("class " + device.name + " has no " + name + " trend at " + format(temperature) + " C");
    };
    std::vector<CardResult> results;
    for (const DeviceClass* device : classes) {
        std::vector<std::size_t> own;
        for (std::size_t k : members) {
            if (instances[k].device == device)
                own.push_back(k);
        }
        std::sort(own.begin(), own.end(), [&](std::size_t a, std::size_t b) {
            const auto& x = *instances[a].geometry;
            const auto& y = *instances[b].geometry;
            return x.length != y.length ? x.length < y.length : x.width < y.width;
        });
        std::size_t longest = own.front();
        double shortest_length = 1e300, least_width = 1e300;
        for (std::size_t k : own) {
            const auto& geometry = *instances[k].geometry;
            if (in_geometry_set(geometry, "length") &&
                (!in_geometry_set(*instances[longest].geometry, "length") ||
                 geometry.length > instances[longest].geometry->length))
                longest = k;
            shortest_length = std::min(shortest_length, geometry.length);
            least_width = std::min(least_width, geometry.width);
        }
        const double scale = kit.geometry_scale;
        CardFigures figures;
        figures.threshold = in.maximum[longest].threshold;
        figures.transconductance = in.maximum[longest].transconductance;
        figures.linear_drain_voltage = in.maximum[longest].drain_voltage;
        figures.theta = in.trends[longest].theta;
        figures.dibl = trend_slope(*device, "dibl");
        figures.width_slope = trend_slope(*device, "width") * scale;
        figures.roll_off_slope = trend_slope(*device, "rolloff") * scale;
        figures.longest_width = instances[longest].geometry->width * scale;
        figures.longest_length = instances[longest].geometry->length * scale;
        figures.shortest_length = shortest_length * scale;
        figures.least_width = least_width * scale;
        figures.longest_body = data[longest].body;
        figures.longest_threshold = data[longest].threshold;

        CardJob job;
        job.kit = kit.name;
        job.corner = corner.name;
        job.device_class = device->name;
        job.kind = "class";
        job.temperature = temperature;
        job.drain_step = card_step;
        for (std::size_t k : own)
            job.devices.push_back(data[k]);
        job.held_out = own.size() / 2;
        job.figures = figures;
        job.start = start_card(figures, lower(device->name) + "_class", device->polarity, tox[longest], temperature);
        job.folder = folder / "cards";
        job.progress = [&progress, name = device->name](int evaluations, double worst) {
            progress.stage("class card of " + name + ", " + std::to_string(evaluations) +
                           " evaluations, least fit-set worst so far " + fixed(worst * 100, 2) + "%");
        };
        progress.stage("class card of " + device->name + ", " + std::to_string(own.size()) + " geometries, " +
                       job.devices[job.held_out].label + " held for the check set");
        jobs.push_back(job);
        auto fitted = fit_card(session, job, liberty);
        progress.stage("class card of " + device->name + ": check-set worst " + fixed(fitted.check.worst * 100, 2) +
                       "%, median " + fixed(fitted.check.median * 100, 2) + "%, " +
                       std::to_string(fitted.outcome.evaluations) + " evaluations");
        results.push_back(fitted);
        const Level3Card class_card = fitted.card;

        std::vector<const Geometry*> done;
        for (const auto& cell : kit.cells) {
            for (const auto& used : cell.geometries) {
                if (used.device_class != device->name)
                    continue;
                const Geometry* geometry = nullptr;
                std::size_t at = 0;
                for (std::size_t k : own) {
                    const auto& candidate = *instances[k].geometry;
                    if (std::fabs(candidate.width - used.width) < 1e-9 && std::fabs(candidate.length - used.length) < 1e-9 &&
                        candidate.fingers == used.fingers) {
                        geometry = &candidate;
                        at = k;
                    }
                }
                if (!geometry)
                    throw InputError("cell " + cell.name + " uses " + device->name + " W=" + format(used.width) +
                                     " L=" + format(used.length) + ", which " + kit.file.string() +
                                     " does not list among its geometries");
                if (std::find(done.begin(), done.end(), geometry) != done.end())
                    continue;
                done.push_back(geometry);

                CardJob cell_job = job;
                cell_job.kind = "cell";
                cell_job.devices = {data[at]};
                cell_job.held_out = std::numeric_limits<std::size_t>::max();
                cell_job.start.card = class_card;
                cell_job.start.card.name = cell_card_name(*device, *geometry, scale);
                cell_job.start.card.tox = tox[at];
                cell_job.start.notes = {"starts from the class card and keeps its DELTA and XJ"};
                cell_job.fixed = {DELTA, XJ};
                cell_job.progress = [&progress, name = cell_card_name(*device, *geometry, scale)](int evaluations,
                                                                                                 double worst) {
                    progress.stage("cell card " + name + ", " + std::to_string(evaluations) +
                                   " evaluations, least fit-set worst so far " + fixed(worst * 100, 2) + "%");
                };
                progress.stage("cell card " + cell_job.start.card.name + " of " + data[at].label + ", used by " +
                               cell.name);
                jobs.push_back(cell_job);
                auto cell_fitted = fit_card(session, cell_job, liberty);
                progress.stage("cell card " + cell_job.start.card.name + ": check-set worst " +
                               fixed(cell_fitted.check.worst * 100, 2) + "%, median " +
                               fixed(cell_fitted.check.median * 100, 2) + "%, " +
                               std::to_string(cell_fitted.outcome.evaluations) + " evaluations");
                results.push_back(cell_fitted);
            }
        }
    }

    // card files and tables
    fs::create_directories(folder / "cards");
    for (const auto& result : results) {
        fs::path file = folder / "cards" / card_file_name(result);
        std::string text = card_text(result.card, card_comment(result));
        write_whole_file(file, [&](std::ostream& out) { out << text; });
    }
    write_card_table(folder / "cards.csv", results);
    write_card_checks(folder / "card_checks.csv", results);
    return results;
}
}

double vth_magnitude(const DeviceClass& device, double value)
{
    bool p = device.polarity == Polarity::p;
    double magnitude = device.vth_signed && p ? -value : value;
    if (!(magnitude > 0)) {
        std::ostringstream out;
        out << "vth of " << device.name << " reads " << value << " V, which does not fit the kit's "
            << (device.vth_signed ? "signed" : "magnitude") << " convention for " << (p ? "a p" : "an n")
            << "-channel enhancement device";
        throw ExtractionError(out.str());
    }
    return magnitude;
}

AnalysisCommands analysis_commands(const std::string& template_name, const BiasState& state, const Fields& fields)
{
    const std::string instance_text = read_template("instance_bias");
    std::string block;
    for (const auto& bias : state.instances) {
        block += fill_template(instance_text,
                               {{"index", std::to_string(bias.index)},
                                {"drive", format(bias.drive)},
                                {"tie", format(bias.tie)},
                                {"drain", format(bias.drain)},
                                {"current", format(bias.current)},
                                {"offset", format(bias.offset)},
                                {"gain", format(bias.gain)}},
                               "instance_bias");
    }
    Fields all = fields;
    all["temperature"] = format(state.temperature);
    all["supply"] = format(state.supply);
    all["drain_voltage"] = format(state.drain_voltage);
    all["body_voltage"] = format(state.body_voltage);
    all["instances"] = block;
    std::string text = fill_template(read_template(template_name), all, template_name);

    std::vector<std::string> lines = command_lines(text);
    if (lines.empty())
        throw InputError("template " + template_name + " holds no command");
    AnalysisCommands commands;
    commands.analysis = lines.back();
    lines.pop_back();
    commands.state = lines;
    return commands;
}

double sweep_end(const DeviceClass& device, const Corner& corner)
{
    return std::max(device.rated_supply, corner.header.nominal_voltage);
}

WorkerResults run_worker(const Kit& kit, const WorkerOptions& options)
{
    const Corner& corner = kit.corner(options.corner);
    Progress progress(options.progress_prefix.empty() ? kit.name + "/" + corner.name + ": "
                                                       : options.progress_prefix);
    fs::path folder = fs::absolute(options.folder);
    std::optional<Cache> cache;
    if (!options.cache.empty())
        cache.emplace(fs::absolute(options.cache));
    prepare_folder(kit, folder);

    Session& session = Session::instance();
    session.initialize(folder / "ngspice.log");

    std::vector<Instance> instances;
    std::string models = options.models.empty() ? corner.models : options.models;
    std::string deck = build_deck(kit, corner, models, instances);
    {
        std::ofstream out(folder / "kit_circuit.sp");
        out << deck;
        if (!out)
            throw InputError("cannot write " + (folder / "kit_circuit.sp").string());
    }
    std::string context;
    if (cache) {
        progress.stage("cache " + cache->folder().string());
        std::string spiceinit = read_text(folder / ".spiceinit");
        check_model_coverage(reached_model_files(models, spiceinit, folder), kit.model_folders, kit.file.string());
        context = context_key(deck, spiceinit, kit.model_folders, session.version());
    }
    auto load = [&]() {
        progress.stage("load " + std::to_string(instances.size()) + " instances of " +
                       std::to_string(kit.classes.size()) + " classes, " + session.version());
        session.load(folder / "kit_circuit.sp");
        progress.stage("loaded");
    };
    Analyses analyses(session, std::move(cache), context, progress, load, folder / "kit_circuit.sp");

    double supply = highest_supply(kit, corner);
    std::size_t points = static_cast<std::size_t>(std::lround(supply / sweep_step)) + 1;
    const std::vector<std::string> names = curve_vectors(instances);
    const std::size_t count = instances.size();

    struct Temperature {
        double value;
        std::vector<std::string> roles;
    };
    std::vector<Temperature> temperatures;
    double liberty_temperature = corner.header.nominal_temperature;
    if (std::fabs(liberty_temperature - room_temperature) < 1e-9) {
        temperatures.push_back({liberty_temperature, {"liberty", "25C"}});
    } else {
        temperatures.push_back({liberty_temperature, {"liberty"}});
        temperatures.push_back({room_temperature, {"25C"}});
    }

    WorkerResults results;
    auto& rows = results.rows;
    CardInputs card_inputs;
    for (const auto& temperature : temperatures) {
        std::string at = format(temperature.value) + " C";
        std::vector<std::string> failures(count);
        auto fail = [&](std::size_t k, const std::string& stage, const std::string& reason) {
            if (failures[k].empty())
                failures[k] = stage + ": " + reason;
        };

        // diode_transfer
        BiasState state = base_state(instances, temperature.value, supply);
        auto vectors = analyses.run("diode_transfer at " + at + ", " + std::to_string(points) + " points",
                                    analysis_commands("diode_transfer", state,
                                                      {{"end", format(supply)}, {"step", format(sweep_step)}}),
                                    points, names);
        std::vector<BiasChoice> choices(count);
        std::vector<double> low(count, 0.0), high(count, 0.0);
        std::vector<TransferCurve> transfer(count);
        for (std::size_t k = 0; k < count; ++k) {
            try {
                TransferCurve curve = device_curve(instances[k], vectors, sweep_end(*instances[k].device, corner));
                transfer[k] = curve;
                choices[k] = choose_bias(curve, options.excess, options.ratio);
                low[k] = choices[k].low_current;
                high[k] = choices[k].high_current;
            } catch (const ExtractionError& error) {
                fail(k, "diode_transfer", error.what());
            }
        }

        // diode at I_D and n I_D
        Operating first = operating_point(analyses, "diode at I_D at " + at, instances, temperature.value, supply, low);
        Operating second = operating_point(analyses, "diode at " + format(options.ratio) + " I_D at " + at, instances,
                                           temperature.value, supply, high);
        std::vector<TwoCurrentResult> two(count);
        for (std::size_t k = 0; k < count; ++k) {
            if (!first.failure[k].empty())
                fail(k, "diode at I_D", first.failure[k]);
            if (!second.failure[k].empty())
                fail(k, "diode at n I_D", second.failure[k]);
            if (!failures[k].empty())
                continue;
            try {
                two[k] = two_current(choices[k], options.ratio, first.gate_voltage[k], first.vth[k],
                                     second.gate_voltage[k], second.vth[k]);
            } catch (const ExtractionError& error) {
                fail(k, "two-current", error.what());
            }
        }

        // diode_sweep from V_GS1 to V_GS2
        state = base_state(instances, temperature.value, supply);
        for (std::size_t k = 0; k < count; ++k) {
            if (!failures[k].empty()) {
                state.instances[k].gain = 0;
                continue;
            }
            state.instances[k].offset = two[k].low_gate_voltage;
            state.instances[k].gain = (two[k].high_gate_voltage - two[k].low_gate_voltage) / (regression_points - 1);
        }
        vectors = analyses.run("diode_sweep at " + at + ", " + std::to_string(regression_points) + " points",
                               analysis_commands("diode_sweep", state,
                                                 {{"points", std::to_string(regression_points)},
                                                  {"last", std::to_string(regression_points - 1)}}),
                               regression_points, names);
        std::vector<RegressionResult> regression(count);
        std::vector<TransferCurve> saturation(count);
        for (std::size_t k = 0; k < count; ++k) {
            if (!failures[k].empty())
                continue;
            try {
                TransferCurve curve = device_curve(instances[k], vectors, 1e9);
                regression[k] = linear_regression(curve.gate_voltage, curve.drain_current, curve.vth);
                saturation[k] = curve;
            } catch (const ExtractionError& error) {
                fail(k, "diode_sweep", error.what());
            }
        }

        // transfer_lin
        state = base_state(instances, temperature.value, supply);
        for (auto& bias : state.instances) {
            bias.tie = resistance_open;
            bias.drain = resistance_closed;
        }
        vectors = analyses.run("transfer_lin at " + at + ", " + std::to_string(points) + " points",
                               analysis_commands("transfer_lin", state,
                                                 {{"end", format(supply)}, {"step", format(sweep_step)}}),
                               points, names);
        std::vector<MaximumGmResult> maximum(count);
        for (std::size_t k = 0; k < count; ++k) {
            if (!failures[k].empty())
                continue;
            try {
                TransferCurve curve = device_curve(instances[k], vectors, sweep_end(*instances[k].device, corner));
                maximum[k] = maximum_gm(curve, state.drain_voltage);
            } catch (const ExtractionError& error) {
                fail(k, "transfer_lin", error.what());
            }
        }

        // trends, model-error term and ladder
        std::vector<DeviceTrends> trends(count);
        measure_dibl(analyses, instances, corner, temperature.value, supply, points, failures, trends);
        std::vector<Series> body;
        measure_body(analyses, instances, corner, temperature.value, supply, points, maximum, failures, trends, body);
        measure_model_error(analyses, instances, temperature.value, supply, points, two, saturation, failures, trends);
        std::vector<Rung> ladder;
        if (options.ladder)
            ladder = run_ladder(analyses, instances, temperature.value, supply, options, transfer, two, regression,
                                failures);

        std::vector<ResultRow> temperature_rows;
        for (std::size_t k = 0; k < count; ++k) {
            const Instance& instance = instances[k];
            ResultRow row;
            static_cast<DeviceRow&>(row) = device_row(kit, corner, instance, temperature.value);
            row.ok = failures[k].empty();
            row.reason = failures[k];
            if (row.ok) {
                row.two_current = two[k];
                row.regression = regression[k];
                row.maximum_gm = maximum[k];
                row.trends = trends[k];
            }
            for (const auto& role : temperature.roles) {
                row.role = role;
                rows.push_back(row);
            }
            row.role = temperature.roles.front();
            temperature_rows.push_back(row);
        }
        if (temperature.roles.front() == "liberty")
            card_inputs = {temperature_rows, maximum, trends, body, failures};
        for (auto rung : ladder) {
            LadderRow row = rung.row;
            static_cast<DeviceRow&>(row) = device_row(kit, corner, instances[rung.index], temperature.value);
            for (const auto& role : temperature.roles) {
                row.role = role;
                results.ladder.push_back(row);
            }
        }
    }

    std::size_t failed = std::count_if(rows.begin(), rows.end(), [](const ResultRow& row) { return !row.ok; });
    write_results(folder / "results.csv", rows);
    write_ladder(folder / "ladder.csv", results.ladder);
    progress.stage("wrote " + std::to_string(rows.size()) + " rows, " + std::to_string(failed) + " failed");

    if (failed == 0) {
        results.cards = run_cards(analyses, session, kit, corner, instances, supply, card_inputs, options,
                                  folder, progress, results.card_jobs);
        if (!results.cards.empty()) {
            auto cells = std::count_if(results.cards.begin(), results.cards.end(),
                                       [](const CardResult& card) { return card.kind == "cell"; });
            auto count = [](std::size_t number, const std::string& what) {
                return std::to_string(number) + " " + what + (number == 1 ? "" : "s");
            };
            progress.stage("fitted " + count(results.cards.size() - cells, "class card") + " and " +
                           count(cells, "cell card") + "; the card check decides which go into the card library");
        }
    } else if (options.cards != CardClasses::none) {
        progress.stage("no cards fitted, because " + std::to_string(failed) + " rows failed");
    }
    return results;
}

}
