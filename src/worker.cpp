#include "worker.h"
#include "deck.h"
#include "error.h"
#include "session.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>

namespace fs = std::filesystem;

namespace uvt {

namespace {

constexpr double drive_on = 1e-3;
constexpr double drive_off = 1e12;

struct Instance {
    const DeviceClass* device = nullptr;
    const Geometry* geometry = nullptr;
    int index = 0;
    std::string vth_vector;
};

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string format(double value)
{
    std::ostringstream out;
    out << std::setprecision(10) << value;
    return out.str();
}

std::string join(const std::vector<std::string>& items, const std::string& separator)
{
    std::string result;
    for (const auto& item : items)
        result += (result.empty() ? "" : separator) + item;
    return result;
}

class Progress {
public:
    explicit Progress(std::string prefix) : prefix_(std::move(prefix)), start_(clock::now()) {}

    void stage(const std::string& text)
    {
        double seconds = std::chrono::duration<double>(clock::now() - start_).count();
        std::cerr << prefix_ << std::fixed << std::setprecision(1) << seconds << " s  " << text << std::endl;
    }

private:
    using clock = std::chrono::steady_clock;
    std::string prefix_;
    clock::time_point start_;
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
    const std::string nmos = read_template("diode_nmos");
    const std::string pmos = read_template("diode_pmos");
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
            std::string line = fill_template(device.instance,
                                             {{"name", name},
                                              {"drain", drain},
                                              {"gate", gate},
                                              {"source", p ? "supply" : "0"},
                                              {"bulk", p ? "supply" : "0"},
                                              {"width", format(geometry.width)},
                                              {"length", format(geometry.length)}},
                                             "instance of class " + device.name);
            std::string label = device.name + " W=" + format(geometry.width) + " L=" + format(geometry.length) +
                                " (" + join(geometry.sets, " ") + ")";
            body += fill_template(p ? pmos : nmos,
                                  {{"label", label},
                                   {"index", std::to_string(index)},
                                   {"drive", format(drive_on)},
                                   {"device", line}},
                                  p ? "diode_pmos" : "diode_nmos");
            Instance instance;
            instance.device = &device;
            instance.geometry = &geometry;
            instance.index = index;
            instance.vth_vector = lower(fill_template(device.vth_vector, {{"name", name}}, "vth of " + device.name));
            saves.push_back(instance.vth_vector);
            instances.push_back(instance);
        }
    }
    return fill_template(read_template("diode_circuit"),
                         {{"kit", kit.name},
                          {"corner", corner.name},
                          {"models", models},
                          {"supply", format(highest_supply(kit, corner))},
                          {"instances", body},
                          {"saves", join(saves, " ")}},
                         "diode_circuit");
}

void set_state(Session& session, const std::vector<Instance>& instances, double temperature, double supply,
               double drive, const std::vector<double>& currents)
{
    std::vector<int> indices;
    for (const auto& instance : instances)
        indices.push_back(instance.index);
    for (const auto& line : state_commands(indices, temperature, supply, drive, currents))
        session.command(line);
}

