#include "error.h"
#include "csv.h"
#include "extract/results.h"
#include "input_error.h"
#include "record.h"
#include "test_folder.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

namespace uvt {
namespace {

namespace fs = std::filesystem;

const fs::path cases = fs::path(UVT_CASES) / "results";

ResultRow make_row(const std::string& device_class, const std::string& corner, const std::string& role,
                   double width, double error)
{
    ResultRow row;
    row.kit = "sky130";
    row.device_class = device_class;
    row.polarity = "n";
    row.width = width;
    row.length = 0.15;
    row.corner = corner;
    row.role = role;
    row.temperature = 25;
    row.ok = true;
    row.two_current.mean_vth = 0.45;
    row.two_current.threshold = 0.45 + error;
    row.two_current.error = error;
    return row;
}

std::string read_error(const std::string& name)
{
    return input_error_of([&] { read_results(cases / name); }, name);
}

void expect_error_at(const std::string& name, int line, const std::string& words)
{
    expect_message_at(read_error(name), cases / name, line, words);
}

// worst index
TEST(WorstIndex, TakesGreatestMagnitudeInEitherOrder)
{
    EXPECT_EQ(worst_index({1.0, -3.0}), 1u);
    EXPECT_EQ(worst_index({-3.0, 1.0}), 0u);
    EXPECT_EQ(worst_index({4.0, -2.0}), 0u);
    EXPECT_EQ(worst_index({-2.0, 4.0}), 1u);
}

TEST(WorstIndex, FirstOfEqualMagnitudesWins)
{
    EXPECT_EQ(worst_index({-2.0, 2.0}), 0u);
    EXPECT_EQ(worst_index({2.0, -2.0}), 0u);
    EXPECT_EQ(worst_index({1.0, -2.0, 2.0}), 1u);
}

TEST(WorstIndex, RejectsEmptyListAndNaN)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(worst_index({}), std::invalid_argument);
    EXPECT_THROW(worst_index({1.0, nan}), std::invalid_argument);
    EXPECT_THROW(worst_index({nan, 1.0}), std::invalid_argument);
}

// worst error
TEST(WorstError, PicksWorstGeometryInEitherOrder)
{
    const auto mild = make_row("nfet_01v8", "tt", "liberty", 1.0, 0.004);
    const auto bad = make_row("nfet_01v8", "tt", "liberty", 2.0, -0.007);

    const auto forward = worst_error({mild, bad}, "nfet_01v8", "tt", "liberty");
    ASSERT_TRUE(forward);
    EXPECT_EQ(forward->row, 1u);
    EXPECT_NEAR(forward->error_mv, -7.0, 1e-9);

    const auto backward = worst_error({bad, mild}, "nfet_01v8", "tt", "liberty");
    ASSERT_TRUE(backward);
    EXPECT_EQ(backward->row, 0u);
    EXPECT_NEAR(backward->error_mv, -7.0, 1e-9);
}

TEST(WorstError, PicksWorstCornerInEitherOrder)
{
    const auto typical = make_row("nfet_01v8", "tt", "liberty", 1.0, 0.009);
    const auto fast = make_row("nfet_01v8", "ff", "liberty", 1.0, -0.012);

    const auto forward = worst_error({typical, fast}, "nfet_01v8", "", "liberty");
    ASSERT_TRUE(forward);
    EXPECT_EQ(forward->row, 1u);
    EXPECT_NEAR(forward->error_mv, -12.0, 1e-9);

    const auto backward = worst_error({fast, typical}, "nfet_01v8", "", "liberty");
    ASSERT_TRUE(backward);
    EXPECT_EQ(backward->row, 0u);
}

TEST(WorstError, PicksWorstTemperatureInEitherOrder)
{
    const auto liberty = make_row("pfet_01v8_hvt", "ss", "liberty", 4.0, 0.0031);
    const auto room = make_row("pfet_01v8_hvt", "ss", "25C", 4.0, 0.0030);

    const auto forward = worst_error({liberty, room}, "pfet_01v8_hvt", "ss", "");
    ASSERT_TRUE(forward);
    EXPECT_EQ(forward->row, 0u);
    EXPECT_NEAR(forward->error_mv, 3.1, 1e-9);

    const auto backward = worst_error({room, liberty}, "pfet_01v8_hvt", "ss", "");
    ASSERT_TRUE(backward);
    EXPECT_EQ(backward->row, 1u);
}

TEST(WorstError, IgnoresOtherClassesCornersAndRoles)
{
    auto failed = make_row("nfet_01v8_lvt", "tt", "liberty", 1.0, 0.0);
    failed.ok = false;
    failed.reason = "V_GS2 landed 6 mV from its target";
    const std::vector<ResultRow> rows = {
        make_row("nfet_01v8_lvt", "tt", "liberty", 1.0, -0.050),
        make_row("nfet_01v8", "ff", "liberty", 1.0, 0.060),
        make_row("nfet_01v8", "tt", "25C", 1.0, -0.070),
        failed,
        make_row("nfet_01v8", "tt", "liberty", 1.0, 0.004),
        make_row("nfet_01v8", "tt", "liberty", 2.0, -0.007),
    };

    const auto worst = worst_error(rows, "nfet_01v8", "tt", "liberty");
    ASSERT_TRUE(worst);
    EXPECT_EQ(worst->row, 5u);
    EXPECT_NEAR(worst->error_mv, -7.0, 1e-9);
}

TEST(WorstError, FailedRowOfClassNamesReason)
{
    auto failed = make_row("nfet_01v8", "tt", "liberty", 2.0, 0.0);
    failed.ok = false;
    failed.reason = "V_GS - vth never reaches 0.3 V";
    const std::vector<ResultRow> rows = {make_row("nfet_01v8", "tt", "liberty", 1.0, 0.004), failed};

    try {
        worst_error(rows, "nfet_01v8", "tt", "liberty");
        ADD_FAILURE() << "a failed row gave a worst error";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find(failed.reason), std::string::npos) << error.what();
    }
}

