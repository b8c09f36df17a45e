#include "run/standalone_deck.h"
#include "csv.h"
#include "extract/capacitance.h"
#include "error.h"
#include "extract/results.h"
#include "extract/thresholds.h"
#include "spice/deck.h"
#include "text.h"
#include "trend/device_trends.h"
#include "tolerance.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>

namespace fs = std::filesystem;

namespace uvt {

const std::vector<std::string> deck_analyses = {"diode_transfer", "diode", "diode_sweep", "transfer_lin",
                                                "transfer_dibl", "body", "output", "capacitance"};

bool needs_measured_bias(const std::string& analysis)
{
    return analysis == "diode" || analysis == "diode_sweep" || analysis == "output";
}

namespace {

const char* const deck_file = "deck.sp";

std::string unquoted(std::string word)
{
    if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
        word = word.substr(1, word.size() - 2);
    return word;
}

bool is_comment(const std::string& line)
{
    auto first = line.find_first_not_of(" \t\r");
    return first == std::string::npos || line[first] == '*';
}

// model files by absolute path
void check_model_paths(const Kit& kit, const Corner& corner)
{
    std::istringstream in(corner.models);
    for (std::string line; std::getline(in, line);) {
        auto words = split_words(line);
        if (words.size() < 2)
            continue;
        std::string first = lower(words[0]);
        if (first != ".lib" && first != ".include" && first != ".inc")
            continue;
        fs::path file = unquoted(words[1]);
        if (file.is_relative())
            throw InputError(kit.file.string() + ": the models of corner " + corner.name + " name the relative path " +
                             file.string() + ", which a deck in another folder would not find");
    }
}

// the variable that a set or setcs line sets
std::string set_variable(const std::vector<std::string>& words)
{
    if (words.size() < 2)
        return "";
    std::string command = lower(words[0]);
    if (command != "set" && command != "setcs")
        return "";
    std::string name = words[1];
    return name.substr(0, name.find('='));
}

// the kit's environment first, then the caller's; the variable that the line sets stays
std::string expand_line(const std::string& line, const Kit& kit, int number)
{
    const std::string own = set_variable(split_words(line));
    return replace_variables(line, [&](const std::string& name) -> std::optional<std::string> {
        auto given = kit.environment.find(name);
        if (given != kit.environment.end())
            return given->second;
        if (name == own)
            return std::nullopt;
        const char* value = std::getenv(name.c_str());
        if (value && *value)
            return std::string(value);
        throw InputError(kit.spiceinit.string() + ":" + std::to_string(number) + ": the variable " + name +
                         " is set neither by kit " + kit.name + " nor in the environment");
    });
}

void check_spiceinit_paths(const std::string& line, const Kit& kit, int number)
{
    auto words = split_words(line);
    if (words.empty())
        return;
    std::string where = kit.spiceinit.string() + ":" + std::to_string(number) + ": ";
    if (lower(words[0]) == "osdi" && words.size() >= 2) {
        fs::path file = unquoted(words[1]);
        if (file.is_relative())
            throw InputError(where + "the osdi file " + file.string() + " is a relative path");
        if (!fs::is_regular_file(file))
            throw InputError(where + "the osdi file " + file.string() + " does not exist");
    }
    auto equals = line.find('=');
    if (lower(set_variable(words)) == "sourcepath" && equals != std::string::npos) {
        std::string list = line.substr(equals + 1);
        auto open = list.find('(');
        auto close = list.rfind(')');
        if (open != std::string::npos && close != std::string::npos && close > open)
            list = list.substr(open + 1, close - open - 1);
        for (const auto& word : split_words(list)) {
            if (word[0] != '$' && fs::path(unquoted(word)).is_relative())
                throw InputError(where + "the sourcepath folder " + word + " is a relative path");
        }
    }
}

std::string without_end(const std::string& text)
{
    std::string body = text;
    while (!body.empty() && std::isspace(static_cast<unsigned char>(body.back())))
        body.pop_back();
    std::size_t start = body.find_last_of('\n') + 1;
    if (lower(body.substr(start)) != ".end")
        throw InputError("the deck template " + (decks_folder() / "kit_circuit.sp").string() +
                         " does not end with a .end line");
    body.erase(start);
    return body;
}

std::vector<DeckData> analysis_blocks(const KitCircuit& circuit, const Corner& corner, const std::string& analysis,
                                     double temperature, const TwoCurrentResult* measured)
{
    if (needs_measured_bias(analysis) && !measured)
        throw InputError("analysis " + analysis + " needs the measured bias of the device");
    const Failures none(circuit.instances.size());
    std::vector<TwoCurrentResult> measurements;
    if (measured)
        measurements.push_back(*measured);

    std::vector<DeckData> blocks;
    const std::string file = analysis + ".data";
    if (analysis == "diode_transfer") {
        blocks.push_back({analysis, diode_transfer_request(circuit, temperature), file});
    } else if (analysis == "diode") {
        blocks.push_back({"diode at I_D",
                          diode_request(circuit.instances, temperature, circuit.supply, {measured->low_current}),
                          "diode_low_current.data"});
        blocks.push_back({"diode at n I_D",
                          diode_request(circuit.instances, temperature, circuit.supply, {measured->high_current}),
                          "diode_high_current.data"});
    } else if (analysis == "diode_sweep") {
        blocks.push_back({analysis, diode_sweep_request(circuit, temperature, measurements, none), file});
    } else if (analysis == "transfer_lin") {
        blocks.push_back({analysis, transfer_lin_request(circuit, temperature), file});
    } else if (analysis == "transfer_dibl") {
        for (double rated : rated_supplies(circuit.instances)) {
            for (double voltage : dibl_drain_voltages(rated))
                blocks.push_back({analysis + " at V_DS " + bias_value(voltage) + " V",
                                  transfer_dibl_request(circuit, temperature, rated, voltage, none),
                                  analysis + "_" + std::to_string(blocks.size() + 1) + ".data"});
        }
    } else if (analysis == "body") {
        for (double rated : rated_supplies(circuit.instances)) {
            for (double voltage : body_voltages(rated))
                blocks.push_back({analysis + " at V_SB " + bias_value(voltage) + " V",
                                  body_request(circuit, temperature, rated, voltage, none),
                                  analysis + "_" + std::to_string(blocks.size() + 1) + ".data"});
        }
    } else if (analysis == "output") {
        blocks.push_back({analysis, output_request(circuit, temperature, measurements, none), file});
    } else if (analysis == "capacitance") {
        const Instance& instance = circuit.instances.at(0);
        auto gates = capacitance_gate_grid(sweep_end(*instance.device, corner));
        for (const auto& titled : capacitance_requests(circuit, corner, {0}, {gates}, temperature))
            blocks.push_back({titled.title, titled.request,
                              analysis + "_" + std::to_string(blocks.size() + 1) + ".data"});
    } else {
        throw InputError("unknown analysis '" + analysis + "'");
    }
    return blocks;
}

std::string size_text(const Geometry& geometry)
{
    return "W=" + bias_value(geometry.width) + " L=" + bias_value(geometry.length);
}

}

StandaloneDeck standalone_deck(const Kit& kit, const Corner& corner, const DeviceClass& device,
                               const Geometry& geometry, const std::string& analysis, double temperature,
                               const TwoCurrentResult* measured)
{
    check_model_paths(kit, corner);
    StandaloneDeck deck;
    deck.circuit = build_device_circuit(kit, corner, corner.models, device, geometry);
    deck.spiceinit = resolved_spiceinit(kit);

    std::ostringstream text;
    text << "* uvt-kitcheck stand-alone deck of kit " << kit.name << ", corner " << corner.name << ", "
         << device.name << " " << size_text(geometry) << ", " << analysis << " at " << bias_value(temperature)
         << " C\n";
    text << without_end(deck.circuit.text) << "\n";
    text << ".temp " << bias_value(temperature) << "\n\n";
    text << ".control\n"
         << "set num_threads=1\n"
         << "set wr_singlescale\n"
         << "set wr_vecnames\n"
         << "* wrdata writes 9 significant digits unless numdgt is raised\n"
         << "set numdgt=15\n";
    deck.data = analysis_blocks(deck.circuit, corner, analysis, temperature, measured);
    for (const auto& block : deck.data) {
        text << "\n* " << block.title << "\n";
        for (const auto& line : block.request.commands.state)
            text << line << "\n";
        text << block.request.commands.analysis << "\n";
        text << "wrdata " << block.file << " " << join(block.request.names, " ") << "\n";
    }
    text << ".endc\n.end\n";
    deck.text = text.str();
    return deck;
}

std::string resolved_spiceinit(const Kit& kit)
{
    std::istringstream in(read_text(kit.spiceinit));
    std::string result;
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (!is_comment(line)) {
            line = expand_line(line, kit, number);
            check_spiceinit_paths(line, kit, number);
        }
        result += line + "\n";
    }
    return result;
}

