#include "error.h"
#include "kit/kit.h"
#include "input_error.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace uvt {
namespace {

namespace fs = std::filesystem;

const fs::path kits = fs::path(UVT_CASES) / "kits";

std::string load_error(const std::string& name)
{
    return input_error_of([&] { load_kit(name); }, name);
}

void expect_error_at(const std::string& name, int line, const std::string& words)
{
    expect_message_at(load_error((kits / name).string()), kits / name, line, words);
}

const Geometry* find_geometry(const DeviceClass& device, double width, double length)
{
    for (const auto& geometry : device.geometries) {
        if (geometry.width == width && geometry.length == length)
            return &geometry;
    }
    return nullptr;
}

std::size_t plain_geometries(const DeviceClass& device)
{
    std::size_t count = 0;
    for (const auto& geometry : device.geometries)
        count += geometry.probes.empty() ? 1 : 0;
    return count;
}

const DeviceClass& class_named(const Kit& kit, const std::string& name)
{
    for (const auto& device : kit.classes) {
        if (device.name == name)
            return device;
    }
    throw InputError("kit " + kit.name + " has no class " + name);
}

struct PlacedProbe {
    const Geometry* geometry;
    const BinProbe* probe;
};

std::vector<PlacedProbe> probes_along(const DeviceClass& device, Axis axis)
{
    std::vector<PlacedProbe> placed;
    for (const auto& geometry : device.geometries) {
        for (const auto& probe : geometry.probes) {
            if (probe.axis == axis)
                placed.push_back({&geometry, &probe});
        }
    }
    return placed;
}

std::vector<double> probed_edges(const DeviceClass& device, Axis axis)
{
    std::vector<double> edges;
    for (const auto& placed : probes_along(device, axis)) {
        if (std::find(edges.begin(), edges.end(), placed.probe->edge) == edges.end())
            edges.push_back(placed.probe->edge);
    }
    std::sort(edges.begin(), edges.end());
    return edges;
}

// Four probes at each edge, 1 nm and 5 nm from it on each side, at the fixed
// size, each in the bin that find_bin gives for its geometry.
void expect_probes(const DeviceClass& device, Axis axis, double fixed, const std::vector<double>& edges, double scale)
{
    const char* name = axis == Axis::length ? "L" : "W";
    const auto found = probed_edges(device, axis);
    ASSERT_EQ(found.size(), edges.size()) << device.name << " " << name << " edges";
    for (std::size_t k = 0; k < edges.size(); ++k)
        EXPECT_NEAR(found[k], edges[k], 1e-12) << device.name << " " << name << " edge " << k;

    for (double edge : edges) {
        std::vector<std::pair<int, double>> offsets;
        for (const auto& [geometry, probe] : probes_along(device, axis)) {
            if (std::fabs(probe->edge - edge) > 1e-12)
                continue;
            const double size = axis == Axis::length ? geometry->length : geometry->width;
            const double other = axis == Axis::length ? geometry->width : geometry->length;
            EXPECT_DOUBLE_EQ(other, fixed) << device.name << " " << name << " edge " << edge;
            EXPECT_NEAR(size, edge + probe->side * probe->distance, 1e-12) << device.name << " " << name << "=" << size;
            const auto* bin = find_bin(device.bins, geometry->length * scale, geometry->width * scale);
            ASSERT_NE(bin, nullptr) << device.name << " " << name << "=" << size;
            EXPECT_EQ(probe->bin, bin->model) << device.name << " " << name << "=" << size;
            offsets.push_back({probe->side, std::round(probe->distance * scale / 1e-9)});
        }
        std::sort(offsets.begin(), offsets.end());
        const std::vector<std::pair<int, double>> expected = {{-1, 1}, {-1, 5}, {1, 1}, {1, 5}};
        EXPECT_EQ(offsets, expected) << device.name << " " << name << " edge " << edge << ", side and distance in nm";
    }
}

// the kit files find every path through PDK_ROOT, which a bare ctest run may not set
fs::path installed_kit(const std::string& folder)
{
    setenv("PDK_ROOT", "/opt/pdk", 0);
    return fs::path(std::getenv("PDK_ROOT")) / folder;
}

fs::path sky130_root()
{
    return installed_kit("sky130A");
}

fs::path ihp_root()
{
    return installed_kit("ihp-sg13g2");
}

// kit lookup
TEST(LoadKit, UnknownNameIsRefused)
{
    const auto message = load_error("nokit");
    EXPECT_NE(message.find("'nokit'"), std::string::npos) << message;
    EXPECT_NE(message.find("nokit.toml"), std::string::npos) << message;
}

TEST(LoadKit, ReadsSky130)
{
    const auto root = sky130_root();
    ASSERT_TRUE(fs::exists(root)) << root << " is not installed";

    const auto kit = load_kit("sky130");
    EXPECT_EQ(kit.name, "sky130");
    EXPECT_DOUBLE_EQ(kit.geometry_scale, 1e-6);

    ASSERT_EQ(kit.corners.size(), 3u);
    const std::vector<std::string> corners = {"tt", "ff", "ss"};
    const double voltages[] = {1.8, 1.95, 1.6};
    const double temperatures[] = {25, -40, 100};
    for (std::size_t k = 0; k < 3; ++k) {
        EXPECT_EQ(kit.corners[k].name, corners[k]);
        EXPECT_DOUBLE_EQ(kit.corners[k].header.nom_voltage, voltages[k]) << corners[k];
        EXPECT_DOUBLE_EQ(kit.corners[k].header.nom_temperature, temperatures[k]) << corners[k];
    }

    ASSERT_EQ(kit.classes.size(), 3u);
    const std::vector<std::string> classes = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_hvt"};
    const Polarity polarities[] = {Polarity::n, Polarity::n, Polarity::p};
    for (std::size_t k = 0; k < 3; ++k) {
        const auto& device = kit.classes[k];
        EXPECT_EQ(device.name, classes[k]);
        EXPECT_EQ(device.polarity, polarities[k]) << device.name;
        EXPECT_DOUBLE_EQ(device.rated_supply, 1.8) << device.name;
        EXPECT_FALSE(device.bins.empty()) << device.name;

        // 8 lengths and 9 widths share W=4 L=0.15, and both cells are in the width set
        EXPECT_EQ(plain_geometries(device), 16u) << device.name;
        const auto* shared = find_geometry(device, 4.0, 0.15);
        ASSERT_NE(shared, nullptr) << device.name;
        EXPECT_EQ(shared->sets, (std::vector<std::string>{"length", "width"})) << device.name;
        const auto* cell = find_geometry(device, 0.65, 0.15);
        ASSERT_NE(cell, nullptr) << device.name;
        EXPECT_EQ(cell->sets, (std::vector<std::string>{"width", "cell"})) << device.name;
        ASSERT_NE(find_geometry(device, 4.0, 15.0), nullptr) << device.name;
        ASSERT_NE(find_geometry(device, 10.0, 0.15), nullptr) << device.name;
    }

    EXPECT_EQ(kit.cell_netlist, root / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    ASSERT_EQ(kit.cells.size(), 2u);
    const std::vector<std::string> cell_classes = {"nfet_01v8", "pfet_01v8_hvt"};
    EXPECT_EQ(kit.cells[0].name, "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(kit.cells[0].classes, cell_classes);
    EXPECT_EQ(kit.cells[1].name, "sky130_fd_sc_hd__nand3_2");
    EXPECT_EQ(kit.cells[1].classes, cell_classes);

    // cell geometries as the netlist gives them, each once
    for (const auto& cell : kit.cells) {
        ASSERT_EQ(cell.geometries.size(), 2u) << cell.name;
        EXPECT_EQ(cell.geometries[0].device_class, "nfet_01v8") << cell.name;
        EXPECT_DOUBLE_EQ(cell.geometries[0].width, 0.65) << cell.name;
        EXPECT_DOUBLE_EQ(cell.geometries[0].length, 0.15) << cell.name;
        EXPECT_EQ(cell.geometries[1].device_class, "pfet_01v8_hvt") << cell.name;
        EXPECT_DOUBLE_EQ(cell.geometries[1].width, 1.0) << cell.name;
        EXPECT_DOUBLE_EQ(cell.geometries[1].length, 0.15) << cell.name;
    }
    for (const auto& device : kit.classes)
        EXPECT_EQ(device.oxide_thickness, "toxe") << device.name;
}

TEST(LoadKit, ReadsIhpSg13g2)
{
    const auto root = ihp_root();
    ASSERT_TRUE(fs::exists(root)) << root << " is not installed";

    const auto kit = load_kit("ihp-sg13g2");
    EXPECT_EQ(kit.name, "ihp-sg13g2");
    EXPECT_EQ(kit.spiceinit, root / "libs.tech/ngspice/.spiceinit");
    EXPECT_EQ(kit.model_folders, (std::vector<fs::path>{root / "libs.tech/ngspice/models", root / "libs.tech/ngspice/osdi"}));
    EXPECT_EQ(kit.environment, (std::map<std::string, std::string>{{"PDK", "ihp-sg13g2"}}));
    EXPECT_DOUBLE_EQ(kit.geometry_scale, 1e-6);

    ASSERT_EQ(kit.corners.size(), 3u);
    const std::vector<std::string> corners = {"tt", "ff", "ss"};
    const double voltages[] = {1.2, 1.32, 1.08};
    const double temperatures[] = {25, -40, 125};
    for (std::size_t k = 0; k < 3; ++k) {
        EXPECT_EQ(kit.corners[k].name, corners[k]);
        EXPECT_DOUBLE_EQ(kit.corners[k].header.nom_voltage, voltages[k]) << corners[k];
        EXPECT_DOUBLE_EQ(kit.corners[k].header.nom_temperature, temperatures[k]) << corners[k];
        const auto models = root / "libs.tech/ngspice/models";
        EXPECT_NE(kit.corners[k].models.find(".lib " + (models / "cornerMOSlv.lib").string() + " mos_" + corners[k]),
                  std::string::npos) << kit.corners[k].models;
        EXPECT_NE(kit.corners[k].models.find(".lib " + (models / "cornerMOShv.lib").string() + " mos_" + corners[k]),
                  std::string::npos) << kit.corners[k].models;
    }

    // unbinned PSP models, checked against the ranges that the corner libraries state
    struct Expected {
        std::string name;
        Polarity polarity;
        double rated_supply;
        double lmin, wmin;
    };
    const Expected expected[] = {
        {"sg13_lv_nmos", Polarity::n, 1.2, 0.13, 0.15},
        {"sg13_lv_pmos", Polarity::p, 1.2, 0.13, 0.15},
        {"sg13_hv_nmos", Polarity::n, 3.3, 0.45, 0.3},
        {"sg13_hv_pmos", Polarity::p, 3.3, 0.40, 0.3},
    };
    ASSERT_EQ(kit.classes.size(), 4u);
    for (std::size_t k = 0; k < 4; ++k) {
        const auto& device = kit.classes[k];
        EXPECT_EQ(device.name, expected[k].name);
        EXPECT_EQ(device.polarity, expected[k].polarity) << device.name;
        EXPECT_DOUBLE_EQ(device.rated_supply, expected[k].rated_supply) << device.name;
        EXPECT_EQ(device.oxide_thickness, "toxo") << device.name;
        EXPECT_FALSE(device.vth_signed) << device.name;
        EXPECT_FALSE(device.binned) << device.name;
        EXPECT_TRUE(device.bins.empty()) << device.name;
        EXPECT_EQ(device.subcircuit, expected[k].name);
        EXPECT_DOUBLE_EQ(device.range.lmin, expected[k].lmin) << device.name;
        EXPECT_DOUBLE_EQ(device.range.lmax, 10.0) << device.name;
        EXPECT_DOUBLE_EQ(device.range.wmin, expected[k].wmin) << device.name;
        EXPECT_DOUBLE_EQ(device.range.wmax, 10.0) << device.name;
        EXPECT_FALSE(device.range.source.empty()) << device.name;
        EXPECT_TRUE(device.cells_from_netlist) << device.name;
        for (const auto& geometry : device.geometries)
            EXPECT_TRUE(geometry.probes.empty()) << device.name << " W=" << geometry.width << " L=" << geometry.length;
    }

    // the standard cells use lv devices alone
    EXPECT_EQ(kit.cell_netlist, root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice");
    EXPECT_DOUBLE_EQ(kit.netlist_scale, 1e6);
    ASSERT_EQ(kit.cells.size(), 2u);
    const std::vector<std::string> cell_classes = {"sg13_lv_nmos", "sg13_lv_pmos"};
    EXPECT_EQ(kit.cells[0].name, "sg13g2_inv_2");
    EXPECT_EQ(kit.cells[0].classes, cell_classes);
    EXPECT_EQ(kit.cells[1].name, "sg13g2_nor2_1");
    EXPECT_EQ(kit.cells[1].classes, cell_classes);

    // width is the total over the fingers, as the netlist gives it
    struct Used {
        std::string device_class;
        double width, length;
        int fingers;
    };
    const std::vector<std::vector<Used>> used = {
        {{"sg13_lv_nmos", 1.48, 0.13, 2}, {"sg13_lv_pmos", 2.24, 0.13, 2}},
        {{"sg13_lv_nmos", 0.74, 0.13, 1}, {"sg13_lv_pmos", 1.12, 0.13, 1}},
    };
    for (std::size_t index = 0; index < 2; ++index) {
        const auto& cell = kit.cells[index];
        ASSERT_EQ(cell.geometries.size(), used[index].size()) << cell.name;
        for (std::size_t k = 0; k < used[index].size(); ++k) {
            const auto& geometry = cell.geometries[k];
            const auto& want = used[index][k];
            EXPECT_EQ(geometry.device_class, want.device_class) << cell.name;
            EXPECT_DOUBLE_EQ(geometry.width, want.width) << cell.name << " " << want.device_class;
            EXPECT_DOUBLE_EQ(geometry.length, want.length) << cell.name << " " << want.device_class;
            EXPECT_EQ(geometry.fingers, want.fingers) << cell.name << " " << want.device_class;

            const auto* listed = find_geometry(class_named(kit, want.device_class), want.width, want.length);
            ASSERT_NE(listed, nullptr) << cell.name << " " << want.device_class << " W=" << want.width;
            EXPECT_NE(std::find(listed->sets.begin(), listed->sets.end(), "cell"), listed->sets.end())
                << cell.name << " " << want.device_class << " W=" << want.width;
            EXPECT_EQ(listed->fingers, want.fingers) << cell.name << " " << want.device_class << " W=" << want.width;
        }
    }

    // four cell geometries in the lv classes and none in the hv classes
    for (const auto& device : kit.classes) {
        std::size_t cells = 0;
        for (const auto& geometry : device.geometries)
            cells += std::count(geometry.sets.begin(), geometry.sets.end(), "cell");
        EXPECT_EQ(cells, device.name.rfind("sg13_lv_", 0) == 0 ? 2u : 0u) << device.name;
    }
}

// The bins meet at every L edge from 0.18 to 8 um at W=4 and at every W edge
// from 0.55 to 7 um at L=0.15 (1 um on nfet_01v8_lvt, which has no 0.55 um
// edge). L=0.15 and W=0.42 are the lowest edges, with no bin below.
TEST(LoadKit, ProbesSky130BinEdges)
{
    const auto root = sky130_root();
    ASSERT_TRUE(fs::exists(root)) << root << " is not installed";
    const auto kit = load_kit("sky130");

    const std::vector<double> lengths = {0.18, 0.25, 0.5, 1, 2, 4, 8};
    const std::vector<double> widths = {0.55, 1, 3, 5, 7};
    const std::vector<double> lvt_widths = {1, 3, 5, 7};
    for (const auto& device : kit.classes) {
        SCOPED_TRACE(device.name);
        expect_probes(device, Axis::length, 4.0, lengths, kit.geometry_scale);
        expect_probes(device, Axis::width, 0.15, device.name == "nfet_01v8_lvt" ? lvt_widths : widths,
                      kit.geometry_scale);

        // no probe coincides with a listed geometry
        std::size_t probes = probes_along(device, Axis::length).size() + probes_along(device, Axis::width).size();
        EXPECT_EQ(device.geometries.size(), 16u + probes);
        const auto* below = find_geometry(device, 4.0, 0.179);
        ASSERT_NE(below, nullptr);
        EXPECT_EQ(below->sets, std::vector<std::string>{"probe"});
        EXPECT_EQ(find_geometry(device, 4.0, 0.149), nullptr);
        EXPECT_EQ(find_geometry(device, 0.419, 0.15), nullptr);
    }
    EXPECT_EQ(probes_along(class_named(kit, "nfet_01v8"), Axis::width).size(), 20u);
}

// geometries against model bins
TEST(LoadKit, AcceptsGeometriesOnBinEdges)
{
    const auto kit = load_kit((kits / "binned.toml").string());
    EXPECT_EQ(kit.spiceinit, (fs::path(UVT_CASES) / "golden" / "spiceinit").lexically_normal());
    ASSERT_EQ(kit.corners.size(), 1u);
    EXPECT_DOUBLE_EQ(kit.corners[0].header.nom_voltage, 1.8);
    ASSERT_EQ(kit.classes.size(), 1u);

    const auto& device = kit.classes[0];
    ASSERT_EQ(device.bins.size(), 2u);
    EXPECT_EQ(plain_geometries(device), 5u);
    EXPECT_EQ(device.geometries.size(), 9u);
    EXPECT_EQ(probed_edges(device, Axis::length), std::vector<double>{1.0});
    const std::pair<double, double> edges[] = {{10.0, 0.1}, {10.0, 1.0}, {10.0, 10.0}, {1.0, 0.1}, {1.0, 10.0}};
    for (const auto& [width, length] : edges)
        EXPECT_NE(find_geometry(device, width, length), nullptr) << "W=" << width << " L=" << length;
}

TEST(LoadKit, RefusesGeometryOutsideEveryBin)
{
    expect_error_at("outside_bin.toml", 12, "W=5 L=20");
}

TEST(LoadKit, RefusesGeometryOneNanometrePastEdge)
{
    expect_error_at("past_edge.toml", 12, "W=10.001 L=0.5");
}

// geometries against the stated range of an unbinned model
TEST(LoadKit, RefusesGeometryBelowShortestLength)
{
    ASSERT_TRUE(fs::exists(ihp_root())) << ihp_root() << " is not installed";
    const auto file = kits / "ihp_short_length.toml";
    const auto message = load_error(file.string());
    expect_message_at(message, file, 13, "class sg13_lv_nmos geometry W=5 L=0.12 lies outside the model's range");
    EXPECT_NE(message.find("L from 0.13 to 10 and W per finger from 0.15 to 10"), std::string::npos) << message;
    EXPECT_NE(message.find("cornerMOSlv.lib, valid range for model"), std::string::npos) << message;
}

TEST(LoadKit, RefusesFingerWidthBelowRange)
{
    // 0.298 um is inside the range as a total width, but 0.149 um a finger is not
    ASSERT_TRUE(fs::exists(ihp_root())) << ihp_root() << " is not installed";
    const auto message = load_error((kits / "ihp_finger_width.toml").string());
    EXPECT_EQ(message.rfind((kits / "ihp_cells.spice").string() + ":", 0), 0u) << message;
    EXPECT_NE(message.find("class sg13_lv_nmos geometry W=0.298 L=0.13 ng=2 lies outside the model's range"),
              std::string::npos) << message;
}

TEST(LoadKit, RefusesFingersWithoutPlaceholder)
{
    ASSERT_TRUE(fs::exists(ihp_root())) << ihp_root() << " is not installed";
    const auto message = load_error((kits / "ihp_no_fingers_placeholder.toml").string());
    EXPECT_EQ(message.rfind((kits / "ihp_cells.spice").string() + ":", 0), 0u) << message;
    EXPECT_NE(message.find("class sg13_lv_nmos geometry W=1.48 L=0.13 ng=2 has more than one finger, but the "
                           "instance of class sg13_lv_nmos has no {fingers}"),
              std::string::npos) << message;
}

TEST(LoadKit, RefusesBinsAndModelRangeTogether)
{
    ASSERT_TRUE(fs::exists(ihp_root())) << ihp_root() << " is not installed";
    expect_error_at("ihp_bins_and_range.toml", 12, "class sg13_lv_nmos must give either bins or model_range, and not both");
}

TEST(LoadKit, RefusesClassWithoutBinsOrModelRange)
{
    ASSERT_TRUE(fs::exists(ihp_root())) << ihp_root() << " is not installed";
    expect_error_at("ihp_no_range.toml", 12, "class sg13_lv_nmos must give either bins or model_range, and not both");
}

// bin-edge probes
TEST(LoadKit, ProbesEdgeBetweenTwoBins)
{
    const auto kit = load_kit((kits / "probes.toml").string());
    const auto& device = class_named(kit, "split_nmos");
    expect_probes(device, Axis::length, 5.0, {0.5}, kit.geometry_scale);
    expect_probes(device, Axis::width, 0.1, {3.0}, kit.geometry_scale);

    struct Expected {
        double width, length;
        int side;
        double distance;
        std::string bin;
    };
    const Expected expected[] = {
        {5.0, 0.495, -1, 0.005, "split_nmos.1"}, {5.0, 0.499, -1, 0.001, "split_nmos.1"},
        {5.0, 0.501, 1, 0.001, "split_nmos.2"},  {5.0, 0.505, 1, 0.005, "split_nmos.2"},
        {2.995, 0.1, -1, 0.005, "split_nmos.0"}, {2.999, 0.1, -1, 0.001, "split_nmos.0"},
        {3.001, 0.1, 1, 0.001, "split_nmos.1"},  {3.005, 0.1, 1, 0.005, "split_nmos.1"},
    };
    for (const auto& probe : expected) {
        const auto* geometry = find_geometry(device, probe.width, probe.length);
        ASSERT_NE(geometry, nullptr) << "W=" << probe.width << " L=" << probe.length;
        ASSERT_EQ(geometry->probes.size(), 1u) << "W=" << probe.width << " L=" << probe.length;
        EXPECT_EQ(geometry->probes[0].side, probe.side) << "W=" << probe.width << " L=" << probe.length;
        EXPECT_DOUBLE_EQ(geometry->probes[0].distance, probe.distance) << "W=" << probe.width << " L=" << probe.length;
        EXPECT_EQ(geometry->probes[0].bin, probe.bin) << "W=" << probe.width << " L=" << probe.length;
    }

    // the listed length 0.499 is the probe 1 nm below 0.5 um
    EXPECT_EQ(device.geometries.size(), 14u);
    EXPECT_EQ(find_geometry(device, 5.0, 0.499)->sets, (std::vector<std::string>{"length", "probe"}));
    EXPECT_EQ(find_geometry(device, 5.0, 0.495)->sets, std::vector<std::string>{"probe"});
}

TEST(LoadKit, LeavesOneSidedEdgesUnprobed)
{
    const auto kit = load_kit((kits / "probes.toml").string());
    const auto& device = class_named(kit, "split_nmos");

    // L 0.1 and 5 um at W=5, W 1 and 10 um at L=0.1 have a bin on one side only
    EXPECT_EQ(probed_edges(device, Axis::length), std::vector<double>{0.5});
    EXPECT_EQ(probed_edges(device, Axis::width), std::vector<double>{3.0});
    EXPECT_EQ(find_geometry(device, 5.0, 0.099), nullptr);
    EXPECT_EQ(find_geometry(device, 5.0, 5.001), nullptr);
    EXPECT_EQ(find_geometry(device, 0.999, 0.1), nullptr);
    EXPECT_EQ(find_geometry(device, 10.001, 0.1), nullptr);
}

TEST(LoadKit, LeavesGapBetweenBinsUnprobed)
{
    const auto kit = load_kit((kits / "probes.toml").string());
    const auto& device = class_named(kit, "gap_nmos");
    EXPECT_TRUE(probed_edges(device, Axis::length).empty());
    EXPECT_TRUE(probed_edges(device, Axis::width).empty());
    EXPECT_EQ(device.geometries.size(), plain_geometries(device));
    EXPECT_EQ(device.geometries.size(), 6u);
}

TEST(LoadKit, LeavesEdgeInsideAnotherBinUnprobed)
{
    // span_nmos.0 holds both sides of the 0.5 um edge of span_nmos.1 and comes first
    const auto kit = load_kit((kits / "probes.toml").string());
    const auto& device = class_named(kit, "span_nmos");
    EXPECT_TRUE(probed_edges(device, Axis::length).empty());
    EXPECT_EQ(device.geometries.size(), plain_geometries(device));
}

// library cells
TEST(LoadKit, ReadsLibraryCells)
{
    const auto kit = load_kit((kits / "library.toml").string());
    EXPECT_EQ(kit.cell_netlist, kits / "cells.spice");
    ASSERT_EQ(kit.cells.size(), 2u);
    EXPECT_EQ(kit.cells[0].name, "kitcheck_nand2");
    EXPECT_EQ(kit.cells[0].classes, (std::vector<std::string>{"gap_nmos", "split_nmos"}));
    EXPECT_EQ(kit.cells[1].name, "kitcheck_inv");
    EXPECT_EQ(kit.cells[1].classes, (std::vector<std::string>{"split_nmos", "gap_nmos"}));
}

TEST(LoadKit, KitWithoutLibraryHasNoCells)
{
    const auto kit = load_kit((kits / "binned.toml").string());
    EXPECT_TRUE(kit.cells.empty());
    EXPECT_TRUE(kit.cell_netlist.empty());
}

TEST(LoadKit, RefusesMissingCellNetlist)
{
    expect_error_at("library_missing_netlist.toml", 25, (kits / "no_such_cells.spice").string());
}

TEST(LoadKit, RefusesCellNotInNetlist)
{
    expect_error_at("library_unknown_cell.toml", 26, "cell kitcheck_nor2 is not in the cell netlist");
}

TEST(LoadKit, RefusesUnknownLibraryKey)
{
    expect_error_at("library_unknown_key.toml", 27, "unknown key 'corner'");
}

void expect_netlist_error(const std::string& kit_name, int line, const std::string& words)
{
    expect_message_at(load_error((kits / kit_name).string()), kits / "cells.spice", line, words);
}

TEST(LoadKit, RefusesCellWithoutTransistor)
{
    expect_netlist_error("library_no_device.toml", 16, "cell kitcheck_resistor has no transistor");
}

TEST(LoadKit, RefusesCellModelOfNoClass)
{
    expect_netlist_error("library_foreign_model.toml", 22, "uses model other_pmos, which is no device class");
}

// bad kit files
TEST(LoadKit, RefusesMissingSpiceinit)
{
    expect_error_at("missing_spiceinit.toml", 2, (kits / "no_such_spiceinit").string());
}

TEST(LoadKit, RefusesMissingIhpSpiceinit)
{
    const auto root = ihp_root();
    ASSERT_TRUE(fs::exists(root)) << root << " is not installed";
    expect_error_at("ihp_missing_spiceinit.toml", 2, (root / "libs.tech/ngspice/no_such_spiceinit").string());
}

TEST(LoadKit, RefusesUnknownKey)
{
    expect_error_at("unknown_key.toml", 19, "unknown key 'vth_offset'");
}

TEST(LoadKit, RefusesGarbledToml)
{
    expect_error_at("garbled.toml", 4, "parsing");
}

TEST(LoadKit, RefusesWidthArrayOffShortestLength)
{
    expect_error_at("width_length.toml", 21, "shortest length 0.1, not 1");
}

TEST(LoadKit, RefusesMissingEnvironmentVariable)
{
    unsetenv("UVT_NOKIT_ROOT");
    const auto message = load_error((kits / "missing_variable.toml").string());
    EXPECT_NE(message.find("UVT_NOKIT_ROOT"), std::string::npos) << message;
    EXPECT_NE(message.find("not set"), std::string::npos) << message;
}

// bin lookup
const std::vector<ModelBin> short_then_long = {
    {"small_nmos.0", 1e-7, 1e-6, 1e-6, 1e-5},
    {"small_nmos.1", 1e-6, 1e-5, 1e-6, 1e-5},
};

TEST(FindBin, IncludesEnds)
{
    EXPECT_EQ(find_bin(short_then_long, 1e-7, 1e-6), &short_then_long[0]);
    EXPECT_EQ(find_bin(short_then_long, 1e-7, 1e-5), &short_then_long[0]);
    EXPECT_EQ(find_bin(short_then_long, 1e-5, 1e-6), &short_then_long[1]);
    EXPECT_EQ(find_bin(short_then_long, 1e-5, 1e-5), &short_then_long[1]);
}

TEST(FindBin, RefusesOneNanometreOutside)
{
    EXPECT_EQ(find_bin(short_then_long, 1e-7 - 1e-9, 5e-6), nullptr);
    EXPECT_EQ(find_bin(short_then_long, 1e-5 + 1e-9, 5e-6), nullptr);
    EXPECT_EQ(find_bin(short_then_long, 5e-7, 1e-6 - 1e-9), nullptr);
    EXPECT_EQ(find_bin(short_then_long, 5e-7, 1e-5 + 1e-9), nullptr);
}

TEST(FindBin, FirstMatchingBinWins)
{
    EXPECT_EQ(find_bin(short_then_long, 1e-6, 5e-6), &short_then_long[0]);

    const std::vector<ModelBin> long_then_short = {short_then_long[1], short_then_long[0]};
    EXPECT_EQ(find_bin(long_then_short, 1e-6, 5e-6), &long_then_short[0]);
}

// model file
TEST(ReadModelBins, ReadsCardsAcrossContinuationLines)
{
    const auto bins = read_model_bins(kits / "bins.sp", "small_nmos");
    ASSERT_EQ(bins.size(), 2u);
    EXPECT_EQ(bins[0].model, "small_nmos.0");
    EXPECT_EQ(bins[1].model, "small_nmos.1");
    EXPECT_DOUBLE_EQ(bins[1].lmin, 1e-6);
    EXPECT_DOUBLE_EQ(bins[1].lmax, 1e-5);
    EXPECT_DOUBLE_EQ(bins[1].wmin, 1e-6);
    EXPECT_DOUBLE_EQ(bins[1].wmax, 1e-5);
}

TEST(ReadModelBins, RefusesPartialLimits)
{
    const auto file = kits / "bins.sp";
    try {
        read_model_bins(file, "partial_nmos");
        ADD_FAILURE() << "partial_nmos was read without an InputError";
    } catch (const InputError& error) {
        const std::string message = error.what();
        EXPECT_EQ(message.rfind(file.string() + ":10:", 0), 0u) << message;
        EXPECT_NE(message.find("partial_nmos.0"), std::string::npos) << message;
    }
}

TEST(ReadModelBins, RefusesMissingSubcircuit)
{
    try {
        read_model_bins(kits / "bins.sp", "tiny_nmos");
        ADD_FAILURE() << "tiny_nmos was read without an InputError";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("no subcircuit tiny_nmos"), std::string::npos) << error.what();
    }
}

}
}
