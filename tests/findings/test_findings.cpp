#include "error.h"
#include "findings/findings.h"
#include "kit/liberty.h"
#include "input_error.h"
#include "test_folder.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <functional>
#include <string>
#include <vector>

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
    row.maximum_gm.threshold = two_current;
    row.maximum_gm.drain_voltage = 0.1;
    return row;
}

Kit two_classes()
{
    Kit kit;
    kit.name = "sky130";
    for (const char* name : {"nfet_01v8", "pfet_01v8_hvt"}) {
        DeviceClass device;
        device.name = name;
        device.maximum_gm_limit_mv = 40;
        kit.classes.push_back(device);
    }
    return kit;
}

// maximum gm 0.736 V at V_DS 0.1 V moved by DIBL 0.1 V/V to the mean V_GS 0.85 V gives 0.661 V,
// 39 mV under the two-current 0.70 V
ResultRow moved_row(const std::string& polarity, const std::string& device_class)
{
    ResultRow row = row_with(polarity, 0.70, 0.70);
    row.device_class = device_class;
    row.maximum_gm.threshold = 0.736;
    row.trends.dibl = 0.1;
    row.two_current.low_gate_voltage = 0.8;
    row.two_current.high_gate_voltage = 0.9;
    return row;
}

Kit classes_with_limits(const std::vector<std::pair<std::string, double>>& limits)
{
    Kit kit;
    kit.name = "sky130";
    for (const auto& [name, limit] : limits) {
        DeviceClass device;
        device.name = name;
        device.maximum_gm_limit_mv = limit;
        kit.classes.push_back(device);
    }
    return kit;
}

// four probes of W=1 um around the length edge at 0.5 um, the near probe of each side first
const std::vector<double> near_first = {0.499, 0.495, 0.501, 0.505};

Kit probed_kit(const std::vector<double>& lengths)
{
    DeviceClass device;
    device.name = "nfet_01v8";
    device.maximum_gm_limit_mv = 40;
    for (double length : lengths) {
        int side = length < 0.5 ? -1 : 1;
        Geometry geometry;
        geometry.width = 1;
        geometry.length = length;
        geometry.sets = {"probe"};
        std::string bin = side < 0 ? "sky130_fd_pr__nfet_01v8__model.12" : "sky130_fd_pr__nfet_01v8__model.13";
        geometry.probes.push_back({Axis::length, 0.5, side, std::fabs(length - 0.5), bin});
        device.geometries.push_back(geometry);
    }
    Kit kit;
    kit.name = "sky130";
    kit.classes.push_back(device);
    return kit;
}

// V_TH rising 0.2 V/um with length, and stepped above the edge
std::vector<ResultRow> probe_rows(double step)
{
    std::vector<ResultRow> rows;
    for (double length : near_first) {
        ResultRow row = row_with("n", 0.45, 0.45);
        row.width = 1;
        row.length = length;
        row.sets = "probe";
        row.corner = "tt";
        row.role = "25C";
        row.temperature = 25;
        row.maximum_gm.threshold = 0.45 + 0.2 * (length - 0.5) + (length > 0.5 ? step : 0);
        rows.push_back(row);
    }
    return rows;
}

// mean kitcheck_inv delays of the three ordering libraries
const std::vector<Ranked> three_delays = {{"ff", 25e-12}, {"tt", 37.5e-12}, {"ss", 62.5e-12}};

// three corners whose kitcheck_inv delays rise ff < tt < ss
Kit ordered_kit()
{
    Kit kit;
    kit.name = "sky130";
    for (std::string name : {"ff", "tt", "ss"}) {
        Corner corner;
        corner.name = name;
        corner.liberty = cases / ("ordering_" + name + ".lib");
        corner.header = read_liberty_header(corner.liberty);
        kit.corners.push_back(corner);
    }
    DeviceClass device;
    device.name = "nfet_01v8";
    device.maximum_gm_limit_mv = 40;
    Geometry geometry;
    geometry.width = 0.65;
    geometry.length = 0.15;
    geometry.sets = {"cell"};
    device.geometries.push_back(geometry);
    kit.classes.push_back(device);
    kit.cells.push_back({"kitcheck_inv", {"nfet_01v8"}, {{"nfet_01v8", 0.65, 0.15}}});
    return kit;
}