TEST(WorstError, NoMatchingRowsGivesNothing)
{
    const std::vector<ResultRow> rows = {make_row("nfet_01v8", "tt", "liberty", 1.0, 0.004)};
    EXPECT_FALSE(worst_error(rows, "pfet_01v8_hvt", "tt", "liberty"));
    EXPECT_FALSE(worst_error(rows, "nfet_01v8", "ss", "liberty"));
    EXPECT_FALSE(worst_error({}, "nfet_01v8", "tt", "liberty"));
}

TEST(WorstError, PChannelErrorIsSignFlipped)
{
    auto n_row = make_row("nfet_01v8", "tt", "liberty", 1.0, 0.010);
    auto p_row = make_row("pfet_01v8_hvt", "tt", "liberty", 1.0, 0.010);
    p_row.polarity = "p";

    EXPECT_NEAR(signed_error_mv(n_row), 10.0, 1e-9);
    EXPECT_NEAR(signed_error_mv(p_row), -10.0, 1e-9);

    const auto worst = worst_error({p_row}, "pfet_01v8_hvt", "tt", "liberty");
    ASSERT_TRUE(worst);
    EXPECT_NEAR(worst->error_mv, -10.0, 1e-9);
}

TEST(WorstError, EachMethodTakesItsOwnWorstInEitherOrder)
{
    auto first = make_row("nfet_01v8", "tt", "liberty", 1.0, 0.004);
    auto second = make_row("nfet_01v8", "tt", "liberty", 2.0, -0.003);
    first.regression.threshold = 0.452;
    first.regression.mean_vth = 0.45;
    second.regression.threshold = 0.441;
    second.regression.mean_vth = 0.45;
    first.maximum_gm.threshold = 0.47;
    first.maximum_gm.vth = 0.50;
    second.maximum_gm.threshold = 0.52;
    second.maximum_gm.vth = 0.50;

    for (const auto& rows : {std::vector<ResultRow>{first, second}, std::vector<ResultRow>{second, first}}) {
        const bool forward = rows[0].width == 1.0;
        auto two = worst_error(rows, "nfet_01v8", "tt", "liberty", Method::two_current);
        auto regression = worst_error(rows, "nfet_01v8", "tt", "liberty", Method::linear_regression);
        auto maximum = worst_error(rows, "nfet_01v8", "tt", "liberty", Method::maximum_gm);
        ASSERT_TRUE(two && regression && maximum);
        EXPECT_EQ(rows[two->row].width, 1.0);
        EXPECT_NEAR(two->error_mv, 4.0, 1e-9);
        EXPECT_EQ(rows[regression->row].width, 2.0);
        EXPECT_NEAR(regression->error_mv, -9.0, 1e-9);
        EXPECT_EQ(rows[maximum->row].width, 1.0) << (forward ? "forward" : "backward");
        EXPECT_NEAR(maximum->error_mv, -30.0, 1e-9);
    }
}

