#include "kit/kit.h"
#include "error.h"
#include "text.h"
#include "tolerance.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace uvt {

namespace {

std::string where(const fs::path& file, const toml::node& node)
{
    std::ostringstream out;
    out << file.string() << ":" << node.source().begin.line;
    return out.str();
}

void check_keys(const fs::path& file, const toml::table& table, const std::set<std::string>& allowed)
{
    for (const auto& [key, value] : table) {
        if (!allowed.count(std::string(key.str())))
            throw InputError(where(file, value) + ": unknown key '" + std::string(key.str()) + "'");
    }
}

const toml::node& require(const fs::path& file, const toml::table& table, const std::string& key)
{
    const toml::node* node = table.get(key);
    if (!node) {
        std::ostringstream out;
        out << file.string() << ":" << table.source().begin.line << ": missing key '" << key << "'";
        throw InputError(out.str());
    }
    return *node;
}

std::string require_string(const fs::path& file, const toml::table& table, const std::string& key)
{
    const toml::node& node = require(file, table, key);
    if (!node.is_string())
        throw InputError(where(file, node) + ": '" + key + "' must be a string");
    return node.as_string()->get();
}

double as_number(const fs::path& file, const toml::node& node, const std::string& key)
{
    if (node.is_floating_point())
        return node.as_floating_point()->get();
    if (node.is_integer())
        return static_cast<double>(node.as_integer()->get());
    throw InputError(where(file, node) + ": '" + key + "' must be a number");
}

double require_number(const fs::path& file, const toml::table& table, const std::string& key)
{
    return as_number(file, require(file, table, key), key);
}

std::vector<double> number_array(const fs::path& file, const toml::node& node, const std::string& key)
{
    const toml::array* array = node.as_array();
    if (!array || array->empty())
        throw InputError(where(file, node) + ": '" + key + "' must be a non-empty array of numbers");
    std::vector<double> values;
    for (const auto& item : *array) {
        double value = as_number(file, item, key);
        if (!(value > 0))
            throw InputError(where(file, item) + ": '" + key + "' holds a size that is not positive");
        values.push_back(value);
    }
    return values;
}

fs::path resolve_path(const fs::path& kit_file, const std::string& text)
{
    fs::path path = expand_variables(text);
    if (path.is_relative())
        path = kit_file.parent_path() / path;
    return path.lexically_normal();
}

std::string format_size(double value)
{
    std::ostringstream out;
    out << value;
    return out.str();
}

// The results name a device by its width and length, so two finger counts
// of one size are refused.
Geometry& add_geometry(std::vector<Geometry>& geometries, double width, double length, const std::string& set,
                       int fingers = 1)
{
    for (auto& geometry : geometries) {
        if (std::fabs(geometry.width - width) < size_tolerance && std::fabs(geometry.length - length) < size_tolerance) {
            if (geometry.fingers != fingers)
                throw InputError("geometry W=" + format_size(width) + " L=" + format_size(length) + " is given with ng=" +
                                 std::to_string(geometry.fingers) + " and ng=" + std::to_string(fingers));
            if (std::find(geometry.sets.begin(), geometry.sets.end(), set) == geometry.sets.end())
                geometry.sets.push_back(set);
            return geometry;
        }
    }
    geometries.push_back({width, length, {set}, {}, fingers});
    return geometries.back();
}

// ngspice takes the ends of a bin as inside it
bool within(double value, double low, double high)
{
    double tolerance = 1e-9 * std::max(std::fabs(value), 1e-12);
    return value >= low - tolerance && value <= high + tolerance;
}

// Round to the picometre and divide by the picometres in one unit, so that
// 0.18 um less 1 nm is 0.179 and not 0.17900000000000002. The divisor is
// rounded too, because 1e-9 / 1e-12 is not exactly 1000 in floating point.
double clean_size(double metres, double scale)
{
    double picometres = std::round(metres / 1e-12);
    double per_unit = scale / 1e-12;
    if (per_unit >= 1 && std::fabs(per_unit - std::round(per_unit)) < 1e-6 * per_unit)
        per_unit = std::round(per_unit);
    return picometres / per_unit;
}

// bin-edge probes along one axis
void add_probes(DeviceClass& device, Axis axis, double fixed, double scale)
{
    const double fixed_m = fixed * scale;

    // edges of the bins that hold the fixed size
    std::vector<double> edges;
    for (const auto& bin : device.bins) {
        bool holds = axis == Axis::length ? within(fixed_m, bin.wmin, bin.wmax) : within(fixed_m, bin.lmin, bin.lmax);
        if (!holds)
            continue;
        for (double edge : axis == Axis::length ? std::vector<double>{bin.lmin, bin.lmax}
                                                : std::vector<double>{bin.wmin, bin.wmax}) {
            if (std::isfinite(edge) && edge > 5e-9)
                edges.push_back(edge);
        }
    }
    std::sort(edges.begin(), edges.end());
    auto same_edge = [](double first, double second) {
        return std::fabs(first - second) <= 1e-9 * std::max(first, second);
    };
    edges.erase(std::unique(edges.begin(), edges.end(), same_edge), edges.end());

    const double offsets[] = {-5e-9, -1e-9, 1e-9, 5e-9};
    for (double edge : edges) {
        double sizes[4];
        const ModelBin* bins[4];
        bool inside = true;
        for (int k = 0; k < 4; ++k) {
            sizes[k] = clean_size(edge + offsets[k], scale);
            double size_m = sizes[k] * scale;
            bins[k] = axis == Axis::length ? find_bin(device.bins, size_m, fixed_m) : find_bin(device.bins, fixed_m, size_m);
            inside = inside && bins[k];
        }
        if (!inside)
            continue;

        // a bin that spans the edge leaves nothing to probe
        bool split = true;
        for (int below = 0; below < 2; ++below) {
            for (int above = 2; above < 4; ++above)
                split = split && bins[below] != bins[above];
        }
        if (!split)
            continue;

        for (int k = 0; k < 4; ++k) {
            double width = axis == Axis::length ? fixed : sizes[k];
            double length = axis == Axis::length ? sizes[k] : fixed;
            Geometry& geometry = add_geometry(device.geometries, width, length, "probe");
            BinProbe probe;
            probe.axis = axis;
            probe.edge = clean_size(edge, scale);
            probe.side = offsets[k] < 0 ? -1 : 1;
            probe.distance = clean_size(std::fabs(offsets[k]), scale);
            probe.bin = bins[k]->model;
            geometry.probes.push_back(probe);
        }
    }
}

// every geometry inside a model bin, or inside the stated range with the width taken per finger
void check_geometries(const std::string& place, const DeviceClass& device, double scale)
{
    for (const auto& geometry : device.geometries) {
        std::string name = "class " + device.name + " geometry W=" + format_size(geometry.width) +
                           " L=" + format_size(geometry.length) +
                           (geometry.fingers > 1 ? " ng=" + std::to_string(geometry.fingers) : std::string());
        if (geometry.fingers > 1 && device.instance.find("{fingers}") == std::string::npos)
            throw InputError(place + ": " + name + " has more than one finger, but the instance of class " +
                             device.name + " has no {fingers}");
        if (device.binned) {
            if (!find_bin(device.bins, geometry.length * scale, geometry.width * scale))
                throw InputError(place + ": " + name + " lies outside every model bin of " + device.bin_subcircuit +
                                 " in " + device.bin_file.string());
            continue;
        }
        const auto& range = device.range;
        double finger = geometry.width / geometry.fingers;
        if (!within(geometry.length, range.lmin, range.lmax) || !within(finger, range.wmin, range.wmax))
            throw InputError(place + ": " + name + " lies outside the model's range, L from " +
                             format_size(range.lmin) + " to " + format_size(range.lmax) + " and W per finger from " +
                             format_size(range.wmin) + " to " + format_size(range.wmax) + " (" + range.source + ")");
    }
}

DeviceClass read_class(const fs::path& file, const toml::table& table, double scale)
{
    check_keys(file, table, {"name", "polarity", "instance", "vth", "vth_sign", "rated_supply",
                             "maximum_gm_limit_mv", "oxide_thickness", "bins", "model_range", "lengths", "widths",
                             "cells"});
    DeviceClass device;
    device.name = require_string(file, table, "name");

    std::string polarity = require_string(file, table, "polarity");
    if (polarity == "n")
        device.polarity = Polarity::n;
    else if (polarity == "p")
        device.polarity = Polarity::p;
    else
        throw InputError(where(file, require(file, table, "polarity")) + ": polarity of class " + device.name +
                         " must be \"n\" or \"p\", not \"" + polarity + "\"");

    device.instance = require_string(file, table, "instance");
    device.vth_vector = require_string(file, table, "vth");
    try {
        Fields fields = {{"name", "x"}, {"drain", "x"}, {"gate", "x"}, {"source", "x"}, {"bulk", "x"}, {"width", "1"},
                         {"length", "1"}};
        if (device.instance.find("{fingers}") != std::string::npos)
            fields["fingers"] = "1";
        fill_template(device.instance, fields, "instance");
        fill_template(device.vth_vector, {{"name", "x"}}, "vth");
    } catch (const InputError& error) {
        throw InputError(where(file, table) + ": class " + device.name + ": " + error.what());
    }

    std::string sign = require_string(file, table, "vth_sign");
    if (sign == "signed")
        device.vth_signed = true;
    else if (sign == "magnitude")
        device.vth_signed = false;
    else
        throw InputError(where(file, require(file, table, "vth_sign")) + ": vth_sign of class " + device.name +
                         " must be \"signed\" or \"magnitude\", not \"" + sign + "\"");

    device.rated_supply = require_number(file, table, "rated_supply");
    if (!(device.rated_supply > 0))
        throw InputError(where(file, require(file, table, "rated_supply")) + ": rated_supply of class " +
                         device.name + " must be positive");
    if (table.contains("oxide_thickness"))
        device.oxide_thickness = require_string(file, table, "oxide_thickness");
    device.maximum_gm_limit_mv = require_number(file, table, "maximum_gm_limit_mv");
    if (!(device.maximum_gm_limit_mv > 0))
        throw InputError(where(file, require(file, table, "maximum_gm_limit_mv")) +
                         ": maximum_gm_limit_mv of class " + device.name + " must be positive");

    // geometry sets
    const toml::node& lengths_node = require(file, table, "lengths");
    const toml::node& widths_node = require(file, table, "widths");
    if (!lengths_node.is_table() || !widths_node.is_table())
        throw InputError(where(file, lengths_node) + ": lengths and widths of class " + device.name +
                         " must be tables with a fixed size and values");
    const toml::table& lengths = *lengths_node.as_table();
    const toml::table& widths = *widths_node.as_table();
    check_keys(file, lengths, {"width", "values"});
    check_keys(file, widths, {"length", "values"});
    double length_width = require_number(file, lengths, "width");
    std::vector<double> length_values = number_array(file, require(file, lengths, "values"), "lengths.values");
    double width_length = require_number(file, widths, "length");
    std::vector<double> width_values = number_array(file, require(file, widths, "values"), "widths.values");
    double shortest = *std::min_element(length_values.begin(), length_values.end());
    if (std::fabs(width_length - shortest) > size_tolerance)
        throw InputError(where(file, widths_node) + ": the width array of class " + device.name +
                         " must be at the shortest length " + format_size(shortest) + ", not " +
                         format_size(width_length));

    for (double length : length_values)
        add_geometry(device.geometries, length_width, length, "length");
    for (double width : width_values)
        add_geometry(device.geometries, width, width_length, "width");

    if (const toml::node* cells_node = table.get("cells")) {
        const toml::array* cells = cells_node->as_array();
        if (!cells || cells->empty())
            throw InputError(where(file, *cells_node) + ": cells of class " + device.name +
                             " must be an array of [width, length] pairs");
        for (const auto& item : *cells) {
            std::vector<double> pair = number_array(file, item, "cells");
            if (pair.size() != 2)
                throw InputError(where(file, item) + ": a cell geometry of class " + device.name +
                                 " must be [width, length]");
            add_geometry(device.geometries, pair[0], pair[1], "cell");
        }
    } else {
        device.cells_from_netlist = true;
    }

    // model bins or the stated range of an unbinned model
    const toml::node* bins_node = table.get("bins");
    const toml::node* range_node = table.get("model_range");
    if ((bins_node != nullptr) == (range_node != nullptr))
        throw InputError(where(file, table) + ": class " + device.name +
                         " must give either bins or model_range, and not both");
    if (range_node) {
        if (!range_node->is_table())
            throw InputError(where(file, *range_node) + ": model_range of class " + device.name +
                             " must be a table with subcircuit, lmin, lmax, wmin, wmax and source");
        const toml::table& range = *range_node->as_table();
        check_keys(file, range, {"subcircuit", "lmin", "lmax", "wmin", "wmax", "source"});
        device.subcircuit = require_string(file, range, "subcircuit");
        device.range.lmin = require_number(file, range, "lmin");
        device.range.lmax = require_number(file, range, "lmax");
        device.range.wmin = require_number(file, range, "wmin");
        device.range.wmax = require_number(file, range, "wmax");
        device.range.source = require_string(file, range, "source");
        if (!(device.range.lmin > 0 && device.range.lmax > device.range.lmin && device.range.wmin > 0 &&
              device.range.wmax > device.range.wmin))
            throw InputError(where(file, *range_node) + ": model_range of class " + device.name +
                             " must hold 0 < lmin < lmax and 0 < wmin < wmax");
        check_geometries(where(file, table), device, scale);
    }
    if (bins_node) {
        device.binned = true;
        if (!bins_node->is_table())
            throw InputError(where(file, *bins_node) + ": bins of class " + device.name +
                             " must be a table with file and subcircuit");
        const toml::table& bins = *bins_node->as_table();
        check_keys(file, bins, {"file", "subcircuit"});
        device.bin_file = resolve_path(file, require_string(file, bins, "file"));
        device.bin_subcircuit = require_string(file, bins, "subcircuit");
        device.subcircuit = device.bin_subcircuit;
        device.bins = read_model_bins(device.bin_file, device.bin_subcircuit);
        add_probes(device, Axis::length, length_width, scale);
        add_probes(device, Axis::width, width_length, scale);
        check_geometries(where(file, table), device, scale);
    }
    return device;
}

// the model a device line names, which is its last word without '='
std::string device_model(const std::string& card)
{
    static const std::regex spaced_equals(R"(\s*=\s*)");
    std::istringstream words(std::regex_replace(card, spaced_equals, "="));
    std::string word, model;
    words >> word;
    while (words >> word) {
        if (word.find('=') == std::string::npos)
            model = word;
    }
    return model;
}

}

