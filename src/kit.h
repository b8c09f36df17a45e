#pragma once

#include "liberty.h"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace uvt {

// sizes in the kit's instance unit (um on sky130)
struct Geometry {
    double width = 0;
    double length = 0;
    std::vector<std::string> sets;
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
    std::filesystem::path bin_file;
    std::string bin_subcircuit;
    std::vector<ModelBin> bins;
    std::vector<Geometry> geometries;
};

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

    const Corner& corner(const std::string& name) const;

    // the corners asked for, each checked and given once, or every corner when none is asked for
    std::vector<std::string> chosen_corners(const std::vector<std::string>& asked) const;
};

// A bare name is looked up as kits/NAME.toml under the source tree, and a
// name ending in .toml is read as a path.
Kit load_kit(const std::string& name);

std::filesystem::path kits_folder();
std::vector<std::string> known_kits();

std::vector<ModelBin> read_model_bins(const std::filesystem::path& file, const std::string& subcircuit);

// ngspice takes a bin whose limits hold the size, ends included
const ModelBin* find_bin(const std::vector<ModelBin>& bins, double length_m, double width_m);

std::string expand_variables(const std::string& text);

}