TEST(WorstError, PChannelErrorIsSignFlippedForEveryMethod)
{
    auto row = make_row("pfet_01v8_hvt", "tt", "liberty", 1.0, 0.010);
    row.polarity = "p";
    row.regression.threshold = 0.80;
    row.regression.mean_vth = 0.79;
    row.maximum_gm.threshold = 0.85;
    row.maximum_gm.vth = 0.82;
    EXPECT_NEAR(reported_threshold(row, Method::linear_regression), -0.80, 1e-12);
    EXPECT_NEAR(reported_reference(row, Method::maximum_gm), -0.82, 1e-12);
    EXPECT_NEAR(signed_error_mv(row, Method::linear_regression), -10.0, 1e-9);
    EXPECT_NEAR(signed_error_mv(row, Method::maximum_gm), -30.0, 1e-9);
}

TEST(MethodText, NamesTitlesAndPrefixesFollowEachMethod)
{
    EXPECT_EQ(method_name(Method::two_current), "two_current");
    EXPECT_EQ(method_title(Method::linear_regression), "linear regression");
    EXPECT_EQ(method_title(Method::maximum_gm), "maximum gm");
    EXPECT_EQ(figure_prefix(Method::two_current), "");
    EXPECT_EQ(figure_prefix(Method::linear_regression), "lr_");
    EXPECT_EQ(figure_prefix(Method::maximum_gm), "gm_");
    EXPECT_THROW(method_name(static_cast<Method>(7)), std::invalid_argument);
}

