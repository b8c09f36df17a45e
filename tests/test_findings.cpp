#include "error.h"
#include "findings.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <string>

namespace uvt {
namespace {

namespace fs = std::filesystem;

const fs::path cases = fs::path(UVT_CASES) / "findings";

ResultRow row_with(const std::string& polarity, double two_current, double regression)
{
    ResultRow row;
    row.kit = "sky130";
    row.device_class = polarity == "p" ? "pfet_01v8_hvt" : "nfet_01v8";
    row.polarity = polarity;
    row.width = 0.65;
    row.length = 0.15;
    row.corner = "ss";
    row.role = "liberty";
    row.temperature = 100;
    row.ok = true;
    row.two_current.threshold = two_current;
    row.regression.threshold = regression;
    return row;
}

void expect_error_at(const std::string& name, int line, const std::string& words)
{
    try {
        read_findings(cases / name);
        ADD_FAILURE() << name << " was read without an InputError";
    } catch (const InputError& error) {
        std::string message = error.what();
        std::string place = (cases / name).string() + ":" + std::to_string(line) + ":";
        EXPECT_EQ(message.rfind(place, 0), 0u) << message;
        EXPECT_NE(message.find(words), std::string::npos) << message;
    }
}

// diode-method rule
TEST(DiodeMethodDisagreement, JustPastTheLimitInEitherOrder)
{
    auto above = diode_method_disagreement(0.52501, 0.5);
    ASSERT_TRUE(above);
    EXPECT_NEAR(*above, 25.01, 1e-9);

    auto below = diode_method_disagreement(0.5, 0.52501);
    ASSERT_TRUE(below);
    EXPECT_NEAR(*below, -25.01, 1e-9);
}

TEST(DiodeMethodDisagreement, JustUnderTheLimitInEitherOrder)
{
    EXPECT_FALSE(diode_method_disagreement(0.52499, 0.5));
    EXPECT_FALSE(diode_method_disagreement(0.5, 0.52499));
    EXPECT_FALSE(diode_method_disagreement(0.6, 0.6));
}

TEST(DiodeMethodDisagreement, ValueThatIsNotFiniteFails)
{
    EXPECT_THROW(diode_method_disagreement(NAN, 0.5), std::invalid_argument);
    EXPECT_THROW(diode_method_disagreement(0.5, INFINITY), std::invalid_argument);
}

TEST(MethodFindings, CarriesDeviceCornerAndSignedValue)
{
    std::vector<ResultRow> rows = {row_with("n", 0.70, 0.674), row_with("n", 0.70, 0.69), row_with("p", 0.80, 0.77)};
    rows[1].width = 1.0;
    rows[2].width = 4.0;
    auto findings = method_findings(rows);
    ASSERT_EQ(findings.size(), 2u);

    EXPECT_EQ(findings[0].kit, "sky130");
    EXPECT_EQ(findings[0].device_class, "nfet_01v8");
    EXPECT_DOUBLE_EQ(findings[0].width, 0.65);
    EXPECT_DOUBLE_EQ(findings[0].length, 0.15);
    EXPECT_EQ(findings[0].corner, "ss");
    EXPECT_EQ(findings[0].role, "liberty");
    EXPECT_DOUBLE_EQ(findings[0].temperature, 100);
    EXPECT_EQ(findings[0].finding, "method_disagreement");
    EXPECT_NEAR(findings[0].value_mv, 26.0, 1e-9);
    EXPECT_DOUBLE_EQ(findings[0].limit_mv, diode_method_limit_mv);

    // reported p-channel values are negative, so a larger magnitude gives a negative difference
    EXPECT_EQ(findings[1].device_class, "pfet_01v8_hvt");
    EXPECT_DOUBLE_EQ(findings[1].width, 4.0);
    EXPECT_NEAR(findings[1].value_mv, -30.0, 1e-9);
}

TEST(MethodFindings, FailedRowFails)
{
    auto failed = row_with("n", 0, 0);
    failed.ok = false;
    failed.reason = "transfer_lin: gm is largest at the end of the sweep";
    try {
        method_findings({row_with("n", 0.7, 0.7), failed});
        ADD_FAILURE() << "findings were judged on a failed row";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find(failed.reason), std::string::npos) << error.what();
    }
}

// findings file
TEST(FindingsFile, RoundTrips)
{
    std::vector<ResultRow> rows = {row_with("n", 0.70, 0.674), row_with("p", 0.80, 0.77)};
    auto findings = method_findings(rows);
    auto file = fs::path(::testing::TempDir()) / "findings_round_trip.csv";
    write_findings(file, findings);
    auto read = read_findings(file);
    ASSERT_EQ(read.size(), findings.size());
    for (std::size_t k = 0; k < read.size(); ++k) {
        EXPECT_EQ(read[k].device_class, findings[k].device_class);
        EXPECT_EQ(read[k].corner, findings[k].corner);
        EXPECT_EQ(read[k].role, findings[k].role);
        EXPECT_DOUBLE_EQ(read[k].width, findings[k].width);
        EXPECT_DOUBLE_EQ(read[k].temperature, findings[k].temperature);
        EXPECT_NEAR(read[k].value_mv, findings[k].value_mv, 1e-9);
    }
}

TEST(FindingsFile, EmptyListKeepsItsHeader)
{
    auto file = fs::path(::testing::TempDir()) / "findings_empty.csv";
    write_findings(file, {});
    EXPECT_TRUE(read_findings(file).empty());
}

TEST(FindingsFile, MissingFileFails)
{
    EXPECT_THROW(read_findings(cases / "no_such_file.csv"), InputError);
}

TEST(FindingsFile, RejectsGarbledLines)
{
    expect_error_at("bad_header.csv", 1, "'value', not 'value_mv'");
    expect_error_at("bad_number.csv", 2, "column value_mv holds '26mV'");
    expect_error_at("field_count.csv", 3, "10 fields, not 11");
    expect_error_at("unknown_finding.csv", 2, "unknown finding 'bin_jump'");
}

}
}