// |V_TH| at 25 C of ff, tt and ss in turn, and 20 mV less at each Liberty temperature
std::vector<ResultRow> ordering_rows(const std::vector<double>& room, std::size_t corners = 3)
{
    const std::pair<const char*, double> liberty[] = {{"ff", -40}, {"tt", 25}, {"ss", 100}};
    std::vector<ResultRow> rows;
    for (std::size_t k = 0; k < corners; ++k) {
        for (bool at_room : {true, false}) {
            ResultRow row = row_with("n", 0.7, 0.7);
            row.corner = liberty[k].first;
            row.role = at_room ? "25C" : "liberty";
            row.temperature = at_room ? 25 : liberty[k].second;
            row.maximum_gm.threshold = room[k] - (at_room ? 0 : 0.02);
            rows.push_back(row);
        }
    }
    return rows;
}

std::string error_of(const std::function<void()>& call)
{
    try {
        call();
    } catch (const InputError& error) {
        return error.what();
    }
    ADD_FAILURE() << "the call returned without an InputError";
    return {};
}

void expect_error_at(const std::string& name, int line, const std::string& words)
{
    expect_message_at(input_error_of([&] { read_findings(cases / name); }, name), cases / name, line, words);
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
    auto findings = method_findings(two_classes(), rows);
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
        method_findings(two_classes(), {row_with("n", 0.7, 0.7), failed});
        ADD_FAILURE() << "findings were judged on a failed row";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find(failed.reason), std::string::npos) << error.what();
    }
}

// maximum-gm rule
TEST(MaximumGmDisagreement, JustPastTheLimitInEitherOrder)
{
    auto above = maximum_gm_disagreement(0.74001, 0.7, 40);
    ASSERT_TRUE(above);
    EXPECT_NEAR(*above, 40.01, 1e-9);

    auto below = maximum_gm_disagreement(0.7, 0.74001, 40);
    ASSERT_TRUE(below);
    EXPECT_NEAR(*below, -40.01, 1e-9);
}

TEST(MaximumGmDisagreement, JustUnderTheLimitInEitherOrder)
{
    EXPECT_FALSE(maximum_gm_disagreement(0.73999, 0.7, 40));
    EXPECT_FALSE(maximum_gm_disagreement(0.7, 0.73999, 40));
}

TEST(MaximumGmDisagreement, LimitThatIsNotPositiveFails)
{
    EXPECT_THROW(maximum_gm_disagreement(0.7, 0.6, 0), std::invalid_argument);
    EXPECT_THROW(maximum_gm_disagreement(0.7, 0.6, -40), std::invalid_argument);
}

TEST(MaximumGmDisagreement, ValueThatIsNotFiniteFails)
{
    EXPECT_THROW(maximum_gm_disagreement(NAN, 0.7, 40), std::invalid_argument);
    EXPECT_THROW(maximum_gm_disagreement(0.7, INFINITY, 40), std::invalid_argument);
    EXPECT_THROW(maximum_gm_disagreement(0.7, 0.7, NAN), std::invalid_argument);
}

TEST(MovedMaximumGm, ByHand)
{
    EXPECT_NEAR(moved_maximum_gm(moved_row("n", "nfet_01v8")), 0.736 - 0.1 * (0.85 - 0.1), 1e-12);
    EXPECT_NEAR(moved_maximum_gm(moved_row("n", "nfet_01v8")), 0.661, 1e-12);
}

