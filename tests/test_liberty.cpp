#include "error.h"
#include "liberty.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

namespace uvt {
namespace {

const std::filesystem::path cases = std::filesystem::path(UVT_CASES) / "liberty";
const std::filesystem::path sky130_libs = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib";

std::string read_text(const std::filesystem::path& file)
{
    std::ifstream in(file);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// copy good.lib with one attribute replaced, so each unit spelling needs no file of its own
std::filesystem::path good_with(const std::string& from, const std::string& to, const std::string& name)
{
    auto text = read_text(cases / "good.lib");
    const auto at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    text.replace(at, from.size(), to);

    const auto file = std::filesystem::path(::testing::TempDir()) / name;
    std::ofstream(file) << text;
    return file;
}

std::string error_from(const std::filesystem::path& file)
{
    try {
        read_liberty_header(file);
    } catch (const InputError& error) {
        return error.what();
    }
    ADD_FAILURE() << file << " was read without an InputError";
    return {};
}

void expect_error_at(const std::string& name, int line, const std::string& words)
{
    const auto file = cases / name;
    const auto message = error_from(file);
    const auto place = file.string() + ":" + std::to_string(line) + ":";
    EXPECT_EQ(message.rfind(place, 0), 0u) << "message: " << message << "\nexpected to start with: " << place;
    EXPECT_NE(message.find(words), std::string::npos) << "message: " << message << "\nexpected to mention: " << words;
}

struct Corner {
    std::string name;
    double voltage;
    double temperature;
};

void PrintTo(const Corner& corner, std::ostream* out)
{
    *out << corner.name;
}

// sky130 corners
class Sky130Corner : public ::testing::TestWithParam<Corner> {};

TEST_P(Sky130Corner, ReadsHeader)
{
    const auto& corner = GetParam();
    const auto file = sky130_libs / ("sky130_fd_sc_hd__" + corner.name + ".lib");
    if (!std::filesystem::exists(file))
        GTEST_SKIP() << file << " is not installed";

    const auto header = read_liberty_header(file);

    EXPECT_EQ(header.path, file);
    EXPECT_EQ(header.library, "sky130_fd_sc_hd__" + corner.name);
    EXPECT_EQ(header.operating_conditions, corner.name);

    EXPECT_DOUBLE_EQ(header.nominal_voltage, corner.voltage);
    EXPECT_DOUBLE_EQ(header.nominal_temperature, corner.temperature);
    EXPECT_DOUBLE_EQ(header.nominal_process, 1.0);
    EXPECT_DOUBLE_EQ(header.operating_voltage, corner.voltage);
    EXPECT_DOUBLE_EQ(header.operating_temperature, corner.temperature);
    EXPECT_DOUBLE_EQ(header.operating_process, 1.0);

    EXPECT_DOUBLE_EQ(header.input_threshold_pct_rise, 50.0);
    EXPECT_DOUBLE_EQ(header.input_threshold_pct_fall, 50.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_pct_rise, 50.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_pct_fall, 50.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct_rise, 20.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct_fall, 20.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct_rise, 80.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct_fall, 80.0);
    EXPECT_DOUBLE_EQ(header.slew_derate_from_library, 1.0);

    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header.voltage_unit, 1.0);
    EXPECT_DOUBLE_EQ(header.capacitive_load_unit, 1e-12);
}

INSTANTIATE_TEST_SUITE_P(Liberty, Sky130Corner,
                         ::testing::Values(Corner{"tt_025C_1v80", 1.8, 25.0},
                                           Corner{"ff_n40C_1v95", 1.95, -40.0},
                                           Corner{"ss_100C_1v60", 1.6, 100.0}),
                         [](const auto& info) { return info.param.name; });

// hand-written headers
TEST(Liberty, ReadsGoodHeader)
{
    const auto file = cases / "good.lib";
    const auto header = read_liberty_header(file);

    EXPECT_EQ(header.path, file);
    EXPECT_EQ(header.library, "kitcheck_tt_025C_1v80");
    EXPECT_EQ(header.operating_conditions, "tt_025C_1v80");

    EXPECT_DOUBLE_EQ(header.nominal_voltage, 1.8);
    EXPECT_DOUBLE_EQ(header.nominal_temperature, 25.0);
    EXPECT_DOUBLE_EQ(header.nominal_process, 1.0);
    EXPECT_DOUBLE_EQ(header.operating_voltage, 1.8);
    EXPECT_DOUBLE_EQ(header.operating_temperature, 25.0);
    EXPECT_DOUBLE_EQ(header.operating_process, 1.0);

    EXPECT_DOUBLE_EQ(header.input_threshold_pct_rise, 50.0);
    EXPECT_DOUBLE_EQ(header.input_threshold_pct_fall, 50.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_pct_rise, 50.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_pct_fall, 50.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct_rise, 20.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct_fall, 20.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct_rise, 80.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct_fall, 80.0);
    EXPECT_DOUBLE_EQ(header.slew_derate_from_library, 1.0);

    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header.voltage_unit, 1.0);
    EXPECT_DOUBLE_EQ(header.capacitive_load_unit, 1e-12);
}

TEST(Liberty, AcceptsPercentAtLimit)
{
    const auto header = read_liberty_header(cases / "percent_100.lib");
    EXPECT_DOUBLE_EQ(header.output_threshold_pct_fall, 100.0);
}

TEST(Liberty, ReadsUnitSpellings)
{
    const std::string time = "time_unit : \"1ns\" ;";
    EXPECT_DOUBLE_EQ(read_liberty_header(good_with(time, "time_unit : \"1ps\";", "ps.lib")).time_unit, 1e-12);
    EXPECT_DOUBLE_EQ(read_liberty_header(good_with(time, "time_unit : \"10ps\";", "10ps.lib")).time_unit, 1e-11);
    EXPECT_DOUBLE_EQ(read_liberty_header(good_with(time, "time_unit : \"100ps\";", "100ps.lib")).time_unit, 1e-10);
    EXPECT_DOUBLE_EQ(read_liberty_header(good_with(time, "time_unit : 1us;", "us.lib")).time_unit, 1e-6);

    const std::string voltage = "voltage_unit : \"1V\";";
    EXPECT_DOUBLE_EQ(read_liberty_header(good_with(voltage, "voltage_unit : \"1mV\";", "mv.lib")).voltage_unit, 1e-3);

    const std::string capacitance = "capacitive_load_unit(1.0000000000, \"pf\");";
    const auto one_ff = good_with(capacitance, "capacitive_load_unit(1, ff);", "ff.lib");
    const auto ten_ff = good_with(capacitance, "capacitive_load_unit (10, \"ff\") ;", "10ff.lib");
    EXPECT_DOUBLE_EQ(read_liberty_header(one_ff).capacitive_load_unit, 1e-15);
    EXPECT_DOUBLE_EQ(read_liberty_header(ten_ff).capacitive_load_unit, 1e-14);
}

// bad headers
TEST(Liberty, RejectsGarbledNumber)
{
    expect_error_at("bad_number.lib", 16, "nom_voltage");
}

TEST(Liberty, RejectsMissingNominalVoltage)
{
    expect_error_at("missing_nom_voltage.lib", 2, "nom_voltage is missing");
}

TEST(Liberty, RejectsTemperatureMismatch)
{
    expect_error_at("temperature_mismatch.lib", 10, "nom_temperature");
}

TEST(Liberty, RejectsPercentAbove100)
{
    expect_error_at("percent_120.lib", 23, "slew_upper_threshold_pct_rise");
}

TEST(Liberty, RejectsPercentJustPastLimit)
{
    expect_error_at("percent_100_5.lib", 17, "output_threshold_pct_fall");
}

TEST(Liberty, RejectsGarbledTimeUnit)
{
    expect_error_at("bad_time_unit.lib", 3, "time_unit");
}

TEST(Liberty, RejectsRepeatedAttribute)
{
    expect_error_at("repeated_attribute.lib", 17, "nom_temperature repeated");
}

TEST(Liberty, RejectsUnknownOperatingConditions)
{
    expect_error_at("unknown_conditions.lib", 6, "tt_027C_1v80");
}

TEST(Liberty, RejectsMissingFile)
{
    const auto file = cases / "no_such_file.lib";
    const auto message = error_from(file);
    EXPECT_NE(message.find(file.string()), std::string::npos) << "message: " << message;
}

}
}
