#include "extract/linear_regression.h"
#include "extract/maximum_gm.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>

namespace uvt {
namespace {

constexpr double pi = 3.14159265358979323846;

std::string regression_error(const std::vector<double>& gate, const std::vector<double>& current,
                             const std::vector<double>& vth)
{
    try {
        linear_regression(gate, current, vth);
    } catch (const ExtractionError& error) {
        return error.what();
    }
    ADD_FAILURE() << "linear_regression returned without an ExtractionError";
    return {};
}

std::string maximum_error(const TransferCurve& curve, double drain_voltage)
{
    try {
        maximum_gm(curve, drain_voltage);
    } catch (const ExtractionError& error) {
        return error.what();
    }
    ADD_FAILURE() << "maximum_gm returned without an ExtractionError";
    return {};
}

// gm is a gaussian of height peak and width spread centred at centre, and I_D its integral from minus infinity
struct GaussianGm {
    double peak = 2e-4;
    double centre = 0.6123;
    double spread = 0.3;

    double gm(double voltage) const { return peak * std::exp(-std::pow((voltage - centre) / spread, 2)); }
    double current(double voltage) const
    {
        return peak * spread * std::sqrt(pi) / 2 * (1 + std::erf((voltage - centre) / spread));
    }
    double intercept() const { return centre - spread * std::sqrt(pi) / 2; }
};

TransferCurve sampled(const GaussianGm& shape, double end, double step, double vth_offset)
{
    TransferCurve curve;
    int count = static_cast<int>(std::lround(end / step));
    for (int k = 0; k <= count; ++k) {
        double voltage = k * step;
        curve.gate_voltage.push_back(voltage);
        curve.drain_current.push_back(shape.current(voltage));
        curve.vth.push_back(vth_offset - 0.01 * voltage);
    }
    return curve;
}

// linear regression
TEST(LinearRegression, SquareLawGivesItsThreshold)
{
    std::vector<double> gate, current, vth;
    for (int k = 0; k < regression_points; ++k) {
        double voltage = 0.6 + 0.15 * k / (regression_points - 1);
        gate.push_back(voltage);
        current.push_back(2.5e-4 * (voltage - 0.45) * (voltage - 0.45));
        vth.push_back(0.47 - 0.02 * voltage);
    }
    auto result = linear_regression(gate, current, vth);
    EXPECT_NEAR(result.threshold, 0.45, 1e-12);
    EXPECT_NEAR(result.slope, std::sqrt(2.5e-4), 1e-12);
    EXPECT_EQ(result.points, regression_points);
    EXPECT_NEAR(result.mean_vth, 0.47 - 0.01 * (0.6 + 0.75), 1e-12);
    EXPECT_NEAR(result.error, result.threshold - result.mean_vth, 1e-15);
}

TEST(LinearRegression, ThreePointsByHand)
{
    // sqrt(I_D) 0.10, 0.21, 0.29 at 1.0, 1.1, 1.2 V: slope 0.019/0.02 = 0.95, intercept 0.2 - 0.95 * 1.1 = -0.845
    auto result = linear_regression({1.0, 1.1, 1.2}, {0.01, 0.0441, 0.0841}, {0.5, 0.6, 0.7});
    EXPECT_NEAR(result.slope, 0.95, 1e-12);
    EXPECT_NEAR(result.intercept, -0.845, 1e-12);
    EXPECT_NEAR(result.threshold, 0.845 / 0.95, 1e-12);
    EXPECT_NEAR(result.mean_vth, 0.6, 1e-12);
    EXPECT_NEAR(result.error, 0.845 / 0.95 - 0.6, 1e-12);
}

TEST(LinearRegression, ReferenceTakesLowestAndHighestInEitherOrder)
{
    auto rising = linear_regression({1.0, 1.1, 1.2}, {0.01, 0.0441, 0.0841}, {0.5, 0.6, 0.8});
    auto falling = linear_regression({1.2, 1.1, 1.0}, {0.0841, 0.0441, 0.01}, {0.8, 0.6, 0.5});
    EXPECT_NEAR(rising.mean_vth, 0.65, 1e-12);
    EXPECT_NEAR(falling.mean_vth, 0.65, 1e-12);
    EXPECT_NEAR(falling.threshold, rising.threshold, 1e-12);
    EXPECT_DOUBLE_EQ(falling.low_gate_voltage, 1.0);
    EXPECT_DOUBLE_EQ(falling.high_gate_voltage, 1.2);
}

TEST(LinearRegression, MissingOrGarbledInputFails)
{
    EXPECT_NE(regression_error({1.0, 1.1}, {0.01, 0.04}, {0.5, 0.5}).find("at least three"), std::string::npos);
    EXPECT_NE(regression_error({1.0, 1.1, 1.2}, {0.01, 0.04}, {0.5, 0.5, 0.5}).find("2 I_D"), std::string::npos);
    EXPECT_NE(regression_error({1.0, 1.1, 1.2}, {0.01, 0.0, 0.08}, {0.5, 0.5, 0.5}).find("point 2"),
              std::string::npos);
    EXPECT_NE(regression_error({1.0, 1.1, 1.2}, {0.01, 0.04, 0.08}, {0.5, NAN, 0.5}).find("point 2"),
              std::string::npos);
    EXPECT_NE(regression_error({1.0, 1.1, 1.2}, {0.04, 0.04, 0.04}, {0.5, 0.5, 0.5}).find("does not rise"),
              std::string::npos);
    EXPECT_NE(regression_error({1.1, 1.1, 1.1}, {0.01, 0.04, 0.08}, {0.5, 0.5, 0.5}).find("does not rise"),
              std::string::npos);
}

// derivative
TEST(CentralDerivative, ExactForQuadraticWithUnequalSteps)
{
    std::vector<double> x = {0.0, 0.1, 0.25, 0.3, 0.5, 0.53};
    std::vector<double> y;
    for (double value : x)
        y.push_back(3 * value * value - 2 * value + 1);
    auto slope = central_derivative(x, y);
    ASSERT_EQ(slope.size(), x.size());
    EXPECT_TRUE(std::isnan(slope.front()));
    EXPECT_TRUE(std::isnan(slope.back()));
    for (std::size_t k = 1; k + 1 < x.size(); ++k)
        EXPECT_NEAR(slope[k], 6 * x[k] - 2, 1e-12) << "at " << x[k];
}

TEST(CentralDerivative, FollowsAnalyticGmOffTheGrid)
{
    GaussianGm shape;
    std::vector<double> x, y;
    for (double voltage = 0.0013; voltage < 1.2; voltage += 0.005) {
        x.push_back(voltage);
        y.push_back(shape.current(voltage));
    }
    auto slope = central_derivative(x, y);
    for (std::size_t k = 1; k + 1 < x.size(); ++k)
        EXPECT_NEAR(slope[k], shape.gm(x[k]), 2e-4 * shape.peak) << "at " << x[k];
}

TEST(CentralDerivative, FallingOrRepeatedStepFails)
{
    EXPECT_THROW(central_derivative({0.0, 0.1, 0.1, 0.2}, {0, 1, 2, 3}), ExtractionError);
    EXPECT_THROW(central_derivative({0.0, 0.2, 0.1, 0.3}, {0, 1, 2, 3}), ExtractionError);
    EXPECT_THROW(central_derivative({0.0, 0.1, 0.2}, {0, 1}), ExtractionError);
}

// maximum gm
TEST(MaximumGm, TangentOfAnalyticCurveWithPeakOffTheGrid)
{
    GaussianGm shape;
    auto result = maximum_gm(sampled(shape, 1.8, 0.005, 0.52), 0.1);
    EXPECT_NEAR(result.gate_voltage, shape.centre, 1e-4);
    EXPECT_NEAR(result.transconductance, shape.peak, 1e-4 * shape.peak);
    EXPECT_NEAR(result.current, shape.current(shape.centre), 1e-6 * shape.current(shape.centre));
    EXPECT_NEAR(result.intercept, shape.intercept(), 5e-5);
    EXPECT_NEAR(result.threshold, shape.intercept() - 0.05, 5e-5);
    EXPECT_NEAR(result.vth, 0.52 - 0.01 * result.gate_voltage, 1e-9);
    EXPECT_NEAR(result.error, result.threshold - result.vth, 1e-15);
    EXPECT_DOUBLE_EQ(result.drain_voltage, 0.1);
}

TEST(MaximumGm, HalfTheDrainVoltageIsSubtracted)
{
    GaussianGm shape;
    auto curve = sampled(shape, 1.8, 0.005, 0.52);
    auto at_100 = maximum_gm(curve, 0.1);
    auto at_50 = maximum_gm(curve, 0.05);
    EXPECT_NEAR(at_100.intercept, at_50.intercept, 1e-15);
    EXPECT_NEAR(at_50.threshold - at_100.threshold, 0.025, 1e-12);
}

TEST(MaximumGm, PeakInTheLastIntervalThatCanHoldOne)
{
    GaussianGm shape;
    shape.centre = 0.9878;
    shape.spread = 0.2;
    auto result = maximum_gm(sampled(shape, 1.0, 0.005, 0.52), 0.1);
    EXPECT_NEAR(result.gate_voltage, shape.centre, 2e-4);
    EXPECT_NEAR(result.intercept, shape.intercept(), 1e-4);
    EXPECT_NEAR(result.vth, 0.52 - 0.01 * result.gate_voltage, 1e-9);
}

TEST(MaximumGm, PeakAtEitherEndFails)
{
    TransferCurve rising, falling;
    for (int k = 0; k <= 100; ++k) {
        double voltage = 0.01 * k;
        for (TransferCurve* curve : {&rising, &falling}) {
            curve->gate_voltage.push_back(voltage);
            curve->vth.push_back(0.4);
        }
        rising.drain_current.push_back(voltage * voltage * voltage);
        falling.drain_current.push_back(1 - std::exp(-voltage));
    }
    EXPECT_NE(maximum_error(rising, 0.1).find("end of the sweep"), std::string::npos);
    EXPECT_NE(maximum_error(falling, 0.1).find("start of the sweep"), std::string::npos);
}

TEST(MaximumGm, MissingOrGarbledInputFails)
{
    GaussianGm shape;
    auto good = sampled(shape, 1.8, 0.005, 0.52);

    auto short_curve = good;
    short_curve.gate_voltage.resize(4);
    short_curve.drain_current.resize(4);
    short_curve.vth.resize(4);
    EXPECT_NE(maximum_error(short_curve, 0.1).find("at least five"), std::string::npos);

    auto uneven = good;
    uneven.vth.pop_back();
    EXPECT_NE(maximum_error(uneven, 0.1).find("vth values"), std::string::npos);

    auto not_finite = good;
    not_finite.drain_current[40] = NAN;
    EXPECT_NE(maximum_error(not_finite, 0.1).find("point 41"), std::string::npos);

    auto repeated = good;
    repeated.gate_voltage[30] = repeated.gate_voltage[29];
    EXPECT_NE(maximum_error(repeated, 0.1).find("does not rise"), std::string::npos);

    EXPECT_NE(maximum_error(good, 0.0).find("V_DS"), std::string::npos);
}

}
}