TEST(MethodFindings, MaximumGmFindingTakesClassLimit)
{
    auto findings = method_findings(classes_with_limits({{"nfet_01v8", 38}}), {moved_row("n", "nfet_01v8")});
    ASSERT_EQ(findings.size(), 1u);
    EXPECT_EQ(findings[0].finding, "method_disagreement");
    EXPECT_NE(findings[0].detail.find("maximum gm"), std::string::npos) << findings[0].detail;
    EXPECT_NEAR(findings[0].value_mv, 39.0, 1e-9);
    EXPECT_DOUBLE_EQ(findings[0].limit_mv, 38);
}

TEST(MethodFindings, MaximumGmFindingOfPRowIsNegative)
{
    auto findings =
        method_findings(classes_with_limits({{"pfet_01v8_hvt", 38}}), {moved_row("p", "pfet_01v8_hvt")});
    ASSERT_EQ(findings.size(), 1u);
    EXPECT_EQ(findings[0].device_class, "pfet_01v8_hvt");
    EXPECT_NEAR(findings[0].value_mv, -39.0, 1e-9);
    EXPECT_DOUBLE_EQ(findings[0].limit_mv, 38);
}

TEST(MethodFindings, EachClassTakesItsOwnLimit)
{
    std::vector<ResultRow> rows = {moved_row("n", "nfet_01v8"), moved_row("n", "nfet_01v8_lvt")};

    auto first = method_findings(classes_with_limits({{"nfet_01v8", 38}, {"nfet_01v8_lvt", 40}}), rows);
    ASSERT_EQ(first.size(), 1u);
    EXPECT_EQ(first[0].device_class, "nfet_01v8");
    EXPECT_DOUBLE_EQ(first[0].limit_mv, 38);

    auto second = method_findings(classes_with_limits({{"nfet_01v8", 40}, {"nfet_01v8_lvt", 38}}), rows);
    ASSERT_EQ(second.size(), 1u);
    EXPECT_EQ(second[0].device_class, "nfet_01v8_lvt");
    EXPECT_DOUBLE_EQ(second[0].limit_mv, 38);
}

// bin-jump rule
TEST(BinJumpFindings, StraightLineGivesNone)
{
    EXPECT_TRUE(bin_jump_findings(probed_kit(near_first), probe_rows(0)).empty());
}

TEST(BinJumpFindings, StepJustPastTheLimitInEitherDirection)
{
    auto up = bin_jump_findings(probed_kit(near_first), probe_rows(1.01e-3));
    ASSERT_EQ(up.size(), 1u);
    EXPECT_EQ(up[0].kit, "sky130");
    EXPECT_EQ(up[0].device_class, "nfet_01v8");
    EXPECT_DOUBLE_EQ(up[0].length, 0.5);
    EXPECT_DOUBLE_EQ(up[0].width, 1);
    EXPECT_EQ(up[0].corner, "tt");
    EXPECT_EQ(up[0].role, "25C");
    EXPECT_EQ(up[0].finding, "bin_jump");
    EXPECT_NEAR(up[0].value_mv, 1.01, 1e-6);
    EXPECT_DOUBLE_EQ(up[0].limit_mv, 1);

    auto down = bin_jump_findings(probed_kit(near_first), probe_rows(-1.01e-3));
    ASSERT_EQ(down.size(), 1u);
    EXPECT_NEAR(down[0].value_mv, -1.01, 1e-6);
}

TEST(BinJumpFindings, StepJustUnderTheLimitGivesNone)
{
    EXPECT_TRUE(bin_jump_findings(probed_kit(near_first), probe_rows(0.99e-3)).empty());
    EXPECT_TRUE(bin_jump_findings(probed_kit(near_first), probe_rows(-0.99e-3)).empty());
}

TEST(BinJumpFindings, MissingProbeRowFailsNamingIt)
{
    auto rows = probe_rows(0);
    rows.pop_back();
    auto message = error_of([&] { bin_jump_findings(probed_kit(near_first), rows); });
    EXPECT_NE(message.find("W=1 L=0.505"), std::string::npos) << message;
    EXPECT_NE(message.find("no result at tt 25C"), std::string::npos) << message;
}

