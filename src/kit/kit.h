#pragma once

#include "kit/liberty.h"

#include <filesystem>
#include <functional>
#include <istream>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace uvt {

enum class Axis { length, width };

// one model-bin edge probe; distances and sizes in the kit's instance unit
struct BinProbe {
    Axis axis = Axis::length;
    double edge = 0;
    int side = 0;          // -1 below the edge, +1 above it
    double distance = 0;   // from the edge, positive
    std::string bin;       // model name of the bin that holds the probe
};

// sizes in the kit's instance unit (um on sky130)
// Width is the total over the fingers, as the kit's instance takes it.
struct Geometry {
    double width = 0;
    double length = 0;
    std::vector<std::string> sets;
    std::vector<BinProbe> probes;
    int fingers = 1;
};

// the sizes an unbinned model is valid for, in the kit's instance unit, and where the kit states them
struct ModelRange {
    double lmin = 0;
    double lmax = 0;
    double wmin = 0;
    double wmax = 0;
    std::string source;
};

// limits in metres, as the model cards give them
struct ModelBin {
    std::string model;
    double lmin = 0;
    double lmax = 0;
    double wmin = 0;
    double wmax = 0;
};

enum class Polarity { n, p };

struct DeviceClass {
    std::string name;
    Polarity polarity = Polarity::n;
    std::string instance;
    std::string vth_vector;
    bool vth_signed = false;
    double rated_supply = 0;

    // set from a measured run
    double maximum_gm_limit_mv = 0;

    // the model parameter that ngspice answers with the oxide thickness; a
    // class without one gets no level-3 card
    std::string oxide_thickness;
    std::filesystem::path bin_file;
    std::string bin_subcircuit;
    std::vector<ModelBin> bins;

    // an unbinned model, checked against the range its kit states
    bool binned = false;
    ModelRange range;

    // the subcircuit that the kit's cells name for this class
    std::string subcircuit;

    // cell geometries read from the [library] netlist rather than listed
    bool cells_from_netlist = false;
    std::vector<Geometry> geometries;
};

// drain and source junction areas and perimeters as a cell netlist gives them, in its own units
struct Junction {
    bool given = false;
    double drain_area = 0;
    double source_area = 0;
    double drain_perimeter = 0;
    double source_perimeter = 0;
};

struct CellGeometry {
    std::string device_class;
    double width = 0;
    double length = 0;
    int fingers = 1;

    // of the first transistor of this size in the netlist
    Junction junction = {};
    std::string cell = {};
};

struct LibraryCell {
    std::string name;
    std::vector<std::string> classes;   // device classes the cell's transistors use, each once, in order of first use
    std::vector<CellGeometry> geometries;   // each class and size once, in order of first use
};

// every corner runs at its Liberty temperature and again at this one, in C
constexpr double room_temperature = 25;

struct Corner {
    std::string name;
    std::string models;
    std::filesystem::path liberty;
    LibertyHeader header;
};

struct Kit {
    std::string name;
    std::filesystem::path file;
    std::filesystem::path spiceinit;
    std::map<std::string, std::string> environment;
    std::vector<std::filesystem::path> model_folders;
    double geometry_scale = 1;
    std::vector<Corner> corners;
    std::vector<DeviceClass> classes;
    std::filesystem::path cell_netlist;

    // kit units per unit of the sizes in the cell netlist
    double netlist_scale = 1;
    std::vector<LibraryCell> cells;

    const Corner& corner(const std::string& name) const;

    // the corners asked for, each checked and given once, or every corner when none is asked for
    std::vector<std::string> chosen_corners(const std::vector<std::string>& asked) const;
};

// a kit name or a path ending in .toml
Kit load_kit(const std::string& name);

std::filesystem::path kits_folder();
std::vector<std::string> known_kits();

std::vector<ModelBin> read_model_bins(const std::filesystem::path& file, const std::string& subcircuit);

// ngspice takes a bin whose limits hold the size, ends included
const ModelBin* find_bin(const std::vector<ModelBin>& bins, double length_m, double width_m);

// every $NAME and ${NAME} from the environment; InputError naming an unset one
std::string expand_variables(const std::string& text);

// Every $NAME and ${NAME} replaced by what the lookup gives. A lookup that
// gives no value leaves the variable as written.
std::string replace_variables(const std::string& text,
                              const std::function<std::optional<std::string>(const std::string& name)>& lookup);

// every card of a SPICE netlist with its continuation lines joined, and the line it starts on
void for_each_card(std::istream& in, const std::function<void(int line, const std::string& card)>& take);

// a transistor of a cell netlist, in kit units
struct NetlistDevice {
    std::string model;
    const DeviceClass* device = nullptr;
    CellGeometry geometry;
};

NetlistDevice read_netlist_device(const std::string& card, const Kit& kit, const std::string& at);

}