void write_standalone_deck(const StandaloneDeck& deck, const fs::path& folder)
{
    fs::create_directories(folder);
    write_whole_file(folder / deck_file, [&](std::ostream& out) { out << deck.text; });
    write_whole_file(folder / ".spiceinit", [&](std::ostream& out) { out << deck.spiceinit; });
}

Vectors read_deck_data(const fs::path& folder, const DeckData& data)
{
    const fs::path file = folder / data.file;
    std::ifstream in(file);
    if (!in)
        throw InputError("the deck " + (folder / deck_file).string() + " wrote no " + data.file);

    std::string line;
    std::getline(in, line);
    auto header = split_words(line);
    const auto& names = data.request.names;
    bool named = header.size() == names.size() + 1;
    for (std::size_t k = 0; named && k < names.size(); ++k)
        named = lower(header[k + 1]) == lower(names[k]);
    if (!named)
        throw InputError(file.string() + ":1: the header '" + line + "' is not a scale and " + join(names, " "));

    Vectors vectors;
    std::size_t rows = 0;
    for (int number = 2; std::getline(in, line); ++number) {
        auto words = split_words(line);
        if (words.empty())
            continue;
        if (words.size() != header.size())
            throw InputError(file.string() + ":" + std::to_string(number) + ": " + std::to_string(words.size()) +
                             " values, not " + std::to_string(header.size()));
        for (std::size_t k = 1; k < words.size(); ++k) {
            char* end = nullptr;
            double value = std::strtod(words[k].c_str(), &end);
            if (*end || !std::isfinite(value))
                throw InputError(file.string() + ":" + std::to_string(number) + ": '" + words[k] +
                                 "' is not a number");
            vectors[names[k - 1]].push_back(value);
        }
        ++rows;
    }
    if (rows != data.request.points)
        throw InputError(file.string() + ": " + std::to_string(rows) + " points, not " +
                         std::to_string(data.request.points));
    return vectors;
}

