#include "extract/two_current.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>

namespace uvt {
namespace {

constexpr double exact = 1e-12;

// square law, with vth falling 20 mV per volt of V_GS so that no two points share a vth
TransferCurve square_law(int last_step)
{
    TransferCurve curve;
    for (int step = 0; step <= last_step; ++step) {
        const double gate = 0.1 * step;
        const double vth = 0.45 - 0.02 * gate;
        const double excess = gate - vth;
        curve.gate_voltage.push_back(gate);
        curve.vth.push_back(vth);
        curve.drain_current.push_back(excess > 0 ? 1e-4 * excess * excess : 1e-12);
    }
    return curve;
}

std::string bias_error(const TransferCurve& curve, double excess_target, double ratio)
{
    try {
        choose_bias(curve, excess_target, ratio);
    } catch (const ExtractionError& error) {
        return error.what();
    }
    ADD_FAILURE() << "choose_bias returned without an ExtractionError";
    return {};
}

std::string landing_error(double high_gate_voltage)
{
    try {
        two_current(BiasChoice{0.800, 9e-6, 2.25e-6}, 4.0, 0.650, 0.490, high_gate_voltage, 0.470);
    } catch (const ExtractionError& error) {
        return error.what();
    }
    return {};
}

// threshold formula
TEST(TwoCurrentThreshold, RatioFourByHand)
{
    EXPECT_NEAR(two_current_threshold(0.65, 0.80, 4.0), 0.50, exact);
}

TEST(TwoCurrentThreshold, RatioNineByHand)
{
    EXPECT_NEAR(two_current_threshold(0.62, 0.98, 9.0), 0.44, exact);
    EXPECT_NEAR(two_current_threshold(0.70, 1.10, 9.0), 0.50, exact);
}

TEST(TwoCurrentThreshold, SwappedGateVoltagesAreCaught)
{
    const double right = two_current_threshold(0.65, 0.80, 4.0);
    const double swapped = two_current_threshold(0.80, 0.65, 4.0);
    EXPECT_NEAR(swapped, 0.95, exact);
    EXPECT_GT(std::fabs(swapped - right), 1e6 * exact);
}

// bias choice
TEST(ChooseBias, InterpolatesOffGridInLastInterval)
{
    const auto bias = choose_bias(square_law(8), 0.300, 4.0);

    const double fraction = (0.300 - 0.264) / (0.366 - 0.264);
    EXPECT_NEAR(bias.target_gate_voltage, 0.7 + 0.1 * fraction, 1e-9);

    const double below = 1e-4 * 0.264 * 0.264;
    const double above = 1e-4 * 0.366 * 0.366;
    const double geometric = below * std::pow(above / below, fraction);
    const double linear = below + fraction * (above - below);
    const double tolerance = 1e-9 * geometric;
    EXPECT_NEAR(bias.high_current, geometric, tolerance);
    EXPECT_NEAR(bias.low_current, geometric / 4.0, tolerance / 4.0);
    EXPECT_GT(std::fabs(linear - geometric), 1e6 * tolerance);
}

TEST(ChooseBias, RejectsSweepThatNeverReachesTarget)
{
    const auto message = bias_error(square_law(6), 0.300, 4.0);
    EXPECT_NE(message.find("never reaches 0.3 V"), std::string::npos) << message;
}

TEST(ChooseBias, RejectsNonPositiveCurrentAtCrossing)
{
    auto curve = square_law(8);
    curve.drain_current[8] = 0.0;
    EXPECT_NE(bias_error(curve, 0.300, 4.0).find("not positive"), std::string::npos);

    curve = square_law(8);
    curve.drain_current[7] = -1e-9;
    EXPECT_NE(bias_error(curve, 0.300, 4.0).find("not positive"), std::string::npos);
}

TEST(ChooseBias, RejectsMismatchedLengths)
{
    auto curve = square_law(8);
    curve.vth.pop_back();
    EXPECT_NE(bias_error(curve, 0.300, 4.0).find("9 V_GS, 9 I_D and 8 vth"), std::string::npos);

    curve = square_law(8);
    curve.drain_current.pop_back();
    EXPECT_NE(bias_error(curve, 0.300, 4.0).find("9 V_GS, 8 I_D and 9 vth"), std::string::npos);
}

TEST(ChooseBias, RejectsRatioNotAboveOne)
{
    EXPECT_NE(bias_error(square_law(8), 0.300, 1.0).find("ratio"), std::string::npos);
    EXPECT_NE(bias_error(square_law(8), 0.300, 0.5).find("ratio"), std::string::npos);
}

// landing limit
struct Landing {
    double gate_voltage;
    bool accepted;
};

const Landing landings[] = {
    {0.80499, true}, {0.80500, true}, {0.80501, false},
    {0.79501, true}, {0.79500, true}, {0.79499, false},
};

TEST(Landing, LandedHoldsFiveMillivoltsEitherSide)
{
    for (const auto& landing : landings)
        EXPECT_EQ(landed(landing.gate_voltage, 0.800), landing.accepted) << "V_GS2 " << landing.gate_voltage;
}

TEST(Landing, TwoCurrentHoldsFiveMillivoltsEitherSide)
{
    for (const auto& landing : landings) {
        const auto message = landing_error(landing.gate_voltage);
        if (landing.accepted) {
            EXPECT_EQ(message, "") << "V_GS2 " << landing.gate_voltage;
        } else {
            EXPECT_NE(message.find("V_GS2 landed"), std::string::npos) << message;
            EXPECT_NE(message.find("5.01 mV"), std::string::npos) << message;
            EXPECT_NE(message.find("(the specification's limit 5 mV)"), std::string::npos) << message;
        }
    }
}

// recorded result
TEST(TwoCurrent, RecordsExcessMeanAndError)
{
    const auto result = two_current(BiasChoice{0.800, 9e-6, 2.25e-6}, 4.0, 0.650, 0.490, 0.802, 0.470);

    EXPECT_DOUBLE_EQ(result.ratio, 4.0);
    EXPECT_DOUBLE_EQ(result.high_current, 9e-6);
    EXPECT_DOUBLE_EQ(result.low_current, 2.25e-6);
    EXPECT_DOUBLE_EQ(result.target_gate_voltage, 0.800);
    EXPECT_NEAR(result.landing, 0.002, exact);
    EXPECT_NEAR(result.low_excess, 0.160, exact);
    EXPECT_NEAR(result.high_excess, 0.332, exact);
    EXPECT_NEAR(result.threshold, 0.498, exact);
    EXPECT_NEAR(result.mean_vth, 0.480, exact);
    EXPECT_NEAR(result.error, 0.018, exact);
}

}
}