double magnitude_vth(const Instance& instance, double value)
{
    const DeviceClass& device = *instance.device;
    bool p = device.polarity == Polarity::p;
    double magnitude = device.vth_signed && p ? -value : value;
    if (!(magnitude > 0)) {
        std::ostringstream out;
        out << "vth of " << device.name << " reads " << value << " V, which does not fit the kit's "
            << (device.vth_signed ? "signed" : "magnitude") << " convention for a" << (p ? " p" : "n")
            << "-channel enhancement device";
        throw ExtractionError(out.str());
    }
    return magnitude;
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

struct Operating {
    std::vector<double> gate_voltage;
    std::vector<double> vth;
    std::vector<std::string> failure;
};

Operating operating_point(Session& session, const std::vector<Instance>& instances, double temperature,
                          double supply, const std::vector<double>& currents)
{
    set_state(session, instances, temperature, supply, drive_off, currents);
    std::vector<std::string> names = {"supply"};
    for (const auto& instance : instances) {
        names.push_back(gate_vector(instance));
        names.push_back(instance.vth_vector);
    }
    auto vectors = session.analysis("op", 1, names);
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

}

std::vector<std::string> state_commands(const std::vector<int>& indices, double temperature, double supply,
                                        double drive, const std::vector<double>& currents)
{
    if (currents.size() != indices.size())
        throw InputError("the bias state has " + std::to_string(currents.size()) + " currents for " +
                         std::to_string(indices.size()) + " instances");
    std::vector<std::string> lines = {
        "option temp=" + format(temperature),
        "alter vforce dc = 0",
        "alter vsupply dc = " + format(supply),
    };
    for (std::size_t k = 0; k < indices.size(); ++k) {
        std::string index = std::to_string(indices[k]);
        lines.push_back("alter rdrive" + index + " resistance = " + format(drive));
        lines.push_back("alter ibias" + index + " dc = " + format(currents[k]));
    }
    return lines;
}

double sweep_end(const DeviceClass& device, const Corner& corner)
{
    return std::max(device.rated_supply, corner.header.nominal_voltage);
}

std::vector<ResultRow> run_worker(const Kit& kit, const WorkerOptions& options)
{
    const Corner& corner = kit.corner(options.corner);
    Progress progress(options.progress_prefix.empty() ? kit.name + "/" + corner.name + ": "
                                                       : options.progress_prefix);
    fs::path folder = fs::absolute(options.folder);
    prepare_folder(kit, folder);

    Session& session = Session::instance();
    session.initialize(folder / "ngspice.log");

    std::vector<Instance> instances;
    std::string models = options.models.empty() ? corner.models : options.models;
    std::string deck = build_deck(kit, corner, models, instances);
    {
        std::ofstream out(folder / "diode_circuit.sp");
        out << deck;
        if (!out)
            throw InputError("cannot write " + (folder / "diode_circuit.sp").string());
    }
    progress.stage("load " + std::to_string(instances.size()) + " instances of " +
                   std::to_string(kit.classes.size()) + " classes, " + session.version());
    session.load(folder / "diode_circuit.sp");
    progress.stage("loaded");

    double supply = highest_supply(kit, corner);
    std::size_t points = static_cast<std::size_t>(std::lround(supply / sweep_step)) + 1;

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

    std::vector<ResultRow> rows;
    for (const auto& temperature : temperatures) {
        std::string at = format(temperature.value) + " C";

        // diode_transfer
        std::vector<double> zero(instances.size(), 0.0);
        set_state(session, instances, temperature.value, supply, drive_on, zero);
        std::vector<std::string> names = {"supply"};
        for (const auto& instance : instances) {
            names.push_back(gate_vector(instance));
            names.push_back(sense_vector(instance));
            names.push_back(instance.vth_vector);
        }
        progress.stage("diode_transfer at " + at + ", " + std::to_string(points) + " points");
        auto vectors = session.analysis(
            "dc vforce 0 " + format(supply) + " " + format(sweep_step), points, names);

        std::vector<BiasChoice> choices(instances.size());
        std::vector<std::string> failures(instances.size());
        std::vector<double> low(instances.size(), 0.0), high(instances.size(), 0.0);
        for (std::size_t k = 0; k < instances.size(); ++k) {
            const Instance& instance = instances[k];
            double end = sweep_end(*instance.device, corner);
            TransferCurve curve;
            const auto& gate = vectors[gate_vector(instance)];
            const auto& sense = vectors[sense_vector(instance)];
            const auto& vth = vectors[instance.vth_vector];
            try {
                for (std::size_t j = 0; j < points; ++j) {
                    double vgs = gate_source(instance, gate[j], vectors["supply"][j]);
                    if (vgs > end + 1e-9)
                        break;
                    curve.gate_voltage.push_back(vgs);
                    curve.drain_current.push_back(sense[j]);
                    curve.vth.push_back(magnitude_vth(instance, vth[j]));
                }
                choices[k] = choose_bias(curve, options.excess, options.ratio);
                low[k] = choices[k].low_current;
                high[k] = choices[k].high_current;
            } catch (const ExtractionError& error) {
                failures[k] = std::string("diode_transfer: ") + error.what();
            }
        }

        // diode at I_D and n I_D
        progress.stage("diode at I_D and " + format(options.ratio) + " I_D at " + at);
        Operating first = operating_point(session, instances, temperature.value, supply, low);
        Operating second = operating_point(session, instances, temperature.value, supply, high);

        for (std::size_t k = 0; k < instances.size(); ++k) {
            const Instance& instance = instances[k];
            ResultRow row;
            row.kit = kit.name;
            row.device_class = instance.device->name;
            row.polarity = instance.device->polarity == Polarity::p ? "p" : "n";
            row.width = instance.geometry->width;
            row.length = instance.geometry->length;
            row.sets = join(instance.geometry->sets, " ");
            row.corner = corner.name;
            row.temperature = temperature.value;
            std::string failure = failures[k];
            if (failure.empty() && !first.failure[k].empty())
                failure = "diode at I_D: " + first.failure[k];
            if (failure.empty() && !second.failure[k].empty())
                failure = "diode at n I_D: " + second.failure[k];
            if (failure.empty()) {
                try {
                    row.two_current = two_current(choices[k], options.ratio, first.gate_voltage[k], first.vth[k],
                                                  second.gate_voltage[k], second.vth[k]);
                    row.ok = true;
                } catch (const ExtractionError& error) {
                    failure = error.what();
                }
            }
            row.reason = failure;
            for (const auto& role : temperature.roles) {
                row.role = role;
                rows.push_back(row);
            }
        }
    }

    std::size_t failed = std::count_if(rows.begin(), rows.end(), [](const ResultRow& row) { return !row.ok; });
    write_results(folder / "results.csv", rows);
    progress.stage("wrote " + std::to_string(rows.size()) + " rows, " + std::to_string(failed) + " failed");
    return rows;
}

}
