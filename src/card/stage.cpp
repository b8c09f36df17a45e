#include "card/stage.h"
#include "card/fit_cache.h"
#include "csv.h"
#include "extract/capacitance.h"
#include "error.h"
#include "text.h"
#include "trend/class_trends.h"
#include "tolerance.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <set>

namespace fs = std::filesystem;

namespace uvt {

namespace {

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

}

std::vector<CardResult> fit_cards(Analyses& analyses, Session& session, const Kit& kit, const Corner& corner,
                                  const KitCircuit& circuit, const CardInputs& in, CardClasses chosen,
                                  bool floors, const fs::path& folder, const ProgressLine& progress,
                                  std::vector<CardJob>& jobs)
{
    const auto& instances = circuit.instances;
    const double supply = circuit.supply;
    const double temperature = corner.header.nom_temperature;
    const double liberty = corner.header.nom_voltage;

    // classes and their devices
    std::set<std::string> cell_classes;
    for (const auto& cell : kit.cells)
        cell_classes.insert(cell.classes.begin(), cell.classes.end());
    std::vector<const DeviceClass*> classes;
    for (const auto& device : kit.classes) {
        if (device.oxide_thickness.empty() || chosen == CardClasses::none)
            continue;
        if (chosen == CardClasses::cell_classes && !cell_classes.count(device.name))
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
        std::string label = instance.device->name + " W=" + bias_value(instance.geometry->width) +
                            " L=" + bias_value(instance.geometry->length);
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
            throw ExtractionError("the card drain voltages of " + bias_value(rated) + " V classes lie on no " +
                                  bias_value(card_sweep_steps[std::size(card_sweep_steps) - 1]) + " V grid");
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
                std::string title = "card output at " + bias_value(temperature) + " C, V_SB " + bias_value(bodies[s]) +
                                    " V, V_GS step " + std::to_string(j + 1) + " of " + std::to_string(steps) + ", " +
                                    std::to_string(card_points) + " points";
                auto vectors = analyses.run(title,
                                            analysis_commands("output", state,
                                                              {{"end", bias_value(supply)}, {"step", bias_value(step)}}),
                                            card_points, names);
                const auto& drain = vectors["drainbias"];
                for (std::size_t k : group) {
                    auto& device = data[k];
                    if (j >= device.gates[s].values.size())
                        continue;
                    const auto& sense = vectors[sense_vector(instances[k])];
                    for (std::size_t d = 0; d < device.drain.size(); ++d) {
                        auto index = static_cast<std::size_t>(std::lround(device.drain[d] / step));
                        if (index >= drain.size() || std::fabs(drain[index] - device.drain[d]) > voltage_tolerance)
                            throw ExtractionError("the card output sweep has no point at V_DS " +
                                                  bias_value(device.drain[d]) + " V");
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
        std::string thickness = bias_value(least * 1e9) + (greatest > least ? " to " + bias_value(greatest * 1e9) : "") + " nm";
        progress("oxide thickness " + device->oxide_thickness + " of " + device->name + ": " + thickness +
                       " on " + std::to_string(devices) + " card devices, " + std::to_string(cached) +
                       " from the cache");
    }

    // Capacitance template of the card devices at the shortest length and of the
    // cell sizes, at V_GS 0 and the card's V_GS at V_SB 0. A long device carries an
    // intrinsic C_gd even in accumulation (sky130 nfet_01v8 W=4 L=15 at ss gives
    // -1.4e-15 F at V_GS -0.6 V), so it would pass for a negative overlap.
    std::vector<std::size_t> carriers;
    std::vector<JunctionInstance> capacitance_devices;
    for (std::size_t k : members) {
        const auto& geometry = *instances[k].geometry;
        if (in_geometry_set(geometry, "width") || in_geometry_set(geometry, "cell")) {
            carriers.push_back(k);
            capacitance_devices.push_back({instances[k].device, &geometry, "", "kit default junction"});
        }
    }

    // and of each cell size whose netlist gives its junction, with a twin of doubled areas that splits area from perimeter
    std::vector<std::size_t> junction_members;
    std::vector<const Geometry*> junction_geometries;
    std::vector<std::string> junction_cells;
    for (const auto& cell : kit.cells) {
        for (const auto& used : cell.geometries) {
            if (!used.junction.given)
                continue;
            for (std::size_t k : members) {
                const auto& candidate = *instances[k].geometry;
                if (instances[k].device->name != used.device_class ||
                    std::fabs(candidate.width - used.width) >= size_tolerance ||
                    std::fabs(candidate.length - used.length) >= size_tolerance || candidate.fingers != used.fingers ||
                    std::find(junction_geometries.begin(), junction_geometries.end(), &candidate) !=
                        junction_geometries.end())
                    continue;
                const Junction& junction = used.junction;
                auto text = [](double drain_area, double source_area, const Junction& given) {
                    return "ad=" + bias_value(drain_area) + " as=" + bias_value(source_area) +
                           " pd=" + bias_value(given.drain_perimeter) + " ps=" + bias_value(given.source_perimeter);
                };
                capacitance_devices.push_back({instances[k].device, &candidate,
                                               text(junction.drain_area, junction.source_area, junction),
                                               "junction of cell " + cell.name});
                capacitance_devices.push_back({instances[k].device, &candidate,
                                               text(2 * junction.drain_area, 2 * junction.source_area, junction),
                                               "junction of cell " + cell.name + ", areas doubled"});
                junction_members.push_back(k);
                junction_geometries.push_back(&candidate);
                junction_cells.push_back(cell.name);
            }
        }
    }

    // One circuit of those devices alone, because every analysis of the kit
    // circuit first sends the bias of all its instances, 2 to 5 s on sky130.
    std::map<const Geometry*, std::pair<std::vector<KitCapacitance>, std::string>> cell_capacitance;
    if (!capacitance_devices.empty()) {
        const KitCircuit capacitance_circuit = build_junction_circuit(kit, corner, circuit.models, capacitance_devices);
        const fs::path deck = folder / "capacitance_circuit.sp";
        write_whole_file(deck, [&](std::ostream& out) { out << capacitance_circuit.text; });
        std::string context = context_key(capacitance_circuit.text, read_text(folder / ".spiceinit"),
                                          kit.model_folders, session.version());
        auto load = [&]() {
            progress("load " + std::to_string(capacitance_devices.size()) + " instances for the capacitance template");
            session.load(deck);
        };
        Analyses capacitance_analyses = analyses.for_circuit(context, load, deck);
        std::vector<std::size_t> chosen;
        std::vector<std::vector<double>> gates;
        for (std::size_t k = 0; k < capacitance_circuit.instances.size(); ++k) {
            chosen.push_back(k);
            std::size_t member = k < carriers.size() ? carriers[k] : junction_members[(k - carriers.size()) / 2];
            gates.push_back(data[member].gates.front().values);
        }
        auto figures =
            measure_capacitance(capacitance_analyses, capacitance_circuit, corner, chosen, gates, temperature);
        for (std::size_t m = 0; m < carriers.size(); ++m) {
            data[carriers[m]].capacitance = {figures[m]};
            data[carriers[m]].junction = "kit default";
        }
        for (std::size_t k = 0; k < junction_geometries.size(); ++k)
            cell_capacitance[junction_geometries[k]] = {
                {figures[carriers.size() + 2 * k], figures[carriers.size() + 2 * k + 1]},
                "netlist of cell " + junction_cells[k]};
    }

    // class card, then the cell cards from it
    auto trends = class_trends(in.rows);
    auto trend_slope = [&](const DeviceClass& device, const std::string& name) {
        for (const auto& trend : trends) {
            if (trend.device_class == device.name && trend.trend == name)
                return trend.slope * 1e-3;
        }
        throw ExtractionError("class " + device.name + " has no " + name + " trend at " + bias_value(temperature) + " C");
    };
    auto fit = [&](const CardJob& card_job, std::string& source) {
        bool from_cache = false;
        auto fitted = cached_fit(analyses.cache(), fit_key(card_job, liberty, session.version()),
                                 [&] { return fit_card(session, card_job, liberty); }, from_cache);
        source = from_cache ? ", from the cache" : "";
        return fitted;
    };
    std::vector<CardResult> results;
    for (const DeviceClass* device : classes) {
        std::vector<std::size_t> own;
        for (std::size_t k : members) {
            if (instances[k].device == device)
                own.push_back(k);
        }
        std::sort(own.begin(), own.end(), [&](std::size_t a, std::size_t b) {
            const auto& first = *instances[a].geometry;
            const auto& second = *instances[b].geometry;
            return first.length != second.length ? first.length < second.length : first.width < second.width;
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
        for (std::size_t k : own)
            job.devices.push_back(data[k]);
        job.held_out = own.size() / 2;
        job.figures = figures;
        job.start = start_card(figures, lower(device->name) + "_class", device->polarity, tox[longest], temperature);
        job.folder = folder / "cards";
        job.progress = [progress, name = device->name](int evaluations, double worst) {
            progress("class card of " + name + ", " + std::to_string(evaluations) +
                           " evaluations, least fit-set worst so far " + fixed(worst * 100, 2) + "%");
        };
        progress("class card of " + device->name + ", " + std::to_string(own.size()) + " geometries, " +
                       job.devices[job.held_out].label + " held for the check set");
        jobs.push_back(job);
        std::string source;
        auto fitted = fit(job, source);
        progress("class card of " + device->name + ": check-set worst " + fixed(fitted.check.worst * 100, 2) +
                       "%, median " + fixed(fitted.check.median * 100, 2) + "%, " +
                       std::to_string(fitted.outcome.evaluations) + " evaluations" + source);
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
                    if (std::fabs(candidate.width - used.width) < size_tolerance && std::fabs(candidate.length - used.length) < size_tolerance &&
                        candidate.fingers == used.fingers) {
                        geometry = &candidate;
                        at = k;
                    }
                }
                if (!geometry)
                    throw InputError("cell " + cell.name + " uses " + device->name + " W=" + bias_value(used.width) +
                                     " L=" + bias_value(used.length) + ", which " + kit.file.string() +
                                     " does not list among its geometries");
                if (std::find(done.begin(), done.end(), geometry) != done.end())
                    continue;
                done.push_back(geometry);

                // the device's own figures with the class trends
                CardFigures own_figures = figures;
                own_figures.threshold = in.maximum[at].threshold;
                own_figures.transconductance = in.maximum[at].transconductance;
                own_figures.linear_drain_voltage = in.maximum[at].drain_voltage;
                own_figures.theta = in.trends[at].theta;
                own_figures.longest_width = geometry->width * scale;
                own_figures.longest_length = geometry->length * scale;
                own_figures.longest_body = data[at].body;
                own_figures.longest_threshold = data[at].threshold;

                CardJob cell_job = job;
                cell_job.kind = "cell";
                cell_job.devices = {data[at]};
                auto junction = cell_capacitance.find(geometry);
                if (junction != cell_capacitance.end()) {
                    cell_job.devices[0].capacitance = junction->second.first;
                    cell_job.devices[0].junction = junction->second.second;
                }
                cell_job.held_out = std::numeric_limits<std::size_t>::max();
                cell_job.figures = own_figures;
                cell_job.start = start_card(own_figures, cell_card_name(*device, *geometry, scale), device->polarity,
                                            tox[at], temperature);
                cell_job.start.card.values[DELTA] = class_card.values[DELTA];
                cell_job.start.card.values[XJ] = class_card.values[XJ];
                cell_job.start.notes.push_back("keeps DELTA and XJ of the class card");
                cell_job.given_starts = {class_card};
                cell_job.fixed = {DELTA, XJ};
                cell_job.progress = [progress, name = cell_card_name(*device, *geometry, scale)](int evaluations,
                                                                                                 double worst) {
                    progress("cell card " + name + ", " + std::to_string(evaluations) +
                                   " evaluations, least fit-set worst so far " + fixed(worst * 100, 2) + "%");
                };
                progress("cell card " + cell_job.start.card.name + " of " + data[at].label + ", used by " +
                               cell.name);
                jobs.push_back(cell_job);
                auto cell_fitted = fit(cell_job, source);
                progress("cell card " + cell_job.start.card.name + ": check-set worst " +
                               fixed(cell_fitted.check.worst * 100, 2) + "%, median " +
                               fixed(cell_fitted.check.median * 100, 2) + "%, " +
                               std::to_string(cell_fitted.starts_reached) + " of " +
                               std::to_string(cell_fitted.starts) + " starts reached it, " +
                               std::to_string(cell_fitted.outcome.evaluations) + " evaluations" + source);

                // model-form floor
                if (floors) {
                    CardJob floor_job = cell_job;
                    floor_job.every_point = true;
                    floor_job.folder = folder / "cards" / "floor";
                    floor_job.progress = [progress, name = cell_job.start.card.name](int evaluations, double worst) {
                        progress("floor of cell card " + name + ", " + std::to_string(evaluations) +
                                 " evaluations, least worst so far " + fixed(worst * 100, 2) + "%");
                    };
                    std::string floor_source;
                    auto floor = fit(floor_job, floor_source);
                    cell_fitted.floor_fitted = true;
                    cell_fitted.floor = floor.every_point;
                    progress("floor of cell card " + cell_job.start.card.name + ": worst " +
                             fixed(floor.every_point.worst * 100, 2) + "% over the fit and check set, " +
                             std::to_string(floor.outcome.evaluations) + " evaluations" + floor_source);
                }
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
