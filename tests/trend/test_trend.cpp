#include "trend/trend.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>

namespace uvt {
namespace {

constexpr double exact = 1e-12;

std::string crossing_error(const std::vector<double>& gate, const std::vector<double>& current, double target)
{
    try {
        constant_current_voltage(gate, current, target);
    } catch (const ExtractionError& error) {
        return error.what();
    }
    ADD_FAILURE() << "constant_current_voltage returned without an ExtractionError";
    return {};
}

// subthreshold current of 80 mV per decade, 100 nA at 0.5 V
double subthreshold_current(double gate)
{
    return 100e-9 * std::pow(10.0, (gate - 0.5) / 0.080);
}

std::vector<double> grid(double first, double step, int count)
{
    std::vector<double> values;
    for (int k = 0; k < count; ++k)
        values.push_back(first + step * k);
    return values;
}

// line fit
TEST(FitLine, ExactLineHasNoError)
{
    auto fit = fit_line({0.1, 0.4, 0.9, 1.3}, {0.62, 0.59, 0.54, 0.50});
    EXPECT_NEAR(fit.slope, -0.1, exact);
    EXPECT_NEAR(fit.intercept, 0.63, exact);
    EXPECT_NEAR(fit.slope_error, 0, 1e-9);
    EXPECT_NEAR(fit.intercept_error, 0, 1e-9);
    EXPECT_EQ(fit.points, 4u);
}

TEST(FitLine, ScatterByHand)
{
    // mean x 1.5, mean y 3.75, Sxx 5, Sxy 9.5: slope 1.9, intercept 0.9
    // residuals 0.1, 0.2, -0.7, 0.4 sum to 0.7 squared, so s^2 = 0.7 / (4 - 2) = 0.35
    auto fit = fit_line({0, 1, 2, 3}, {1, 3, 4, 7});
    EXPECT_NEAR(fit.slope, 1.9, exact);
    EXPECT_NEAR(fit.intercept, 0.9, exact);
    EXPECT_NEAR(fit.slope_error, std::sqrt(0.35 / 5), exact);
    EXPECT_NEAR(fit.intercept_error, std::sqrt(0.35 * (1.0 / 4 + 1.5 * 1.5 / 5)), exact);
}

TEST(FitLine, MissingOrGarbledInputFails)
{
    EXPECT_THROW(fit_line({0, 1}, {1, 2}), ExtractionError);
    EXPECT_THROW(fit_line({0, 1, 2}, {1, 2}), ExtractionError);
    EXPECT_THROW(fit_line({0, 1, 2}, {1, NAN, 3}), ExtractionError);
    EXPECT_THROW(fit_line({0.5, 0.5, 0.5}, {1, 2, 3}), ExtractionError);
}

// constant current
TEST(ConstantCurrentVoltage, ExponentialCrossingOffTheGrid)
{
    auto gate = grid(0.0, 0.01, 101);
    std::vector<double> current;
    for (double voltage : gate)
        current.push_back(subthreshold_current(voltage));
    EXPECT_NEAR(constant_current_voltage(gate, current, subthreshold_current(0.4537)), 0.4537, 1e-9);
}

TEST(ConstantCurrentVoltage, CrossingInTheLastInterval)
{
    auto gate = grid(0.0, 0.01, 101);
    std::vector<double> current;
    for (double voltage : gate)
        current.push_back(subthreshold_current(voltage));
    EXPECT_NEAR(constant_current_voltage(gate, current, subthreshold_current(0.9958)), 0.9958, 1e-9);
}

TEST(ConstantCurrentVoltage, FirstPointAtOrAboveTargetFails)
{
    EXPECT_NE(crossing_error({0.3, 0.4, 0.5}, {2e-7, 4e-7, 8e-7}, 1e-7).find("below the sweep"), std::string::npos);
    EXPECT_NE(crossing_error({0.3, 0.4, 0.5}, {1e-7, 4e-7, 8e-7}, 1e-7).find("below the sweep"), std::string::npos);
}

TEST(ConstantCurrentVoltage, TargetNeverReachedFails)
{
    EXPECT_NE(crossing_error({0.3, 0.4, 0.5}, {1e-9, 1e-8, 1e-7}, 2e-7).find("never reaches"), std::string::npos);
}

TEST(ConstantCurrentVoltage, ZeroCurrentAtBracketingPointFails)
{
    EXPECT_NE(crossing_error({0.3, 0.4, 0.5}, {0, 0, 1e-6}, 1e-7).find("I_D is 0 A at V_GS 0.4 V"),
              std::string::npos);
}

TEST(ConstantCurrentVoltage, GarbledInputFails)
{
    EXPECT_THROW(constant_current_voltage({0.3}, {1e-9}, 1e-7), ExtractionError);
    EXPECT_THROW(constant_current_voltage({0.3, 0.4}, {1e-9}, 1e-7), ExtractionError);
    EXPECT_THROW(constant_current_voltage({0.3, 0.4}, {1e-9, 1e-6}, 0), ExtractionError);
    EXPECT_THROW(constant_current_voltage({0.3, 0.4, 0.5}, {1e-9, NAN, 1e-6}, 1e-7), ExtractionError);
}

// DIBL
TEST(DiblFit, FallingThresholdGivesPositiveDibl)
{
    std::vector<double> drain = {0.05, 0.3, 0.6, 0.9, 1.2, 1.8};
    std::vector<double> threshold;
    for (double voltage : drain)
        threshold.push_back(0.7 - 0.05 * voltage);
    auto result = dibl_fit(drain, threshold);
    EXPECT_NEAR(result.dibl, 0.05, exact);
    EXPECT_NEAR(result.fit.intercept, 0.7, exact);
    EXPECT_EQ(result.fit.points, 6u);
}

TEST(DiblFit, AgreesWithTwoPointsByHand)
{
    std::vector<double> drain = {0.05, 0.3, 0.6, 0.9, 1.2, 1.8};
    std::vector<double> threshold, doubled, swapped;
    for (double voltage : drain) {
        threshold.push_back(0.7 - 0.05 * voltage);
        doubled.push_back(0.7 - 0.10 * voltage);
        swapped.push_back(0.7 + 0.05 * voltage);
    }

    // (0.64 - 0.6925) / (1.2 - 0.05)
    double hand = -(threshold[4] - threshold[0]) / (drain[4] - drain[0]);
    EXPECT_NEAR(hand, 0.05, exact);
    EXPECT_NEAR(dibl_fit(drain, threshold).dibl, hand, exact);
    EXPECT_GT(std::fabs(dibl_fit(drain, doubled).dibl - hand), 0.01);
    EXPECT_GT(std::fabs(dibl_fit(drain, swapped).dibl - hand), 0.01);
}

TEST(DiblFit, TooFewPointsFails)
{
    EXPECT_THROW(dibl_fit({0.1, 1.8}, {0.7, 0.6}), ExtractionError);
}

TEST(MovedThreshold, ByHand)
{
    // 0.736 - 0.1 (0.85 - 0.1)
    EXPECT_NEAR(moved_threshold(0.736, 0.1, 0.1, 0.85), 0.661, exact);
    EXPECT_THROW(moved_threshold(0.736, NAN, 0.1, 0.85), ExtractionError);
}

// bin edge
TEST(EdgeThreshold, SlopeWithoutStepGivesNoJump)
{
    // V_TH rises 0.2 mV per nm of L through an edge at 150 nm
    auto line = [](double length) { return 0.45 + 0.2e-3 * length; };
    double lower = edge_threshold({1, line(149)}, {5, line(145)});
    double upper = edge_threshold({1, line(151)}, {5, line(155)});
    EXPECT_NEAR(lower, line(150), exact);
    EXPECT_NEAR(upper, line(150), exact);
    EXPECT_FALSE(bin_jump_mv(lower, upper));
}

TEST(BinJump, JustUnderTheLimitInEitherOrder)
{
    EXPECT_FALSE(bin_jump_mv(0.5, 0.50099));
    EXPECT_FALSE(bin_jump_mv(0.50099, 0.5));
}

TEST(BinJump, JustPastTheLimitInEitherOrder)
{
    auto rising = bin_jump_mv(0.5, 0.50101);
    ASSERT_TRUE(rising);
    EXPECT_NEAR(*rising, 1.01, 1e-9);

    auto falling = bin_jump_mv(0.50101, 0.5);
    ASSERT_TRUE(falling);
    EXPECT_NEAR(*falling, -1.01, 1e-9);
}

TEST(BinJump, StepOfExactlyTheLimitIsAFinding)
{
    auto step = bin_jump_mv(0.5, 0.501);
    ASSERT_TRUE(step);
    EXPECT_NEAR(*step, 1.0, 1e-9);
}

TEST(EdgeThreshold, EqualOrNonPositiveDistancesFail)
{
    EXPECT_THROW(edge_threshold({1, 0.50}, {1, 0.51}), ExtractionError);
    EXPECT_THROW(edge_threshold({0, 0.50}, {5, 0.51}), ExtractionError);
    EXPECT_THROW(edge_threshold({-1, 0.50}, {5, 0.51}), ExtractionError);
}

TEST(EdgeThreshold, ValueThatIsNotFiniteFails)
{
    EXPECT_THROW(edge_threshold({1, NAN}, {5, 0.51}), ExtractionError);
    EXPECT_THROW(bin_jump_mv(NAN, 0.5), std::invalid_argument);
    EXPECT_THROW(bin_jump_mv(0.5, INFINITY), std::invalid_argument);
}

// interpolation
TEST(InterpolateLinear, OffTheGridAndInTheLastInterval)
{
    std::vector<double> x = {0.0, 0.005, 0.010, 0.015};
    std::vector<double> y = {0.70, 0.72, 0.71, 0.75};
    EXPECT_NEAR(interpolate_linear(x, y, 0.0065), 0.72 - 0.3 * 0.01, 1e-12);
    EXPECT_NEAR(interpolate_linear(x, y, 0.0135), 0.71 + 0.7 * 0.04, 1e-12);
    EXPECT_DOUBLE_EQ(interpolate_linear(x, y, 0.015), 0.75);
}

TEST(InterpolateLinear, OutsideOrGarbledFails)
{
    std::vector<double> x = {0.0, 0.005, 0.010};
    std::vector<double> y = {0.70, 0.72, 0.71};
    EXPECT_THROW(interpolate_linear(x, y, -0.001), ExtractionError);
    EXPECT_THROW(interpolate_linear(x, y, 0.0101), ExtractionError);
    EXPECT_THROW(interpolate_linear(x, {0.7}, 0.001), ExtractionError);
    EXPECT_THROW(interpolate_linear({0.0, 0.0, 0.01}, y, 0.005), ExtractionError);
}

}
}
