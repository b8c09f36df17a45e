#include "card/check_set.h"
#include "input_error.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <limits>
#include <string>
#include <vector>

namespace uvt {
namespace {

constexpr double exact = 1e-12;
constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();

void expect_mentions(const std::string& message, const std::string& words)
{
    EXPECT_NE(message.find(words), std::string::npos) << "message: " << message << "\nexpected to mention: " << words;
}

CardPoint point(double gate, double drain, double kit_current, bool check = true)
{
    CardPoint result;
    result.gate = gate;
    result.drain = drain;
    result.threshold = 0.5;
    result.kit_current = kit_current;
    result.check = check;
    return result;
}

// gate values
TEST(CardGateValues, EveryOtherFromTheTop)
{
    auto gate = gate_values(0.5, 1.8, 1.8, 6);
    std::vector<double> values = {0.6, 0.84, 1.08, 1.32, 1.56, 1.8};
    ASSERT_EQ(gate.values.size(), values.size());
    for (std::size_t k = 0; k < values.size(); ++k)
        EXPECT_NEAR(gate.values[k], values[k], exact) << k;
    EXPECT_EQ(gate.values.back(), 1.8);
    EXPECT_EQ(gate.check, (std::vector<bool>{false, true, false, true, false, true}));
}

TEST(CardGateValues, LibertyInsertedAndChecked)
{
    auto gate = gate_values(0.5, 1.8, 1.6, 6);
    ASSERT_EQ(gate.values.size(), 7u);
    EXPECT_NEAR(gate.values[4], 1.56, exact);
    EXPECT_EQ(gate.values[5], 1.6);
    EXPECT_NEAR(gate.values[6], 1.8, exact);
    EXPECT_EQ(gate.check, (std::vector<bool>{false, true, false, true, false, true, true}));
}

TEST(CardGateValues, LibertyOnAValueIsChecked)
{
    auto gate = gate_values(0.5, 1.8, 1.08, 6);
    ASSERT_EQ(gate.values.size(), 6u);
    EXPECT_EQ(gate.check, (std::vector<bool>{false, true, true, true, false, true}));
}

TEST(CardGateValues, LibertyOutsideIsNotInserted)
{
    for (double liberty : {1.9, 0.55}) {
        auto gate = gate_values(0.5, 1.8, liberty, 6);
        EXPECT_EQ(gate.values.size(), 6u) << liberty;
        EXPECT_EQ(gate.check, (std::vector<bool>{false, true, false, true, false, true})) << liberty;
    }
}

TEST(CardGateValues, CountLimit)
{
    auto message = input_error_of([] { gate_values(0.5, 1.8, 1.8, 4); }, "count 4");
    expect_mentions(message, "count 4");

    auto gate = gate_values(0.5, 1.8, 1.8, 5);
    ASSERT_EQ(gate.values.size(), 5u);
    EXPECT_NEAR(gate.values[1], 0.9, exact);
    EXPECT_EQ(gate.check, (std::vector<bool>{true, false, true, false, true}));
}

TEST(CardGateValues, EndLimit)
{
    auto message = input_error_of([] { gate_values(0.5, 0.5 + card_gate_overdrive, 1.8, 5); }, "end 0.6 V");
    expect_mentions(message, "sweep end 0.6 V");

    auto gate = gate_values(0.5, 0.5 + card_gate_overdrive + 1e-6, 1.8, 5);
    ASSERT_EQ(gate.values.size(), 5u);
    EXPECT_GT(gate.values.back(), gate.values.front());
}

TEST(CardGateValues, NotANumber)
{
    auto message = input_error_of([] { gate_values(not_a_number, 1.8, 1.8, 6); }, "threshold nan");
    expect_mentions(message, "threshold nan");
}

// drain values
TEST(CardDrainValues, WholeGrid)
{
    auto drain = drain_values(1.8, 1.8);
    ASSERT_EQ(drain.size(), 36u);
    for (std::size_t k = 0; k < drain.size(); ++k)
        EXPECT_NEAR(drain[k], 0.05 * (k + 1), exact) << k;
    EXPECT_EQ(drain.back(), 1.8);
}

TEST(CardDrainValues, LibertyOffTheGrid)
{
    auto drain = drain_values(1.2, 1.08);
    ASSERT_EQ(drain.size(), 25u);
    EXPECT_EQ(std::count(drain.begin(), drain.end(), 1.08), 1);
    EXPECT_TRUE(std::is_sorted(drain.begin(), drain.end()));
    EXPECT_NEAR(drain[20], 1.05, exact);
    EXPECT_EQ(drain[21], 1.08);
    EXPECT_NEAR(drain[22], 1.1, exact);
    EXPECT_EQ(drain.back(), 1.2);
}

TEST(CardDrainValues, EndOffTheGrid)
{
    auto drain = drain_values(1.32, 1.32);
    ASSERT_EQ(drain.size(), 27u);
    EXPECT_NEAR(drain[25], 1.3, exact);
    EXPECT_EQ(drain.back(), 1.32);
    EXPECT_EQ(std::count(drain.begin(), drain.end(), 1.32), 1);
}

TEST(CardDrainValues, EndLimit)
{
    auto message = input_error_of([] { drain_values(0.049, 0.049); }, "end 0.049 V");
    expect_mentions(message, "sweep end 0.049 V");

    EXPECT_EQ(drain_values(0.05, 0.05), (std::vector<double>{0.05}));
}

TEST(CardDrainValues, LibertyAboveTheEnd)
{
    auto message = input_error_of([] { drain_values(1.2, 1.3); }, "Liberty 1.3 V");
    expect_mentions(message, "Liberty supply 1.3 V");
}

TEST(CardDrainValues, NotANumber)
{
    auto message = input_error_of([] { drain_values(1.8, not_a_number); }, "Liberty nan");
    expect_mentions(message, "Liberty supply nan");
}

// card error
TEST(CardError, HandComputed)
{
    auto error = card_error({point(1.8, 1.8, 1.0e-6)}, {1.1e-6}, true);
    EXPECT_NEAR(error.worst, 0.1, exact);
    EXPECT_NEAR(error.median, 0.1, exact);
    EXPECT_EQ(error.count, 1u);
}

TEST(CardError, WorstInBothOrders)
{
    auto low = point(1.2, 1.8, 1e-6);
    auto high = point(1.8, 1.8, 1e-6);

    auto error = card_error({low, high}, {1.1e-6, 0.7e-6}, true);
    EXPECT_NEAR(error.worst, 0.3, exact);
    EXPECT_EQ(error.worst_point, 1u);

    error = card_error({high, low}, {0.7e-6, 1.1e-6}, true);
    EXPECT_NEAR(error.worst, 0.3, exact);
    EXPECT_EQ(error.worst_point, 0u);
}

TEST(CardError, Median)
{
    std::vector<CardPoint> points(4, point(1.8, 1.8, 1e-6));

    auto error = card_error({points[0], points[1], points[2]}, {1.1e-6, 1.4e-6, 1.2e-6}, true);
    EXPECT_NEAR(error.median, 0.2, exact);
    EXPECT_EQ(error.count, 3u);

    error = card_error(points, {1.1e-6, 1.4e-6, 1.2e-6, 1.3e-6}, true);
    EXPECT_NEAR(error.median, 0.25, exact);
    EXPECT_EQ(error.count, 4u);
}

TEST(CardError, OnlyInTheRegion)
{
    // V_TH is 0.5 V, so the region starts at V_GS 0.6 V and V_DS 0.05 V
    std::vector<CardPoint> points = {
        point(0.6, 0.05, 1e-6),
        point(0.6 - 1e-6, 1.8, 1e-6),
        point(1.8, 0.05 - 1e-6, 1e-6),
        point(1.8, 0, 1e-32),
        point(0.55, 1.8, 1e-9),
    };
    auto error = card_error(points, {1.2e-6, 1.0, 1.0, 1e-9, 1e-3}, true);
    EXPECT_EQ(error.count, 1u);
    EXPECT_NEAR(error.worst, 0.2, exact);
    EXPECT_EQ(error.worst_point, 0u);
}

TEST(CardError, CheckAndFitAreDisjoint)
{
    std::vector<CardPoint> points = {point(1.8, 1.8, 1e-6, true), point(1.5, 1.8, 1e-6, false),
                                     point(1.2, 1.8, 1e-6, false)};
    std::vector<double> card = {1.1e-6, 1.4e-6, 1.2e-6};

    auto check = card_error(points, card, true);
    EXPECT_EQ(check.count, 1u);
    EXPECT_EQ(check.worst_point, 0u);
    EXPECT_NEAR(check.worst, 0.1, exact);

    auto fit = card_error(points, card, false);
    EXPECT_EQ(fit.count, 2u);
    EXPECT_EQ(fit.worst_point, 1u);
    EXPECT_NEAR(fit.worst, 0.4, exact);
}

TEST(CardError, BadInput)
{
    auto good = point(1.8, 1.8, 1e-6);

    auto message = input_error_of([&] { card_error({good, good, good}, {1e-6, 1e-6}, true); }, "mismatched sizes");
    expect_mentions(message, "point count 3 differs from the card current count 2");

    message = input_error_of([&] { card_error({point(1.8, 0, 1e-32)}, {1e-6}, true); }, "no point in the region");
    expect_mentions(message, "no check point");

    message = input_error_of([&] { card_error({good, point(1.5, 1.2, 0)}, {1e-6, 1e-6}, true); }, "zero kit current");
    expect_mentions(message, "point 1 at V_GS 1.5 V, V_DS 1.2 V, V_SB 0 V has kit current 0 A");

    message = input_error_of([&] { card_error({good}, {not_a_number}, true); }, "card current nan");
    expect_mentions(message, "point 0 at V_GS 1.8 V, V_DS 1.8 V, V_SB 0 V has card current nan A");

    auto garbled = good;
    garbled.threshold = not_a_number;
    message = input_error_of([&] { card_error({garbled}, {1e-6}, true); }, "threshold nan");
    expect_mentions(message, "V_TH nan");
}

}
}