void for_each_card(std::istream& in, const std::function<void(int line, const std::string& card)>& take)
{
    std::string line, card;
    int number = 0, card_line = 0;
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::size_t start = line.find_first_not_of(" \t");
        if (start == std::string::npos || line[start] == '*')
            continue;
        if (line[start] == '+') {
            card += " " + line.substr(start + 1);
            continue;
        }
        if (!card.empty())
            take(card_line, card);
        card = line.substr(start);
        card_line = number;
    }
    if (!card.empty())
        take(card_line, card);
}

NetlistDevice read_netlist_device(const std::string& card, const Kit& kit, const std::string& at)
{
    NetlistDevice used;
    used.model = device_model(card);
    for (const auto& device : kit.classes) {
        if (!device.subcircuit.empty() && lower(device.subcircuit) == lower(used.model))
            used.device = &device;
    }
    if (used.device)
        used.geometry.device_class = used.device->name;

    // sizes as the kit's instances take them, rounded to the picometre
    static const std::regex spaced_equals(R"(\s*=\s*)");
    std::istringstream tokens(std::regex_replace(card, spaced_equals, "="));
    CellGeometry& geometry = used.geometry;
    geometry.width = geometry.length = -1;
    int junction_terms = 0;
    for (std::string token; tokens >> token;) {
        auto equals = token.find('=');
        if (equals == std::string::npos)
            continue;
        std::string key = lower(token.substr(0, equals));

        // junction terms in the netlist's own units, as the kit's instance takes them
        if (key == "ad" || key == "as" || key == "pd" || key == "ps") {
            double value = parse_spice_number(token.substr(equals + 1));
            if (!(value >= 0) || !std::isfinite(value))
                throw InputError(at + ": cannot read " + token);
            Junction& junction = geometry.junction;
            (key == "ad" ? junction.drain_area : key == "as" ? junction.source_area
                         : key == "pd" ? junction.drain_perimeter : junction.source_perimeter) = value;
            ++junction_terms;
            continue;
        }
        if (key != "w" && key != "l" && key != "ng")
            continue;
        double value = parse_spice_number(token.substr(equals + 1));
        if (!(value > 0))
            throw InputError(at + ": cannot read " + token);
        if (key == "ng") {
            if (value != std::floor(value))
                throw InputError(at + ": " + token + " is no finger count");
            geometry.fingers = static_cast<int>(value);
            continue;
        }
        value = clean_size(value * kit.netlist_scale * kit.geometry_scale, kit.geometry_scale);
        (key == "w" ? geometry.width : geometry.length) = value;
    }
    if (used.device && (geometry.width < 0 || geometry.length < 0))
        throw InputError(at + ": the transistor has no w and l");
    if (junction_terms != 0 && junction_terms != 4)
        throw InputError(at + ": the transistor gives " + std::to_string(junction_terms) +
                         " of ad, as, pd and ps; the capacitance template takes all four or none");
    geometry.junction.given = junction_terms == 4;
    return used;
}