// results file
TEST(ResultsFile, RoundTripsNAndPRows)
{
    auto n_row = make_row("nfet_01v8", "tt", "liberty", 0.42, 0.0);
    n_row.sets = "width,cell";
    n_row.two_current = two_current(BiasChoice{0.7812345678, 9.3827156e-6, 2.3456789e-6}, 4.0, 0.6312345678,
                                    0.4823456789, 0.7823456789, 0.4787654321);
    auto p_row = make_row("pfet_01v8_hvt", "ss", "25C", 1.0, 0.0);
    p_row.polarity = "p";
    p_row.sets = "length";
    p_row.two_current = two_current(BiasChoice{1.0123456789, 3.3333333e-6, 3.7037037e-7}, 9.0, 0.8276543219,
                                    0.7012345678, 1.0134567891, 0.6987654321);

    n_row.regression = linear_regression({0.6312, 0.7, 0.7823}, {2.3e-6, 5.1e-6, 9.4e-6}, {0.4823, 0.481, 0.4787});
    n_row.maximum_gm = {0.1, 0.9312345, 4.1234567e-5, 1.8765432e-5, 0.5217654, 0.4717654, 0.5012345, 0};
    p_row.regression = linear_regression({0.8276, 0.9, 1.0134}, {3.7e-7, 1.6e-6, 3.3e-6}, {0.7012, 0.7, 0.6987});
    p_row.maximum_gm = {0.1, 1.2012345, 2.2345678e-5, 9.8765432e-6, 0.8712345, 0.8212345, 0.8312345, 0};

    const TestFolder folder("results_round_trip");
    const auto file = folder / "results.csv";
    write_results(file, {n_row, p_row});
    const auto rows = read_results(file);
    ASSERT_EQ(rows.size(), 2u);

    const std::pair<const char*, double TwoCurrentResult::*> fields[] = {
        {"n", &TwoCurrentResult::ratio},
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
    const std::pair<const char*, double RegressionResult::*> regression_fields[] = {
        {"lr_vgs_low", &RegressionResult::low_gate_voltage},
        {"lr_vgs_high", &RegressionResult::high_gate_voltage},
        {"lr_slope", &RegressionResult::slope},
        {"lr_vt", &RegressionResult::threshold},
        {"lr_vth_low", &RegressionResult::low_vth},
        {"lr_vth_high", &RegressionResult::high_vth},
        {"lr_vth_mean", &RegressionResult::mean_vth},
    };
    const std::pair<const char*, double MaximumGmResult::*> maximum_fields[] = {
        {"gm_vds", &MaximumGmResult::drain_voltage},
        {"gm_vgs", &MaximumGmResult::gate_voltage},
        {"gm_max", &MaximumGmResult::transconductance},
        {"gm_id", &MaximumGmResult::current},
        {"gm_intercept", &MaximumGmResult::intercept},
        {"gm_vt", &MaximumGmResult::threshold},
        {"gm_vth", &MaximumGmResult::vth},
    };
    const ResultRow* written[] = {&n_row, &p_row};
    for (std::size_t k = 0; k < 2; ++k) {
        const auto& row = rows[k];
        const auto& expected = *written[k];
        EXPECT_EQ(row.kit, expected.kit);
        EXPECT_EQ(row.device_class, expected.device_class);
        EXPECT_EQ(row.polarity, expected.polarity);
        EXPECT_EQ(row.sets, expected.sets);
        EXPECT_EQ(row.corner, expected.corner);
        EXPECT_EQ(row.role, expected.role);
        EXPECT_TRUE(row.ok);
        EXPECT_DOUBLE_EQ(row.width, expected.width);
        EXPECT_DOUBLE_EQ(row.length, expected.length);
        EXPECT_DOUBLE_EQ(row.temperature, expected.temperature);
        for (const auto& [column, field] : fields) {
            const double value = expected.two_current.*field;
            EXPECT_NEAR(row.two_current.*field, value, 1e-6 * std::fabs(value)) << expected.polarity << " " << column;
        }
        EXPECT_NEAR(row.two_current.landing, expected.two_current.landing, 1e-6) << expected.polarity;
        EXPECT_NEAR(row.two_current.error, expected.two_current.error, 1e-6) << expected.polarity;
        for (const auto& [column, field] : regression_fields) {
            const double value = expected.regression.*field;
            EXPECT_NEAR(row.regression.*field, value, 1e-6 * std::fabs(value)) << expected.polarity << " " << column;
        }
        EXPECT_EQ(row.regression.points, 3);
        for (const auto& [column, field] : maximum_fields) {
            const double value = expected.maximum_gm.*field;
            EXPECT_NEAR(row.maximum_gm.*field, value, 1e-6 * std::fabs(value)) << expected.polarity << " " << column;
        }
        for (Method method : methods)
            EXPECT_NEAR(signed_error_mv(row, method), signed_error_mv(expected, method), 1e-3) << method_name(method);
    }

    // printed V_T and mean vth of the p row
    std::ifstream in(file);
    std::string line;
    for (int skip = 0; skip < 3; ++skip)
        std::getline(in, line);
    std::vector<std::string> csv_fields;
    std::istringstream split(line);
    for (std::string field; std::getline(split, field, ',');)
        csv_fields.push_back(field);
    ASSERT_GT(csv_fields.size(), 22u) << line;
    EXPECT_NEAR(std::stod(csv_fields[21]), -p_row.two_current.threshold, 1e-6) << line;
    EXPECT_NEAR(std::stod(csv_fields[22]), -p_row.two_current.mean_vth, 1e-6) << line;
    EXPECT_NEAR(std::stod(csv_fields[28]), -p_row.regression.threshold, 1e-6) << line;
    EXPECT_NEAR(std::stod(csv_fields[38]), -p_row.maximum_gm.threshold, 1e-6) << line;
    EXPECT_NEAR(std::stod(csv_fields[35]), p_row.maximum_gm.transconductance, 1e-6 * p_row.maximum_gm.transconductance) << line;
}

TEST(ResultsFile, RejectsNonNumericField)
{
    expect_error_at("bad_number.csv", 3, "column vgs1 holds '0.65V'");
}

TEST(ResultsFile, RejectsWrongHeader)
{
    expect_error_at("bad_header.csv", 1, "'vth_avg', not 'vth_mean'");
}

TEST(ResultsFile, RejectsWrongFieldCount)
{
    expect_error_at("field_count.csv", 3, "53 fields, not 54");
}

TEST(ResultsFile, RejectsGarbledPointCount)
{
    expect_error_at("bad_points.csv", 3, "column lr_points holds '2.5'");
}

TEST(ResultsFile, RejectsFailedRowWithValue)
{
    expect_error_at("failed_with_value.csv", 2, "a failed row holds '0.4961' in column lr_vt");
}

TEST(ResultsFile, RejectsUnknownStatus)
{
    expect_error_at("bad_status.csv", 2, "status 'skipped'");
}

TEST(WholeFile, WriterThatThrowsLeavesNoFile)
{
    TestFolder folder("whole_file_throws");
    EXPECT_THROW(write_whole_file(folder / "results.csv",
                                  [](std::ostream& out) {
                                      out << "half a file\n";
                                      throw std::runtime_error("the writer stopped");
                                  }),
                 std::runtime_error);
    EXPECT_FALSE(fs::exists(folder / "results.csv"));
    EXPECT_FALSE(fs::exists(folder / "results.csv.partial"));
}

TEST(WholeFile, MissingFolderGivesSystemReason)
{
    TestFolder folder("whole_file_missing");
    auto message = input_error_of(
        [&] { write_whole_file(folder / "no_such_folder" / "results.csv", [](std::ostream& out) { out << "x\n"; }); },
        "a file in a missing folder");
    EXPECT_NE(message.find("no_such_folder/results.csv.partial: No such file or directory"), std::string::npos)
        << message;
}

TEST(WholeFile, FolderInPlaceOfFileGivesRenameReason)
{
    TestFolder folder("whole_file_rename");
    fs::create_directories(folder / "results.csv" / "inside");
    auto message = input_error_of([&] { write_whole_file(folder / "results.csv", [](std::ostream& out) { out << "x\n"; }); },
                                  "a file whose name is taken by a folder");
    EXPECT_NE(message.find("the rename to " + (folder / "results.csv").string() + " failed"), std::string::npos)
        << message;
    EXPECT_FALSE(fs::exists(folder / "results.csv.partial"));
}


// rows given again, as fit compares them with the run's results file
ResultRow measured_row(const std::string& corner, double width, double threshold)
{
    auto row = make_row("nfet_01v8", corner, "liberty", width, 0);
    row.sets = "width";
    row.two_current.threshold = threshold;
    row.regression.points = 3;
    return row;
}

std::string same_rows_error(const fs::path& file, const std::vector<ResultRow>& rows)
{
    return input_error_of([&] { check_same_rows(file, "sky130", "tt", rows); }, file.string());
}

TEST(SameRows, AcceptsRowsOfTheirKitAndCornerAmongOthers)
{
    const TestFolder folder("same_rows");
    const auto file = folder / "results.csv";
    const auto first = measured_row("tt", 0.42, 0.451);
    const auto second = measured_row("tt", 1.0, 0.447);
    write_results(file, {first, measured_row("ff", 0.42, 0.401), second});
    EXPECT_NO_THROW(check_same_rows(file, "sky130", "tt", {first, second}));
    EXPECT_NO_THROW(check_same_rows(file, "sky130", "ff", {measured_row("ff", 0.42, 0.401)}));
}

TEST(SameRows, NamesFirstLineAndColumnThatDiffer)
{
    const TestFolder folder("same_rows_differ");
    const auto file = folder / "results.csv";
    const auto first = measured_row("tt", 0.42, 0.451);
    const auto second = measured_row("tt", 1.0, 0.447);
    write_results(file, {first, measured_row("ff", 0.42, 0.401), second});

    expect_message_at(same_rows_error(file, {first, measured_row("tt", 1.0, 0.448)}), file, 4,
                      "column vt holds '0.447', and the extraction of sky130/tt now gives '0.448'");
    expect_message_at(same_rows_error(file, {measured_row("tt", 0.42, 0.452), measured_row("tt", 1.0, 0.448)}),
                      file, 2, "column vt holds '0.451', and the extraction of sky130/tt now gives '0.452'");
    expect_message_at(same_rows_error(file, {second, first}), file, 2,
                      "column width holds '0.42', and the extraction of sky130/tt now gives '1'");
}

TEST(SameRows, FileWithFewerOrMoreRowsFails)
{
    const TestFolder folder("same_rows_count");
    const auto file = folder / "results.csv";
    const auto first = measured_row("tt", 0.42, 0.451);
    const auto second = measured_row("tt", 1.0, 0.447);
    write_results(file, {first, measured_row("ff", 0.42, 0.401), second});

    auto fewer = same_rows_error(file, {first, second, measured_row("tt", 2.0, 0.444)});
    EXPECT_NE(fewer.find(file.string() + " holds 2 rows of sky130/tt, and the extraction now gives 3"),
              std::string::npos)
        << fewer;
    expect_message_at(same_rows_error(file, {first}), file, 4,
                      "a row of sky130/tt beyond the 1 that the extraction now gives");
}

// A row written by a worker and merged by run is read and written again, and
// the errors are then taken from the rounded values. This one changes.
TEST(SameRows, ComparesWithTheRowAsTheMergeWritesIt)
{
    const TestFolder worker("same_rows_worker");
    const TestFolder run("same_rows_run");
    auto row = measured_row("tt", 0.42, 0.451);
    row.maximum_gm.threshold = 4.9708996;
    row.maximum_gm.vth = 5.0000002;
    write_results(worker / "results.csv", {row});
    write_results(run / "results.csv", read_results(worker / "results.csv"));

    const std::string worker_text = read_recorded_file(worker / "results.csv", "the results file");
    const std::string run_text = read_recorded_file(run / "results.csv", "the results file");
    ASSERT_NE(worker_text.find(",-29.101,"), std::string::npos) << worker_text;
    ASSERT_NE(run_text.find(",-29.1,"), std::string::npos) << run_text;
    EXPECT_NO_THROW(check_same_rows(run / "results.csv", "sky130", "tt", {row}));
}

TEST(SameRows, MissingOrGarbledFileFails)
{
    const TestFolder folder("same_rows_garbled");
    const auto row = measured_row("tt", 0.42, 0.451);
    auto missing = same_rows_error(folder / "results.csv", {row});
    EXPECT_NE(missing.find("cannot read the results file " + (folder / "results.csv").string()), std::string::npos)
        << missing;

    const auto file = folder / "results.csv";
    write_results(file, {});
    const std::string header = read_recorded_file(file, "the results file");
    write_recorded_file(file, [&](std::ostream& out) { out << header << "sky130,nfet_01v8,n\n"; });
    expect_message_at(same_rows_error(file, {row}), file, 2, "3 fields, not 54");
}

}
}
