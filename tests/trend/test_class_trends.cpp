#include "trend/class_trends.h"
#include "error.h"
#include "input_error.h"
#include "test_folder.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace uvt {
namespace {

namespace fs = std::filesystem;

const fs::path cases = fs::path(UVT_CASES) / "trends";

// |V_TH| = 0.5 V + 0.02 V um / W over the width set and 0.405 V + 0.015 V um / L over the length set
constexpr double width_intercept = 0.5;
constexpr double width_term = 0.02;
constexpr double length_intercept = 0.405;
constexpr double length_term = 0.015;

ResultRow trend_row(double width, double length, const std::string& sets, double threshold)
{
    ResultRow row;
    row.kit = "sky130";
    row.device_class = "nfet_01v8";
    row.polarity = "n";
    row.width = width;
    row.length = length;
    row.sets = sets;
    row.corner = "tt";
    row.role = "25C";
    row.temperature = 25;
    row.ok = true;
    row.maximum_gm.threshold = threshold;
    row.maximum_gm.vth = threshold + 0.01;
    row.trends.dibl = 0.5;
    row.trends.body = 0.5;
    return row;
}

// the width set first and the longest device ahead of the shortest, so that neither is found by place
std::vector<ResultRow> class_rows()
{
    std::vector<ResultRow> rows;
    for (double width : {0.5, 1.0})
        rows.push_back(trend_row(width, 0.15, "width", width_intercept + width_term / width));
    for (double length : {1.5, 0.5})
        rows.push_back(trend_row(4, length, "length", length_intercept + length_term / length));
    rows.push_back(trend_row(4, 0.15, "length width", width_intercept + width_term / 4));

    ResultRow& longest = rows[2];
    longest.trends.body = 0.12;
    longest.trends.body_error = 0.003;
    longest.trends.body_vth = 0.11;
    ResultRow& shortest = rows[4];
    shortest.trends.dibl = 0.08;
    shortest.trends.dibl_error = 0.002;
    shortest.trends.dibl_vth = 0.075;
    return rows;
}

ClassTrend trend_named(const std::vector<ClassTrend>& trends, const std::string& name)
{
    for (const auto& trend : trends) {
        if (trend.trend == name)
            return trend;
    }
    throw std::out_of_range("no trend " + name);
}

void expect_error_at(const std::string& name, int line, const std::string& words)
{
    expect_message_at(input_error_of([&] { read_trends(cases / name); }, name), cases / name, line, words);
}

// class trends
TEST(ClassTrends, FourTrendsInReportOrder)
{
    auto trends = class_trends(class_rows());
    ASSERT_EQ(trends.size(), 4u);
    for (std::size_t k = 0; k < trends.size(); ++k) {
        EXPECT_EQ(trends[k].trend, trend_names[k]);
        EXPECT_EQ(trends[k].kit, "sky130");
        EXPECT_EQ(trends[k].device_class, "nfet_01v8");
        EXPECT_EQ(trends[k].corner, "tt");
        EXPECT_EQ(trends[k].role, "25C");
        EXPECT_DOUBLE_EQ(trends[k].temperature, 25);
    }
}

TEST(ClassTrends, WidthSlopeOfExactLine)
{
    const auto width = trend_named(class_trends(class_rows()), "width");
    EXPECT_NEAR(width.slope, width_term * 1e3, 1e-9);
    EXPECT_NEAR(width.slope_error, 0, 1e-9);
    EXPECT_NEAR(width.reference_slope, width_term * 1e3, 1e-9);
    EXPECT_EQ(width.points, 3u);
    EXPECT_EQ(width.devices, "L=0.15, 3 widths");
    EXPECT_EQ(width.unit, "mV um");
}

TEST(ClassTrends, RolloffSlopeOfExactLine)
{
    const auto rolloff = trend_named(class_trends(class_rows()), "rolloff");
    EXPECT_NEAR(rolloff.slope, length_term * 1e3, 1e-9);
    EXPECT_NEAR(rolloff.slope_error, 0, 1e-9);
    EXPECT_NEAR(rolloff.reference_slope, length_term * 1e3, 1e-9);
    EXPECT_EQ(rolloff.points, 3u);
    EXPECT_EQ(rolloff.devices, "W=4, 3 lengths");
    EXPECT_EQ(rolloff.unit, "mV um");
}

TEST(ClassTrends, DiblOfShortestDevice)
{
    const auto dibl = trend_named(class_trends(class_rows()), "dibl");
    EXPECT_EQ(dibl.devices, "W=4 L=0.15");
    EXPECT_NEAR(dibl.slope, 80, 1e-9);
    EXPECT_NEAR(dibl.slope_error, 2, 1e-9);
    EXPECT_NEAR(dibl.reference_slope, 75, 1e-9);
    EXPECT_EQ(dibl.unit, "mV/V");
}

TEST(ClassTrends, BodyOfLongestDevice)
{
    const auto body = trend_named(class_trends(class_rows()), "body");
    EXPECT_EQ(body.devices, "W=4 L=1.5");
    EXPECT_NEAR(body.slope, 120, 1e-9);
    EXPECT_NEAR(body.slope_error, 3, 1e-9);
    EXPECT_NEAR(body.reference_slope, 110, 1e-9);
    EXPECT_EQ(body.unit, "mV/V");
}

TEST(ClassTrends, RolloffWithScatterByHand)
{
    auto rows = class_rows();
    rows[2].maximum_gm.threshold += 0.003;
    rows[3].maximum_gm.threshold -= 0.002;
    rows[4].maximum_gm.threshold += 0.001;

    // textbook least squares over x = 1/L
    double n = 3, sum_x = 0, sum_y = 0, sum_xy = 0, sum_xx = 0;
    for (std::size_t k : {2, 3, 4}) {
        double x = 1 / rows[k].length;
        double y = rows[k].maximum_gm.threshold;
        sum_x += x;
        sum_y += y;
        sum_xy += x * y;
        sum_xx += x * x;
    }
    double slope = (n * sum_xy - sum_x * sum_y) / (n * sum_xx - sum_x * sum_x);

    const auto rolloff = trend_named(class_trends(rows), "rolloff");
    EXPECT_NEAR(rolloff.slope, slope * 1e3, 1e-9);
    EXPECT_GT(rolloff.slope_error, 0);
}

TEST(ClassTrends, FailedRowFailsNamingReason)
{
    auto rows = class_rows();
    rows[3].ok = false;
    rows[3].reason = "transfer_lin: gm is largest at the end of the sweep";
    try {
        class_trends(rows);
        ADD_FAILURE() << "trends were fitted over a failed row";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find(rows[3].reason), std::string::npos) << error.what();
    }
}