namespace {

std::vector<LibraryCell> read_library_cells(const fs::path& netlist, const std::vector<std::string>& names,
                                            const Kit& kit, const std::string& place)
{
    std::ifstream in(netlist);
    if (!in)
        throw InputError(place + ": cannot read the cell netlist " + netlist.string());

    std::vector<LibraryCell> cells;
    for (const auto& name : names)
        cells.push_back({name, {}, {}});
    std::vector<int> found(names.size(), 0);
    LibraryCell* open = nullptr;
    int open_line = 0;
    int devices = 0;

    auto take = [&](int line, const std::string& card) {
        std::istringstream words(card);
        std::string first, name;
        words >> first >> name;
        std::string keyword = lower(first);
        std::string at = netlist.string() + ":" + std::to_string(line);
        if (keyword == ".subckt") {
            for (std::size_t k = 0; k < names.size(); ++k) {
                if (lower(names[k]) != lower(name))
                    continue;
                if (found[k])
                    throw InputError(at + ": cell " + names[k] + " is defined again, first on line " +
                                     std::to_string(found[k]));
                found[k] = line;
                open = &cells[k];
                open_line = line;
                devices = 0;
            }
            return;
        }
        if (!open)
            return;
        if (keyword == ".ends") {
            if (devices == 0)
                throw InputError(netlist.string() + ":" + std::to_string(open_line) + ": cell " + open->name +
                                 " has no transistor");
            open = nullptr;
            return;
        }
        char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(first[0])));
        if (kind != 'x' && kind != 'm')
            return;
        ++devices;
        NetlistDevice used = read_netlist_device(card, kit, at);
        if (!used.device)
            throw InputError(at + ": cell " + open->name + " uses model " + used.model +
                             ", which is no device class of kit " + kit.name);
        if (std::find(open->classes.begin(), open->classes.end(), used.device->name) == open->classes.end())
            open->classes.push_back(used.device->name);
        CellGeometry& geometry = used.geometry;
        geometry.cell = open->name;
        bool seen = false;
        for (const auto& other : open->geometries)
            seen = seen || (other.device_class == geometry.device_class && std::fabs(other.width - geometry.width) < size_tolerance &&
                             std::fabs(other.length - geometry.length) < size_tolerance && other.fingers == geometry.fingers);
        if (!seen)
            open->geometries.push_back(geometry);
    };

    for_each_card(in, take);

    if (open)
        throw InputError(netlist.string() + ":" + std::to_string(open_line) + ": cell " + open->name +
                         " has no .ends");
    for (std::size_t k = 0; k < names.size(); ++k) {
        if (!found[k])
            throw InputError(place + ": cell " + names[k] + " is not in the cell netlist " + netlist.string());
    }
    return cells;
}