TEST(BinJumpFindings, FailedProbeRowFailsNamingReason)
{
    auto rows = probe_rows(0);
    rows[1].ok = false;
    rows[1].reason = "transfer_lin: gm is largest at the end of the sweep";
    auto message = error_of([&] { bin_jump_findings(probed_kit(near_first), rows); });
    EXPECT_NE(message.find("L=0.495"), std::string::npos) << message;
    EXPECT_NE(message.find(rows[1].reason), std::string::npos) << message;
}

TEST(BinJumpFindings, FarProbeFirstGivesSameStep)
{
    const std::vector<double> far_first = {0.495, 0.499, 0.505, 0.501};
    for (double step : {1.01e-3, -1.01e-3, 0.99e-3}) {
        auto near = bin_jump_findings(probed_kit(near_first), probe_rows(step));
        auto far = bin_jump_findings(probed_kit(far_first), probe_rows(step));
        ASSERT_EQ(far.size(), near.size()) << step;
        for (std::size_t k = 0; k < far.size(); ++k) {
            EXPECT_NEAR(far[k].value_mv, near[k].value_mv, 1e-9) << step;
            EXPECT_DOUBLE_EQ(far[k].length, near[k].length) << step;
        }
    }
}

// corner ordering
TEST(Ascending, UnequalValuesInEitherOrder)
{
    std::vector<std::string> expected = {"ff", "ss"};
    EXPECT_EQ(ascending({{"ff", 0.40}, {"ss", 0.50}}), expected);
    EXPECT_EQ(ascending({{"ss", 0.50}, {"ff", 0.40}}), expected);
}

TEST(Ascending, EqualValuesKeepTheGivenOrder)
{
    EXPECT_EQ(ascending({{"tt", 0.45}, {"ff", 0.45}}), (std::vector<std::string>{"tt", "ff"}));
    EXPECT_EQ(ascending({{"ff", 0.45}, {"tt", 0.45}}), (std::vector<std::string>{"ff", "tt"}));
}

TEST(Ascending, ValueThatIsNotFiniteFails)
{
    EXPECT_THROW(ascending({{"ff", 0.40}, {"ss", NAN}}), std::invalid_argument);
}

TEST(OrderingReversal, OrdersThatAgreeGiveNone)
{
    EXPECT_FALSE(ordering_reversal_mv({{"ff", 0.40}, {"tt", 0.45}, {"ss", 0.50}}, three_delays));
    EXPECT_FALSE(ordering_reversal_mv({{"ss", 0.50}, {"ff", 0.40}, {"tt", 0.45}}, three_delays));
}

TEST(OrderingReversal, OneReversedPairGivesItsDifference)
{
    auto reversal = ordering_reversal_mv({{"ff", 0.46}, {"tt", 0.45}, {"ss", 0.50}}, three_delays);
    ASSERT_TRUE(reversal);
    EXPECT_NEAR(*reversal, 10.0, 1e-9);
}

TEST(OrderingReversal, TwoReversalsGiveTheLargerInEitherOrder)
{
    const std::vector<Ranked> delays = {{"ff", 10e-12}, {"fs", 20e-12}, {"sf", 30e-12}, {"ss", 40e-12}};

    auto larger_first = ordering_reversal_mv({{"ff", 0.42}, {"fs", 0.40}, {"sf", 0.45}, {"ss", 0.44}}, delays);
    ASSERT_TRUE(larger_first);
    EXPECT_NEAR(*larger_first, 20.0, 1e-9);

    auto larger_second = ordering_reversal_mv({{"ff", 0.41}, {"fs", 0.40}, {"sf", 0.46}, {"ss", 0.44}}, delays);
    ASSERT_TRUE(larger_second);
    EXPECT_NEAR(*larger_second, 20.0, 1e-9);
}

TEST(OrderingReversal, MismatchedOrMissingCornersFail)
{
    EXPECT_THROW(ordering_reversal_mv({{"ff", 0.40}, {"tt", 0.45}}, three_delays), std::invalid_argument);
    EXPECT_THROW(ordering_reversal_mv({{"ff", 0.40}}, {{"ff", 10e-12}}), std::invalid_argument);
    EXPECT_THROW(ordering_reversal_mv({{"ff", 0.40}, {"tt", 0.45}, {"fs", 0.50}}, three_delays),
                 std::invalid_argument);
}

