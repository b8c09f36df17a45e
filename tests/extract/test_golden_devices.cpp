#include "kit/kit.h"
#include "run/worker.h"
#include "worker_run.h"

#include <gtest/gtest.h>

#include <cmath>

namespace {

// VTO of the cards in tests/cases/golden/models.sp
double golden_vto(const std::string& device_class)
{
    return device_class == "golden_pmos" ? -0.5 : 0.5;
}

std::vector<uvt::ResultRow> run_golden()
{
    return worker_rows("golden/golden.toml", "typical");
}

}

TEST(GoldenDevices, EveryDeviceIsExtracted)
{
    auto rows = run_golden();
    ASSERT_EQ(rows.size(), 24u);
    for (const auto& row : rows)
        EXPECT_TRUE(row.ok) << row.device_class << " W=" << row.width << " L=" << row.length << ": " << row.reason;
}

TEST(GoldenDevices, TwoCurrentThresholdEqualsVto)
{
    for (const auto& row : run_golden()) {
        ASSERT_TRUE(row.ok) << row.reason;
        EXPECT_NEAR(uvt::reported_threshold(row), golden_vto(row.device_class), 1e-3)
            << "two-current V_T of " << row.device_class << " W=" << row.width << " L=" << row.length;
        EXPECT_NEAR(uvt::signed_error_mv(row), 0.0, 1.0)
            << "two-current V_T - V_THav of " << row.device_class << " W=" << row.width << " L=" << row.length;
    }
}

TEST(GoldenDevices, LinearRegressionThresholdEqualsVto)
{
    for (const auto& row : run_golden()) {
        ASSERT_TRUE(row.ok) << row.reason;
        EXPECT_NEAR(uvt::reported_threshold(row, uvt::Method::linear_regression), golden_vto(row.device_class), 1e-3)
            << "linear-regression V_T of " << row.device_class << " W=" << row.width << " L=" << row.length;
        EXPECT_NEAR(uvt::signed_error_mv(row, uvt::Method::linear_regression), 0.0, 1.0)
            << "linear-regression V_T - reference of " << row.device_class << " W=" << row.width << " L=" << row.length;
        EXPECT_EQ(row.regression.points, uvt::regression_points);
    }
}

TEST(GoldenDevices, MaximumGmThresholdEqualsVto)
{
    for (const auto& row : run_golden()) {
        ASSERT_TRUE(row.ok) << row.reason;
        EXPECT_NEAR(uvt::reported_threshold(row, uvt::Method::maximum_gm), golden_vto(row.device_class), 1e-3)
            << "maximum-gm V_TH of " << row.device_class << " W=" << row.width << " L=" << row.length;
        EXPECT_NEAR(uvt::signed_error_mv(row, uvt::Method::maximum_gm), 0.0, 1.0)
            << "maximum-gm V_TH - vth of " << row.device_class << " W=" << row.width << " L=" << row.length;
        EXPECT_NEAR(row.maximum_gm.drain_voltage, uvt::linear_drain_voltage, 1e-12);
    }
}

TEST(GoldenDevices, PChannelThresholdIsNegative)
{
    bool seen = false;
    for (const auto& row : run_golden()) {
        if (row.polarity != "p")
            continue;
        seen = true;
        for (uvt::Method method : uvt::methods) {
            EXPECT_LT(uvt::reported_threshold(row, method), 0.0)
                << "reported " << uvt::method_title(method) << " V_T of a p-channel device";
            EXPECT_LT(uvt::reported_reference(row, method), 0.0);
        }
    }
    EXPECT_TRUE(seen);
}

TEST(GoldenDevices, SecondBiasLandsWithinFiveMillivolts)
{
    for (const auto& row : run_golden()) {
        ASSERT_TRUE(row.ok) << row.reason;
        EXPECT_LE(std::fabs(row.two_current.landing), uvt::landing_limit);
        EXPECT_NEAR(row.two_current.high_excess, 0.3, uvt::landing_limit);
    }
}