void read_library(const fs::path& file, const toml::node& node, Kit& kit)
{
    if (!node.is_table())
        throw InputError(where(file, node) + ": library must be a table with netlist and cells");
    const toml::table& table = *node.as_table();
    check_keys(file, table, {"netlist", "cells", "netlist_scale"});
    if (table.contains("netlist_scale")) {
        kit.netlist_scale = require_number(file, table, "netlist_scale");
        if (!(kit.netlist_scale > 0))
            throw InputError(where(file, require(file, table, "netlist_scale")) + ": netlist_scale must be positive");
    }

    kit.cell_netlist = resolve_path(file, require_string(file, table, "netlist"));
    if (!fs::is_regular_file(kit.cell_netlist))
        throw InputError(where(file, require(file, table, "netlist")) + ": the cell netlist " +
                         kit.cell_netlist.string() + " of kit " + kit.name + " does not exist");

    const toml::node& cells = require(file, table, "cells");
    const toml::array* array = cells.as_array();
    if (!array || array->empty())
        throw InputError(where(file, cells) + ": library cells must be a non-empty array of cell names");
    std::vector<std::string> names;
    for (const auto& item : *array) {
        if (!item.is_string() || item.as_string()->get().empty())
            throw InputError(where(file, item) + ": library cells must be a non-empty array of cell names");
        std::string name = item.as_string()->get();
        if (std::find(names.begin(), names.end(), name) != names.end())
            throw InputError(where(file, item) + ": library cell " + name + " is given twice");
        names.push_back(name);
    }
    kit.cells = read_library_cells(kit.cell_netlist, names, kit, where(file, cells));
}

}