TEST(OrderingReversal, CornerWithoutThresholdFails)
{
    // tt is given twice, so the sizes agree but ss has a delay and no threshold
    EXPECT_THROW(ordering_reversal_mv({{"ff", 0.40}, {"tt", 0.45}, {"tt", 0.45}}, three_delays),
                 std::invalid_argument);
}

std::vector<Finding> ordering_findings(const std::vector<ResultRow>& rows)
{
    const Kit kit = ordered_kit();
    return corner_ordering_findings(kit, rows, read_shipped_delays({kit}, {}));
}

TEST(ShippedDelays, KitWithCellsReadsEveryCornerWhenOneRuns)
{
    const Kit kit = ordered_kit();
    const auto shipped = read_shipped_delays({kit}, {"tt"});
    ASSERT_EQ(shipped.size(), 3u);
    for (const auto& corner : kit.corners)
        EXPECT_EQ(shipped.count({corner.liberty, "kitcheck_inv"}), 1u) << corner.name;
}

TEST(ShippedDelays, KitWithoutCellsReadsOnlyTheChosenCorner)
{
    Kit kit = ordered_kit();
    kit.cells.clear();
    kit.corners[0].liberty = cases / "no_such_ordering_ff.lib";
    EXPECT_TRUE(read_shipped_delays({kit}, {"tt"}).empty());
    EXPECT_THROW(read_shipped_delays({kit}, {"ff"}), InputError);
}

TEST(CornerOrderingFindings, DelayNotReadFails)
{
    const Kit kit = ordered_kit();
    auto shipped = read_shipped_delays({kit}, {});
    shipped.erase({kit.corners[1].liberty, "kitcheck_inv"});
    EXPECT_THROW(corner_ordering_findings(kit, ordering_rows({0.40, 0.45, 0.50}), shipped), std::logic_error);
}

TEST(CornerOrderingFindings, ThresholdsInDelayOrderGiveNone)
{
    EXPECT_TRUE(ordering_findings(ordering_rows({0.40, 0.45, 0.50})).empty());
}

TEST(CornerOrderingFindings, ReversedThresholdsGiveLargestReversal)
{
    auto findings = ordering_findings(ordering_rows({0.50, 0.45, 0.40}));
    ASSERT_EQ(findings.size(), 1u);
    EXPECT_EQ(findings[0].kit, "sky130");
    EXPECT_EQ(findings[0].device_class, "nfet_01v8");
    EXPECT_DOUBLE_EQ(findings[0].width, 0.65);
    EXPECT_DOUBLE_EQ(findings[0].length, 0.15);
    EXPECT_EQ(findings[0].corner, "all");
    EXPECT_EQ(findings[0].role, "25C");
    EXPECT_EQ(findings[0].finding, "corner_ordering");
    EXPECT_NEAR(findings[0].value_mv, 100.0, 1e-9);
    EXPECT_NE(findings[0].detail.find("kitcheck_inv"), std::string::npos) << findings[0].detail;
}

TEST(CornerOrderingFindings, CornerWithoutRowsGivesNone)
{
    EXPECT_TRUE(ordering_findings(ordering_rows({0.50, 0.45, 0.40}, 2)).empty());
}

// findings file
TEST(FindingsFile, RoundTrips)
{
    std::vector<ResultRow> rows = {row_with("n", 0.70, 0.674), row_with("p", 0.80, 0.77)};
    auto findings = method_findings(two_classes(), rows);
    const TestFolder folder("findings_round_trip");
    auto file = folder / "findings.csv";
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
    const TestFolder folder("findings_empty");
    auto file = folder / "findings.csv";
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
    expect_error_at("unknown_finding.csv", 2, "unknown finding 'no_such_rule'");
}

}
}
