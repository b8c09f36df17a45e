#include "error.h"
#include "deck.h"
#include "worker.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

namespace {

bool has(const std::vector<std::string>& lines, const std::string& line)
{
    return std::find(lines.begin(), lines.end(), line) != lines.end();
}

}

TEST(WorkerState, EveryAnalysisSendsTheWholeState)
{
    auto lines = uvt::state_commands({1, 2, 7}, -40, 1.95, 1e12, {1e-6, 2e-6, 3e-6});
    ASSERT_EQ(lines.size(), 3u + 2u * 3u);
    EXPECT_EQ(lines[0], "option temp=-40");
    EXPECT_TRUE(has(lines, "alter vforce dc = 0"));
    EXPECT_TRUE(has(lines, "alter vsupply dc = 1.95"));
    for (const char* index : {"1", "2", "7"})
        EXPECT_TRUE(has(lines, std::string("alter rdrive") + index + " resistance = 1e+12"));
    EXPECT_TRUE(has(lines, "alter ibias1 dc = 1e-06"));
    EXPECT_TRUE(has(lines, "alter ibias7 dc = 3e-06"));
}

TEST(WorkerState, ZeroCurrentsAreSentToo)
{
    auto lines = uvt::state_commands({4}, 25, 1.8, 1e-3, {0.0});
    EXPECT_TRUE(has(lines, "option temp=25"));
    EXPECT_TRUE(has(lines, "alter rdrive4 resistance = 0.001"));
    EXPECT_TRUE(has(lines, "alter ibias4 dc = 0"));
}

TEST(WorkerState, MismatchedCurrentsFail)
{
    EXPECT_THROW(uvt::state_commands({1, 2}, 25, 1.8, 1e-3, {0.0}), uvt::InputError);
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