std::string replace_variables(const std::string& text,
                              const std::function<std::optional<std::string>(const std::string& name)>& lookup)
{
    static const std::regex variable(R"(\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?)");
    std::string result;
    std::size_t last = 0;
    for (auto it = std::sregex_iterator(text.begin(), text.end(), variable); it != std::sregex_iterator(); ++it) {
        const std::smatch& match = *it;
        result += text.substr(last, match.position() - last);
        last = match.position() + match.length();
        auto value = lookup(match[1]);
        result += value ? *value : match.str();
    }
    result += text.substr(last);
    return result;
}

std::string expand_variables(const std::string& text)
{
    return replace_variables(text, [&](const std::string& name) -> std::optional<std::string> {
        const char* value = std::getenv(name.c_str());
        if (!value || !*value)
            throw InputError("the environment variable " + name + " used in '" + text + "' is not set");
        return std::string(value);
    });
}

fs::path kits_folder()
{
    if (const char* folder = std::getenv("UVT_KITS"))
        return folder;
    return fs::path(UVT_SOURCE_DIR) / "kits";
}

std::vector<std::string> known_kits()
{
    std::vector<std::string> names;
    std::error_code error;
    for (const auto& entry : fs::directory_iterator(kits_folder(), error)) {
        if (entry.path().extension() == ".toml")
            names.push_back(entry.path().stem().string());
    }
    std::sort(names.begin(), names.end());
    return names;
}

