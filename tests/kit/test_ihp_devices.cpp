#include "kit/kit.h"
#include "extract/results.h"
#include "run/worker.h"
#include "worker_run.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <stdexcept>

namespace {

namespace fs = std::filesystem;

// ihp_devices.toml finds every path through PDK_ROOT, which a bare ctest run may not set
std::vector<uvt::ResultRow> run_ihp()
{
    setenv("PDK_ROOT", "/opt/pdk", 0);
    const fs::path root = fs::path(std::getenv("PDK_ROOT")) / "ihp-sg13g2";
    if (!fs::exists(root))
        throw std::runtime_error(root.string() + " is not installed");
    return worker_rows("kits/ihp_devices.toml", "tt");
}

const uvt::ResultRow* find_row(const std::vector<uvt::ResultRow>& rows, const std::string& device_class,
                               double width, double length)
{
    for (const auto& row : rows) {
        if (row.device_class == device_class && row.width == width && row.length == length)
            return &row;
    }
    return nullptr;
}

}

TEST(IhpDevices, EveryDeviceIsExtracted)
{
    const auto rows = run_ihp();

    // three geometries of each class, once for the liberty role and once for 25C, both at 25 C
    ASSERT_EQ(rows.size(), 12u);
    for (const auto& row : rows) {
        EXPECT_TRUE(row.ok) << row.device_class << " W=" << row.width << " L=" << row.length << ": " << row.reason;
        EXPECT_DOUBLE_EQ(row.temperature, 25.0) << row.device_class;
    }
    for (const char* device_class : {"sg13_lv_nmos", "sg13_lv_pmos"}) {
        EXPECT_NE(find_row(rows, device_class, 5.0, 0.13), nullptr) << device_class;
        EXPECT_NE(find_row(rows, device_class, 5.0, 1.0), nullptr) << device_class;
        EXPECT_NE(find_row(rows, device_class, 1.0, 0.13), nullptr) << device_class;
    }
}

// PSP gives the p-channel vth as a positive magnitude, and the report gives it negative
TEST(IhpDevices, ReportedThresholdHasThePolaritySign)
{
    for (const auto& row : run_ihp()) {
        ASSERT_TRUE(row.ok) << row.reason;
        const double sign = row.device_class == "sg13_lv_pmos" ? -1 : 1;
        EXPECT_GT(sign * uvt::reported_threshold(row), 0) << row.device_class << " W=" << row.width << " L=" << row.length;
        EXPECT_GT(sign * uvt::reported_reference(row), 0) << row.device_class << " W=" << row.width << " L=" << row.length;
        EXPECT_GT(row.two_current.threshold, 0) << row.device_class << " W=" << row.width << " L=" << row.length;
        EXPECT_GT(row.two_current.mean_vth, 0) << row.device_class << " W=" << row.width << " L=" << row.length;
    }
}

// a sanity bound on the method against PSP's vth, not an accuracy gate
TEST(IhpDevices, TwoCurrentThresholdNearVthOfWideShortNmos)
{
    const auto rows = run_ihp();
    const auto* row = find_row(rows, "sg13_lv_nmos", 5.0, 0.13);
    ASSERT_NE(row, nullptr);
    ASSERT_TRUE(row->ok) << row->reason;
    EXPECT_NEAR(uvt::reported_threshold(*row), uvt::reported_reference(*row), 0.15)
        << "two-current V_T " << uvt::reported_threshold(*row) << " V, vth " << uvt::reported_reference(*row) << " V";
}
