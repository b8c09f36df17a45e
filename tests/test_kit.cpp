#include "error.h"
#include "kit.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

namespace uvt {
namespace {

namespace fs = std::filesystem;

const fs::path kits = fs::path(UVT_CASES) / "kits";

std::string load_error(const std::string& name)
{
    try {
        load_kit(name);
    } catch (const InputError& error) {
        return error.what();
    }
    ADD_FAILURE() << name << " was loaded without an InputError";
    return {};
}

void expect_error_at(const std::string& name, int line, const std::string& words)
{
    const auto file = kits / name;
    const auto message = load_error(file.string());
    const auto place = file.string() + ":" + std::to_string(line) + ":";
    EXPECT_EQ(message.rfind(place, 0), 0u) << "message: " << message << "\nexpected to start with: " << place;
    EXPECT_NE(message.find(words), std::string::npos) << "message: " << message << "\nexpected to mention: " << words;
}

const Geometry* find_geometry(const DeviceClass& device, double width, double length)
{
    for (const auto& geometry : device.geometries) {
        if (geometry.width == width && geometry.length == length)
            return &geometry;
    }
    return nullptr;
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
    // sky130.toml finds every path through PDK_ROOT, which a bare ctest run may not set
    setenv("PDK_ROOT", "/opt/pdk", 0);
    if (!fs::exists(fs::path(std::getenv("PDK_ROOT")) / "sky130A"))
        GTEST_SKIP() << "sky130A is not installed under " << std::getenv("PDK_ROOT");

    const auto kit = load_kit("sky130");
    EXPECT_EQ(kit.name, "sky130");
    EXPECT_DOUBLE_EQ(kit.geometry_scale, 1e-6);

    ASSERT_EQ(kit.corners.size(), 3u);
    const std::vector<std::string> corners = {"tt", "ff", "ss"};
    const double voltages[] = {1.8, 1.95, 1.6};
    const double temperatures[] = {25, -40, 100};
    for (std::size_t k = 0; k < 3; ++k) {
        EXPECT_EQ(kit.corners[k].name, corners[k]);
        EXPECT_DOUBLE_EQ(kit.corners[k].header.nominal_voltage, voltages[k]) << corners[k];
        EXPECT_DOUBLE_EQ(kit.corners[k].header.nominal_temperature, temperatures[k]) << corners[k];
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
        EXPECT_EQ(device.geometries.size(), 16u) << device.name;
        const auto* shared = find_geometry(device, 4.0, 0.15);
        ASSERT_NE(shared, nullptr) << device.name;
        EXPECT_EQ(shared->sets, (std::vector<std::string>{"length", "width"})) << device.name;
        const auto* cell = find_geometry(device, 0.65, 0.15);
        ASSERT_NE(cell, nullptr) << device.name;
        EXPECT_EQ(cell->sets, (std::vector<std::string>{"width", "cell"})) << device.name;
        ASSERT_NE(find_geometry(device, 4.0, 15.0), nullptr) << device.name;
        ASSERT_NE(find_geometry(device, 10.0, 0.15), nullptr) << device.name;
    }
}

// geometries against model bins
TEST(LoadKit, AcceptsGeometriesOnBinEdges)
{
    const auto kit = load_kit((kits / "binned.toml").string());
    EXPECT_EQ(kit.spiceinit, (fs::path(UVT_CASES) / "golden" / "spiceinit").lexically_normal());
    ASSERT_EQ(kit.corners.size(), 1u);
    EXPECT_DOUBLE_EQ(kit.corners[0].header.nominal_voltage, 1.8);
    ASSERT_EQ(kit.classes.size(), 1u);

    const auto& device = kit.classes[0];
    ASSERT_EQ(device.bins.size(), 2u);
    EXPECT_EQ(device.geometries.size(), 5u);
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

// bad kit files
TEST(LoadKit, RefusesMissingSpiceinit)
{
    expect_error_at("missing_spiceinit.toml", 2, (kits / "no_such_spiceinit").string());
}

TEST(LoadKit, RefusesUnknownKey)
{
    expect_error_at("unknown_key.toml", 18, "unknown key 'vth_offset'");
}

TEST(LoadKit, RefusesGarbledToml)
{
    expect_error_at("garbled.toml", 4, "parsing");
}

TEST(LoadKit, RefusesWidthArrayOffShortestLength)
{
    expect_error_at("width_length.toml", 20, "shortest length 0.1, not 1");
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