std::vector<ModelBin> read_model_bins(const fs::path& file, const std::string& subcircuit)
{
    std::ifstream in(file);
    if (!in)
        throw InputError("cannot read the model file " + file.string());

    // join continuation lines so that each card is one line
    std::vector<std::pair<int, std::string>> cards;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::size_t start = line.find_first_not_of(" \t");
        if (start == std::string::npos || line[start] == '*')
            continue;
        if (line[start] == '+') {
            if (!cards.empty())
                cards.back().second += " " + line.substr(start + 1);
            continue;
        }
        cards.push_back({number, line.substr(start)});
    }

    std::vector<ModelBin> bins;
    bool inside = false;
    bool found = false;
    static const std::regex limit(R"((?:^|\s)(lmin|lmax|wmin|wmax)\s*=\s*(\S+))");
    for (const auto& [card_line, card] : cards) {
        std::istringstream words(card);
        std::string keyword, name;
        words >> keyword >> name;
        keyword = lower(keyword);
        if (keyword == ".subckt") {
            inside = lower(name) == lower(subcircuit);
            found = found || inside;
            continue;
        }
        if (keyword == ".ends") {
            inside = false;
            continue;
        }
        if (!inside || keyword != ".model")
            continue;

        std::string text = lower(card);
        ModelBin bin;
        bin.model = name;
        std::set<std::string> seen;
        for (auto it = std::sregex_iterator(text.begin(), text.end(), limit); it != std::sregex_iterator(); ++it) {
            std::string key = (*it)[1];
            double value = parse_spice_number((*it)[2]);
            if (!std::isfinite(value))
                throw InputError(file.string() + ":" + std::to_string(card_line) + ": " + key + " of model " +
                                 name + " is not a number");
            if (key == "lmin") bin.lmin = value;
            if (key == "lmax") bin.lmax = value;
            if (key == "wmin") bin.wmin = value;
            if (key == "wmax") bin.wmax = value;
            seen.insert(key);
        }
        if (seen.empty()) {
            bin.lmin = bin.wmin = 0;
            bin.lmax = bin.wmax = HUGE_VAL;
        } else if (seen.size() != 4) {
            throw InputError(file.string() + ":" + std::to_string(card_line) + ": model " + name +
                             " gives only some of lmin, lmax, wmin and wmax");
        }
        bins.push_back(bin);
    }
    if (!found)
        throw InputError("the model file " + file.string() + " has no subcircuit " + subcircuit);
    if (bins.empty())
        throw InputError("the subcircuit " + subcircuit + " in " + file.string() + " holds no model card");
    return bins;
}