namespace {

void check_analysis(const std::string& analysis)
{
    if (analysis == "card_output")
        throw InputError("analysis card_output runs on the card circuit of a fitted card, not on the kit circuit, "
                         "so the deck command does not write it");
    if (std::find(deck_analyses.begin(), deck_analyses.end(), analysis) == deck_analyses.end())
        throw InputError("unknown analysis '" + analysis + "' (analyses: " + join(deck_analyses, ", ") + ")");
}

const DeviceClass& find_class(const Kit& kit, const std::string& name)
{
    std::vector<std::string> names;
    for (const auto& device : kit.classes) {
        if (device.name == name)
            return device;
        names.push_back(device.name);
    }
    throw InputError("kit " + kit.name + " has no class '" + name + "' (classes: " + join(names, ", ") + ")");
}

double size_number(const std::string& text)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    return !text.empty() && !*end && std::isfinite(value) && value > 0 ? value : NAN;
}

const Geometry& find_geometry(const Kit& kit, const DeviceClass& device, const std::string& text)
{
    auto slash = text.find('/');
    double width = slash == std::string::npos ? NAN : size_number(text.substr(0, slash));
    double length = slash == std::string::npos ? NAN : size_number(text.substr(slash + 1));
    if (std::isnan(width) || std::isnan(length))
        throw InputError("--geometry takes W/L in the size unit of the kit file, as 1/0.15, not '" + text + "'");
    std::vector<std::string> sizes;
    for (const auto& geometry : device.geometries) {
        if (std::fabs(geometry.width - width) < size_tolerance && std::fabs(geometry.length - length) < size_tolerance)
            return geometry;
        sizes.push_back(bias_value(geometry.width) + "/" + bias_value(geometry.length));
    }
    throw InputError("class " + device.name + " of kit " + kit.name + " has no geometry " + text + " in " +
                     kit.file.string() + " (geometries: " + join(sizes, ", ") + ")");
}