TEST(ClassTrends, ClassWithoutWidthSetFails)
{
    std::vector<ResultRow> rows;
    for (const auto& row : class_rows()) {
        if (in_set(row, "length")) {
            rows.push_back(row);
            rows.back().sets = "length";
        }
    }
    try {
        class_trends(rows);
        ADD_FAILURE() << "trends were fitted without a width set";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("no width set"), std::string::npos) << error.what();
    }
}

// trends file
TEST(TrendsFile, RoundTrips)
{
    auto trends = class_trends(class_rows());
    const TestFolder folder("trends_round_trip");
    const auto file = folder / "trends.csv";
    write_trends(file, trends);
    auto read = read_trends(file);
    ASSERT_EQ(read.size(), trends.size());
    for (std::size_t k = 0; k < read.size(); ++k) {
        EXPECT_EQ(read[k].kit, trends[k].kit);
        EXPECT_EQ(read[k].device_class, trends[k].device_class);
        EXPECT_EQ(read[k].corner, trends[k].corner);
        EXPECT_EQ(read[k].role, trends[k].role);
        EXPECT_DOUBLE_EQ(read[k].temperature, trends[k].temperature);
        EXPECT_EQ(read[k].trend, trends[k].trend);
        EXPECT_EQ(read[k].devices, trends[k].devices);
        EXPECT_EQ(read[k].points, trends[k].points);
        EXPECT_NEAR(read[k].slope, trends[k].slope, 1e-4 * std::abs(trends[k].slope));
        EXPECT_NEAR(read[k].slope_error, trends[k].slope_error, 1e-2 * std::abs(trends[k].slope_error) + 1e-9);
        EXPECT_NEAR(read[k].reference_slope, trends[k].reference_slope, 1e-4 * std::abs(trends[k].reference_slope));
        EXPECT_EQ(read[k].unit, trends[k].unit);
    }
}

TEST(TrendsFile, MissingFileFails)
{
    const auto file = cases / "no_such_file.csv";
    try {
        read_trends(file);
        ADD_FAILURE() << "a missing trends file was read";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find(file.string()), std::string::npos) << error.what();
    }
}

TEST(TrendsFile, RejectsWrongHeader)
{
    expect_error_at("bad_header.csv", 1, "'slope_error', not 'slope_se'");
}

TEST(TrendsFile, RejectsUnknownTrend)
{
    expect_error_at("unknown_trend.csv", 3, "unknown trend 'narrow_width'");
}

TEST(TrendsFile, RejectsNonNumericField)
{
    expect_error_at("bad_number.csv", 4, "column slope holds '15mV'");
}

TEST(TrendsFile, RejectsWrongFieldCount)
{
    expect_error_at("field_count.csv", 2, "11 fields, not 12");
}

}
}
