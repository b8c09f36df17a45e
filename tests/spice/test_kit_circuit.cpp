#include "error.h"
#include "spice/deck.h"
#include "spice/kit_circuit.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

namespace {

bool has(const std::vector<std::string>& lines, const std::string& line)
{
    return std::find(lines.begin(), lines.end(), line) != lines.end();
}

bool has_prefix(const std::vector<std::string>& lines, const std::string& prefix)
{
    return std::count_if(lines.begin(), lines.end(),
                         [&](const std::string& line) { return line.rfind(prefix, 0) == 0; }) == 1;
}

uvt::BiasState three_instances()
{
    uvt::BiasState state;
    state.temperature = -40;
    state.supply = 1.95;
    state.drain_voltage = 0.1;
    for (int index : {1, 2, 7}) {
        uvt::InstanceBias bias;
        bias.index = index;
        bias.drive = uvt::resistance_open;
        bias.current = 1e-6 * index;
        bias.offset = 0.01 * index;
        bias.gain = 0.5;
        state.instances.push_back(bias);
    }
    return state;
}

}

TEST(WorkerState, EveryAnalysisSendsTheWholeState)
{
    const std::pair<const char*, uvt::Fields> analyses[] = {
        {"diode_transfer", {{"end", "1.95"}, {"step", "0.005"}}},
        {"diode", {}},
        {"diode_sweep", {{"points", "20"}, {"last", "19"}}},
        {"transfer_lin", {{"end", "1.95"}, {"step", "0.005"}}},
        {"transfer_dibl", {{"end", "1.95"}, {"step", "0.005"}}},
        {"body", {{"end", "1.95"}, {"step", "0.005"}}},
        {"output", {{"end", "1.95"}, {"step", "0.005"}}},
    };
    for (const auto& [name, fields] : analyses) {
        auto commands = uvt::analysis_commands(name, three_instances(), fields);
        const auto& lines = commands.state;
        EXPECT_EQ(lines.size(), 5u + 6u * 3u) << name;
        EXPECT_TRUE(has(lines, "alter vbody dc = 0")) << name;
        EXPECT_TRUE(has(lines, "option temp=-40")) << name;
        EXPECT_TRUE(has(lines, "alter vforce dc = 0")) << name;
        EXPECT_TRUE(has(lines, "alter vsupply dc = 1.95")) << name;
        EXPECT_TRUE(has(lines, "alter vdrain dc = 0.1")) << name;
        for (const char* index : {"1", "2", "7"}) {
            for (const char* element : {"rdrive", "rtie", "rdrain"})
                EXPECT_TRUE(has_prefix(lines, std::string("alter ") + element + index + " resistance = ")) << name;
            EXPECT_TRUE(has_prefix(lines, std::string("alter ibias") + index + " dc = ")) << name;
            EXPECT_TRUE(has_prefix(lines, std::string("alter voffset") + index + " dc = ")) << name;
            EXPECT_TRUE(has_prefix(lines, std::string("alter edrive") + index + " gain = ")) << name;
        }
        EXPECT_TRUE(has(lines, "alter rdrive7 resistance = 1e+12")) << name;
        EXPECT_TRUE(has(lines, "alter ibias7 dc = 7e-06")) << name;
        EXPECT_TRUE(has(lines, "alter voffset2 dc = 0.02")) << name;
        EXPECT_TRUE(has(lines, "alter edrive1 gain = 0.5")) << name;
    }
}

TEST(WorkerState, AnalysisLineComesLast)
{
    auto state = three_instances();
    EXPECT_EQ(uvt::analysis_commands("diode_transfer", state, {{"end", "1.95"}, {"step", "0.005"}}).analysis,
              "dc vforce 0 1.95 0.005");
    EXPECT_EQ(uvt::analysis_commands("diode", state, {}).analysis, "op");
    EXPECT_EQ(uvt::analysis_commands("diode_sweep", state, {{"points", "20"}, {"last", "19"}}).analysis,
              "dc vforce 0 19 1");
    EXPECT_EQ(uvt::analysis_commands("transfer_lin", state, {{"end", "1.8"}, {"step", "0.005"}}).analysis,
              "dc vforce 0 1.8 0.005");
    EXPECT_EQ(uvt::analysis_commands("transfer_dibl", state, {{"end", "1.8"}, {"step", "0.005"}}).analysis,
              "dc vforce 0 1.8 0.005");
    EXPECT_EQ(uvt::analysis_commands("body", state, {{"end", "1.8"}, {"step", "0.005"}}).analysis,
              "dc vforce 0 1.8 0.005");
    EXPECT_EQ(uvt::analysis_commands("output", state, {{"end", "1.8"}, {"step", "0.005"}}).analysis,
              "dc vdrain 0 1.8 0.005");
}

TEST(WorkerState, BodyVoltageIsSent)
{
    auto state = three_instances();
    state.body_voltage = 0.54;
    auto lines = uvt::analysis_commands("body", state, {{"end", "1.8"}, {"step", "0.005"}}).state;
    EXPECT_TRUE(has(lines, "alter vbody dc = 0.54"));
}

TEST(WorkerState, ZeroCurrentsAreSentToo)
{
    uvt::BiasState state;
    uvt::InstanceBias bias;
    bias.index = 4;
    state.instances.push_back(bias);
    auto lines = uvt::analysis_commands("diode", state, {}).state;
    EXPECT_TRUE(has(lines, "option temp=25"));
    EXPECT_TRUE(has(lines, "alter rdrive4 resistance = 0.001"));
    EXPECT_TRUE(has(lines, "alter ibias4 dc = 0"));
}

TEST(WorkerState, MissingFieldFails)
{
    EXPECT_THROW(uvt::analysis_commands("diode_transfer", three_instances(), {{"end", "1.8"}}), uvt::InputError);
    EXPECT_THROW(uvt::analysis_commands("no_such_analysis", three_instances(), {}), uvt::InputError);
}

TEST(SpiceNumber, ScaleSuffixes)
{
    EXPECT_DOUBLE_EQ(uvt::parse_spice_number("650000u"), 0.65);
    EXPECT_DOUBLE_EQ(uvt::parse_spice_number("1e+06u"), 1.0);
    EXPECT_DOUBLE_EQ(uvt::parse_spice_number("2meg"), 2e6);
    EXPECT_DOUBLE_EQ(uvt::parse_spice_number("3m"), 3e-3);
    EXPECT_DOUBLE_EQ(uvt::parse_spice_number("1.5E-7"), 1.5e-7);
    EXPECT_TRUE(std::isnan(uvt::parse_spice_number("{l*2}")));
    EXPECT_TRUE(std::isnan(uvt::parse_spice_number("4q")));
}