double chosen_temperature(const Kit& kit, const Corner& corner, const DeckOptions& options)
{
    double liberty = corner.header.nom_temperature;
    if (!options.temperature_given || std::fabs(options.temperature - liberty) < temperature_tolerance)
        return liberty;
    if (std::fabs(options.temperature - room_temperature) < temperature_tolerance)
        return room_temperature;
    throw InputError("corner " + corner.name + " of kit " + kit.name + " runs at its Liberty temperature " +
                     bias_value(liberty) + " C and at " + bias_value(room_temperature) + " C, not at --temperature " +
                     bias_value(options.temperature));
}

bool same_size(double a, double b)
{
    return std::fabs(a - b) <= 1e-6 * std::max(1.0, std::fabs(b));
}

TwoCurrentResult measured_bias(const DeckOptions& options, const Kit& kit, const Corner& corner,
                               const DeviceClass& device, const Geometry& geometry, double temperature)
{
    const std::string& analysis = options.analysis;
    std::string needed = analysis == "diode" ? "I_D and n I_D" : analysis == "diode_sweep" ? "V_GS1 and V_GS2" : "V_GS2";
    if (options.run.empty())
        throw InputError("analysis " + analysis + " needs the measured " + needed +
                         " of the device, which --run RUN takes from the results.csv of a run");
    const fs::path file = options.run / "results.csv";
    const std::string device_text = "kit " + kit.name + ", " + device.name + " " + size_text(geometry) +
                                    " at corner " + corner.name + " and " + bias_value(temperature) + " C";
    for (const auto& row : read_results(file)) {
        if (row.kit != kit.name || row.device_class != device.name || row.corner != corner.name ||
            !same_size(row.width, geometry.width) || !same_size(row.length, geometry.length) ||
            std::fabs(row.temperature - temperature) > temperature_tolerance)
            continue;
        if (!row.ok)
            throw InputError(file.string() + " gives " + device_text + " as failed (" + row.reason +
                             "), so it holds no measured " + needed);
        return row.two_current;
    }
    throw InputError(file.string() + " has no row of " + device_text + ", so it holds no measured " + needed);
}

}

int write_deck(const DeckOptions& options)
{
    check_analysis(options.analysis);
    Kit kit = load_kit(options.kit);
    const Corner& corner = kit.corner(options.corner);
    const DeviceClass& device = find_class(kit, options.device_class);
    const Geometry& geometry = find_geometry(kit, device, options.geometry);
    double temperature = chosen_temperature(kit, corner, options);
    TwoCurrentResult measured;
    if (needs_measured_bias(options.analysis))
        measured = measured_bias(options, kit, corner, device, geometry, temperature);

    StandaloneDeck deck = standalone_deck(kit, corner, device, geometry, options.analysis, temperature,
                                          needs_measured_bias(options.analysis) ? &measured : nullptr);
    fs::path folder = options.out;
    if (folder.empty())
        folder = kit.name + "_" + corner.name + "_" + device.name + "_W" + bias_value(geometry.width) + "_L" +
                 bias_value(geometry.length) + "_" + options.analysis + "_" + bias_value(temperature) + "C";
    folder = fs::absolute(folder);
    write_standalone_deck(deck, folder);

    std::vector<std::string> files;
    for (const auto& data : deck.data)
        files.push_back(data.file);
    std::cerr << "ngspice -b " << deck_file << " in " << folder.string() << " writes " << join(files, ", ")
              << std::endl;
    std::cout << (folder / deck_file).string() << std::endl;
    return 0;
}

}
