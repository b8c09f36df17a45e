#include "trend/model_error.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <string>

namespace uvt {
namespace {

constexpr double exact = 1e-12;

// level-1 saturation current k (1 + l1 V_DS) on a 5 mV grid from 0.5 to 1.8 V
struct LevelOneOutput {
    double scale = 3e-4;
    double modulation = 0.08;
    std::vector<double> drain_voltage;
    std::vector<double> drain_current;

    LevelOneOutput()
    {
        for (int k = 0; k <= 260; ++k) {
            double v = 0.5 + 0.005 * k;
            drain_voltage.push_back(v);
            drain_current.push_back(scale * (1 + modulation * v));
        }
    }

    double lambda(double v) const { return modulation / (1 + 2 * modulation * v); }
};

// diode current with lambda and theta at 20 points from 0.65 to 0.8 V
struct DiodeCurve {
    std::vector<double> gate_voltage;
    std::vector<double> drain_current;

    DiodeCurve(double theta, double threshold, double beta, double lambda)
    {
        for (int k = 0; k < 20; ++k) {
            double v = 0.65 + 0.15 * k / 19;
            double excess = v - threshold;
            gate_voltage.push_back(v);
            drain_current.push_back(0.5 * beta * excess * excess / (1 + theta * excess) / (1 - lambda * v));
        }
    }
};

std::string lambda_error(const std::vector<double>& drain, const std::vector<double>& current, double at)
{
    try {
        output_lambda(drain, current, at);
    } catch (const ExtractionError& error) {
        return error.what();
    }
    ADD_FAILURE() << "output_lambda returned without an ExtractionError";
    return {};
}

void expect_recovered(double theta)
{
    DiodeCurve curve(theta, 0.5, 2e-3, 0.05);
    auto fit = fit_theta(curve.gate_voltage, curve.drain_current, 0.05);
    EXPECT_NEAR(fit.theta, theta, 1e-6 * std::max(std::fabs(theta), 1.0)) << "theta " << theta;
    EXPECT_NEAR(fit.threshold, 0.5, 1e-6 * 0.5) << "theta " << theta;
    EXPECT_NEAR(fit.beta, 2e-3, 1e-6 * 2e-3) << "theta " << theta;
    EXPECT_LT(fit.worst_relative_error, 1e-9);
    EXPECT_EQ(fit.points, 20u);
}

// output conductance
TEST(OutputLambda, LevelOneOffTheGrid)
{
    LevelOneOutput output;
    auto result = output_lambda(output.drain_voltage, output.drain_current, 1.2013);
    EXPECT_NEAR(result.conductance, output.scale * output.modulation, 1e-12);
    EXPECT_NEAR(result.current, output.scale * (1 + output.modulation * 1.2013), 1e-15);
    EXPECT_NEAR(result.lambda, output.lambda(1.2013), 1e-9);
    EXPECT_DOUBLE_EQ(result.drain_voltage, 1.2013);
}

TEST(OutputLambda, LevelOneInTheLastInteriorInterval)
{
    LevelOneOutput output;
    double at = output.drain_voltage[output.drain_voltage.size() - 2] - 0.0021;
    EXPECT_NEAR(output_lambda(output.drain_voltage, output.drain_current, at).lambda, output.lambda(at), 1e-9);
}

TEST(OutputLambda, OutsideTheInteriorFails)
{
    LevelOneOutput output;
    EXPECT_NE(lambda_error(output.drain_voltage, output.drain_current, 0.5).find("outside the interior"),
              std::string::npos);
    EXPECT_NE(lambda_error(output.drain_voltage, output.drain_current, 1.798).find("outside the interior"),
              std::string::npos);
}

TEST(OutputLambda, CurrentNotPositiveFails)
{
    EXPECT_NE(lambda_error({0.1, 0.2, 0.3, 0.4}, {-1e-6, -1e-6, -1e-6, -1e-6}, 0.25).find("not positive"),
              std::string::npos);
}

TEST(OutputLambda, GarbledInputFails)
{
    EXPECT_THROW(output_lambda({0.1, 0.2}, {1e-4, 1e-4}, 0.15), ExtractionError);
    EXPECT_THROW(output_lambda({0.1, 0.2, 0.3}, {1e-4, 1e-4}, 0.2), ExtractionError);
    EXPECT_THROW(output_lambda({0.1, 0.2, 0.3}, {1e-4, NAN, 1e-4}, 0.2), ExtractionError);
}

// theta
TEST(FitTheta, RecoversPositiveTheta)
{
    expect_recovered(0.2);
}

TEST(FitTheta, RecoversZeroTheta)
{
    expect_recovered(0);
}

TEST(FitTheta, RecoversNegativeTheta)
{
    expect_recovered(-0.05);
}

TEST(FitTheta, TooFewPointsFails)
{
    DiodeCurve curve(0.2, 0.5, 2e-3, 0.05);
    std::vector<double> gate(curve.gate_voltage.begin(), curve.gate_voltage.begin() + 3);
    std::vector<double> current(curve.drain_current.begin(), curve.drain_current.begin() + 3);
    EXPECT_THROW(fit_theta(gate, current, 0.05), ExtractionError);
}

TEST(FitTheta, CurrentNotPositiveFails)
{
    DiodeCurve curve(0.2, 0.5, 2e-3, 0.05);
    curve.drain_current[7] = 0;
    EXPECT_THROW(fit_theta(curve.gate_voltage, curve.drain_current, 0.05), ExtractionError);
}

TEST(FitTheta, GarbledInputFails)
{
    DiodeCurve curve(0.2, 0.5, 2e-3, 0.05);
    EXPECT_THROW(fit_theta(curve.gate_voltage, {1e-4, 2e-4}, 0.05), ExtractionError);
    EXPECT_THROW(fit_theta(curve.gate_voltage, curve.drain_current, 1.3), ExtractionError);
    curve.gate_voltage[4] = NAN;
    EXPECT_THROW(fit_theta(curve.gate_voltage, curve.drain_current, 0.05), ExtractionError);
}

// model-error term
TEST(ModelErrorTerm, ByHand)
{
    // 1/4 (0.1 - 0.02) 0.4^2 = 3.2 mV
    EXPECT_NEAR(model_error_term(0.1, 0.02, 0.4), 3.2e-3, exact);
}

TEST(ModelErrorTerm, SignFlipsWithLambdaAndThetaSwapped)
{
    EXPECT_NEAR(model_error_term(0.02, 0.1, 0.4), -3.2e-3, exact);
}

}
}