const ModelBin* find_bin(const std::vector<ModelBin>& bins, double length_m, double width_m)
{
    for (const auto& bin : bins) {
        if (within(length_m, bin.lmin, bin.lmax) && within(width_m, bin.wmin, bin.wmax))
            return &bin;
    }
    return nullptr;
}

const Corner& Kit::corner(const std::string& wanted) const
{
    for (const auto& item : corners) {
        if (item.name == wanted)
            return item;
    }
    std::string names;
    for (const auto& item : corners)
        names += (names.empty() ? "" : ", ") + item.name;
    throw InputError("kit " + name + " has no corner '" + wanted + "' (corners: " + names + ")");
}

std::vector<std::string> Kit::chosen_corners(const std::vector<std::string>& asked) const
{
    std::vector<std::string> names = asked;
    if (names.empty()) {
        for (const auto& item : corners)
            names.push_back(item.name);
    }
    std::set<std::string> seen;
    for (const auto& wanted : names) {
        corner(wanted);
        if (!seen.insert(wanted).second)
            throw InputError("corner " + wanted + " is given twice");
    }
    return names;
}

Kit load_kit(const std::string& requested)
{
    fs::path file;
    if (requested.size() > 5 && requested.substr(requested.size() - 5) == ".toml") {
        file = requested;
    } else {
        file = kits_folder() / (requested + ".toml");
        if (!fs::exists(file)) {
            std::string names;
            for (const auto& known : known_kits())
                names += (names.empty() ? "" : ", ") + known;
            throw InputError("unknown kit '" + requested + "': there is no " + file.string() + " (known kits: " +
                             names + ")");
        }
    }
    if (!fs::exists(file))
        throw InputError("the kit file " + file.string() + " does not exist");
    file = fs::absolute(file).lexically_normal();

    toml::table root;
    try {
        root = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        std::ostringstream out;
        out << file.string() << ":" << error.source().begin.line << ": " << error.description();
        throw InputError(out.str());
    }
    check_keys(file, root,
               {"name", "spiceinit", "environment", "model_folders", "geometry_scale", "corner", "class", "library"});

    Kit kit;
    kit.file = file;
    kit.name = require_string(file, root, "name");
    kit.spiceinit = resolve_path(file, require_string(file, root, "spiceinit"));
    if (!fs::is_regular_file(kit.spiceinit))
        throw InputError(where(file, require(file, root, "spiceinit")) + ": the .spiceinit source " +
                         kit.spiceinit.string() + " of kit " + kit.name + " does not exist");
    kit.geometry_scale = require_number(file, root, "geometry_scale");

    if (const toml::node* environment = root.get("environment")) {
        if (!environment->is_table())
            throw InputError(where(file, *environment) + ": environment must be a table of strings");
        for (const auto& [key, value] : *environment->as_table()) {
            if (!value.is_string())
                throw InputError(where(file, value) + ": environment value " + std::string(key.str()) +
                                 " must be a string");
            kit.environment[std::string(key.str())] = expand_variables(value.as_string()->get());
        }
    }

    const toml::node& folders = require(file, root, "model_folders");
    if (!folders.is_array())
        throw InputError(where(file, folders) + ": model_folders must be an array of paths");
    for (const auto& item : *folders.as_array()) {
        if (!item.is_string())
            throw InputError(where(file, item) + ": model_folders must be an array of paths");
        fs::path folder = resolve_path(file, item.as_string()->get());
        if (!fs::is_directory(folder))
            throw InputError(where(file, item) + ": the model folder " + folder.string() + " does not exist");
        kit.model_folders.push_back(folder);
    }

    // corners
    const toml::node& corners = require(file, root, "corner");
    if (!corners.is_array_of_tables())
        throw InputError(where(file, corners) + ": corners must be given as [[corner]] tables");
    for (const auto& item : *corners.as_array()) {
        const toml::table& table = *item.as_table();
        check_keys(file, table, {"name", "models", "liberty"});
        Corner corner;
        corner.name = require_string(file, table, "name");
        corner.models = require_string(file, table, "models");
        for (const char* name : {"${KIT_DIR}", "$KIT_DIR"}) {
            std::size_t at;
            while ((at = corner.models.find(name)) != std::string::npos)
                corner.models.replace(at, std::string(name).size(), file.parent_path().string());
        }
        corner.models = expand_variables(corner.models);
        corner.liberty = resolve_path(file, require_string(file, table, "liberty"));
        corner.header = read_liberty_header(corner.liberty);
        for (const auto& other : kit.corners) {
            if (other.name == corner.name)
                throw InputError(where(file, item) + ": corner " + corner.name + " is given twice");
        }
        kit.corners.push_back(corner);
    }

    // device classes
    const toml::node& classes = require(file, root, "class");
    if (!classes.is_array_of_tables())
        throw InputError(where(file, classes) + ": device classes must be given as [[class]] tables");
    for (const auto& item : *classes.as_array()) {
        DeviceClass device = read_class(file, *item.as_table(), kit.geometry_scale);
        for (const auto& other : kit.classes) {
            if (other.name == device.name)
                throw InputError(where(file, item) + ": class " + device.name + " is given twice");
        }
        kit.classes.push_back(device);
    }

    // library cells, and the cell geometries of classes that list none
    if (const toml::node* library = root.get("library"))
        read_library(file, *library, kit);
    for (auto& device : kit.classes) {
        if (!device.cells_from_netlist)
            continue;
        if (kit.cells.empty())
            throw InputError(where(file, classes) + ": class " + device.name +
                             " lists no cells, and the kit has no [library] cells to read them from");
        for (const auto& cell : kit.cells) {
            for (const auto& used : cell.geometries) {
                if (used.device_class != device.name)
                    continue;
                try {
                    add_geometry(device.geometries, used.width, used.length, "cell", used.fingers);
                } catch (const InputError& error) {
                    throw InputError(kit.cell_netlist.string() + ": cell " + cell.name + ", class " + device.name +
                                     ": " + error.what());
                }
            }
        }
        check_geometries(kit.cell_netlist.string(), device, kit.geometry_scale);
    }
    return kit;
}

}
