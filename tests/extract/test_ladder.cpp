#include "csv.h"
#include "error.h"
#include "extract/results.h"
#include "input_error.h"
#include "test_folder.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

namespace uvt {
namespace {

namespace fs = std::filesystem;

const fs::path cases = fs::path(UVT_CASES) / "ladder";

LadderRow ladder_row(const std::string& status, double excess_target)
{
    LadderRow row;
    row.kit = "sky130";
    row.device_class = "pfet_01v8_hvt";
    row.polarity = "p";
    row.width = 1;
    row.length = 0.15;
    row.sets = "length width";
    row.corner = "ss";
    row.role = "25C";
    row.temperature = 25;
    row.excess_target = excess_target;
    row.status = status;
    return row;
}

void expect_error_at(const std::string& name, int line, const std::string& words)
{
    expect_message_at(input_error_of([&] { read_ladder(cases / name); }, name), cases / name, line, words);
}

std::vector<std::string> fields_of_line(const fs::path& file, int number)
{
    std::ifstream in(file);
    std::string line;
    for (int k = 0; k < number; ++k)
        std::getline(in, line);
    return split_csv(line);
}

// ladder file
TEST(LadderFile, RoundTripsRunAndNotRunRows)
{
    auto run = ladder_row("run", 0.2);
    run.two_current = two_current(BiasChoice{1.0123456789, 3.3333333e-6, 3.7037037e-7}, 9.0, 0.8276543219,
                                  0.7012345678, 1.0134567891, 0.6987654321);
    run.regression = linear_regression({0.8276, 0.9, 1.0134}, {3.7e-7, 1.6e-6, 3.3e-6}, {0.7012, 0.7, 0.6987});
    auto not_run = ladder_row("not_run", 0.5);
    not_run.reason = "V_GS2 1.9 V would pass the rated supply 1.8 V";

    const TestFolder folder("ladder_round_trip");
    const auto file = folder / "ladder.csv";
    write_ladder(file, {run, not_run});
    const auto rows = read_ladder(file);
    ASSERT_EQ(rows.size(), 2u);

    const auto& read_run = rows[0];
    EXPECT_EQ(read_run.kit, run.kit);
    EXPECT_EQ(read_run.device_class, run.device_class);
    EXPECT_EQ(read_run.polarity, "p");
    EXPECT_DOUBLE_EQ(read_run.width, run.width);
    EXPECT_DOUBLE_EQ(read_run.length, run.length);
    EXPECT_EQ(read_run.sets, run.sets);
    EXPECT_EQ(read_run.corner, run.corner);
    EXPECT_EQ(read_run.role, run.role);
    EXPECT_DOUBLE_EQ(read_run.temperature, run.temperature);
    EXPECT_DOUBLE_EQ(read_run.excess_target, 0.2);
    EXPECT_EQ(read_run.status, "run");
    EXPECT_EQ(read_run.reason, "");

    const std::pair<const char*, double TwoCurrentResult::*> fields[] = {
        {"id1", &TwoCurrentResult::low_current},
        {"id2", &TwoCurrentResult::high_current},
        {"vgs2_target", &TwoCurrentResult::target_gate_voltage},
        {"vgs1", &TwoCurrentResult::low_gate_voltage},
        {"vgs2", &TwoCurrentResult::high_gate_voltage},
        {"vth1", &TwoCurrentResult::low_vth},
        {"vth2", &TwoCurrentResult::high_vth},
        {"vex1", &TwoCurrentResult::low_excess},
        {"vex2", &TwoCurrentResult::high_excess},
        {"vt", &TwoCurrentResult::threshold},
        {"vth_mean", &TwoCurrentResult::mean_vth},
    };
    for (const auto& [column, field] : fields) {
        const double value = run.two_current.*field;
        EXPECT_GT(read_run.two_current.*field, 0) << column;
        EXPECT_NEAR(read_run.two_current.*field, value, 1e-6 * std::fabs(value)) << column;
    }
    EXPECT_NEAR(read_run.two_current.landing, run.two_current.landing, 1e-6);
    EXPECT_NEAR(read_run.two_current.error, run.two_current.error, 1e-6);

    const std::pair<const char*, double RegressionResult::*> regression_fields[] = {
        {"lr_vgs_low", &RegressionResult::low_gate_voltage},
        {"lr_vgs_high", &RegressionResult::high_gate_voltage},
        {"lr_vt", &RegressionResult::threshold},
        {"lr_vth_low", &RegressionResult::low_vth},
        {"lr_vth_high", &RegressionResult::high_vth},
        {"lr_vth_mean", &RegressionResult::mean_vth},
    };
    for (const auto& [column, field] : regression_fields) {
        const double value = run.regression.*field;
        EXPECT_GT(read_run.regression.*field, 0) << column;
        EXPECT_NEAR(read_run.regression.*field, value, 1e-6 * std::fabs(value)) << column;
    }
    EXPECT_NEAR(read_run.regression.error, run.regression.error, 1e-6);

    const auto& read_not_run = rows[1];
    EXPECT_EQ(read_not_run.status, "not_run");
    EXPECT_EQ(read_not_run.reason, not_run.reason);
    EXPECT_DOUBLE_EQ(read_not_run.excess_target, 0.5);
    EXPECT_EQ(read_not_run.two_current.threshold, 0);
    EXPECT_EQ(read_not_run.regression.threshold, 0);
}

TEST(LadderFile, PChannelVoltagesArePrintedNegative)
{
    auto run = ladder_row("run", 0.2);
    run.two_current = two_current(BiasChoice{1.0123456789, 3.3333333e-6, 3.7037037e-7}, 9.0, 0.8276543219,
                                  0.7012345678, 1.0134567891, 0.6987654321);
    run.regression = linear_regression({0.8276, 0.9, 1.0134}, {3.7e-7, 1.6e-6, 3.3e-6}, {0.7012, 0.7, 0.6987});
    const TestFolder folder("ladder_signs");
    const auto file = folder / "ladder.csv";
    write_ladder(file, {run});

    const auto fields = fields_of_line(file, 2);
    ASSERT_EQ(fields.size(), 31u);
    EXPECT_NEAR(std::stod(fields[14]), -run.two_current.low_gate_voltage, 1e-6);
    EXPECT_NEAR(std::stod(fields[21]), -run.two_current.threshold, 1e-6);
    EXPECT_NEAR(std::stod(fields[22]), -run.two_current.mean_vth, 1e-6);
    EXPECT_NEAR(std::stod(fields[26]), -run.regression.threshold, 1e-6);
    EXPECT_GT(std::stod(fields[11]), 0);
}

TEST(LadderFile, RejectsWrongHeader)
{
    expect_error_at("bad_header.csv", 1, "'vex_target', not 'vex2_target'");
}

TEST(LadderFile, RejectsUnknownStatus)
{
    expect_error_at("bad_status.csv", 2, "status 'skipped'");
}

TEST(LadderFile, RejectsNotRunRowWithoutReason)
{
    expect_error_at("not_run_without_reason.csv", 3, "gives no reason");
}

TEST(LadderFile, RejectsNotRunRowWithValue)
{
    expect_error_at("not_run_with_value.csv", 2, "holds '0.493' in column vt");
}

TEST(LadderFile, RejectsNonNumericField)
{
    expect_error_at("bad_number.csv", 3, "column vgs1 holds '0.63V'");
}

TEST(LadderFile, RejectsWrongFieldCount)
{
    expect_error_at("field_count.csv", 2, "30 fields, not 31");
}

TEST(LadderFile, MissingFileFails)
{
    const auto file = cases / "no_such_file.csv";
    try {
        read_ladder(file);
        ADD_FAILURE() << "a missing ladder file was read";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find(file.string()), std::string::npos) << error.what();
    }
}

}
}
