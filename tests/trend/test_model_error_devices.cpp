#include "kit/kit.h"
#include "trend/trend.h"
#include "spice/worker.h"
#include "worker_run.h"

#include <gtest/gtest.h>

#include <cmath>

namespace {

// lambda and theta of the cards in tests/cases/model_terms/models.sp
constexpr double card_lambda = 0.05;
constexpr double card_theta = 0.2;

std::vector<uvt::ResultRow> run_cards()
{
    return worker_rows("model_terms/model_terms.toml", "typical");
}

}

TEST(ModelErrorDevices, LambdaOfALevelOneCard)
{
    bool seen = false;
    for (const auto& row : run_cards()) {
        ASSERT_TRUE(row.ok) << row.reason;
        if (row.device_class != "lambda_nmos")
            continue;
        seen = true;

        // level 1 gives I_D = I_0 (1 + LAMBDA V_DS), so g/(I + g V) = LAMBDA/(1 + 2 LAMBDA V)
        double at = row.two_current.high_gate_voltage;
        EXPECT_NEAR(row.trends.lambda, card_lambda / (1 + 2 * card_lambda * at), 1e-4)
            << "W=" << row.width << " L=" << row.length;
        EXPECT_NEAR(row.trends.theta, 0.0, 2e-3) << "W=" << row.width << " L=" << row.length;
    }
    EXPECT_TRUE(seen);
}

TEST(ModelErrorDevices, ThetaOfALevelThreeCard)
{
    bool seen = false;
    for (const auto& row : run_cards()) {
        ASSERT_TRUE(row.ok) << row.reason;
        if (row.device_class != "theta_nmos")
            continue;
        seen = true;
        EXPECT_NEAR(row.trends.theta, card_theta, 2e-3) << "W=" << row.width << " L=" << row.length;
        EXPECT_NEAR(row.trends.lambda, 0.0, 1e-4) << "W=" << row.width << " L=" << row.length;
        EXPECT_NEAR(row.trends.theta_threshold, 0.5, 1e-3);
    }
    EXPECT_TRUE(seen);
}

// Equation (6) is first order in lambda and theta, so against the measured
// two-current error it holds to a few percent here, which still tells a
// factor of 2 or a swapped sign.
TEST(ModelErrorDevices, TermMatchesTheMeasuredTwoCurrentError)
{
    for (const auto& row : run_cards()) {
        ASSERT_TRUE(row.ok) << row.reason;
        double term = row.trends.model_error;
        double measured = row.two_current.error;
        EXPECT_GT(std::fabs(measured), 1e-3) << row.device_class;
        EXPECT_NEAR(term / measured, 1.0, 0.1)
            << row.device_class << " W=" << row.width << " L=" << row.length << ": term " << term * 1e3
            << " mV, measured " << measured * 1e3 << " mV";
    }
}

// The theta card saturates below 50 mV at the DIBL current, so its
// constant-current V_TH is the same at every V_DS. Neither card has GAMMA.
TEST(ModelErrorDevices, NoDiblAndNoBodyTerm)
{
    for (const auto& row : run_cards()) {
        ASSERT_TRUE(row.ok) << row.reason;
        if (row.device_class == "body_nmos")
            continue;
        if (row.device_class == "theta_nmos") {
            EXPECT_NEAR(row.trends.dibl, 0.0, 1e-6) << "W=" << row.width << " L=" << row.length;
        }
        EXPECT_NEAR(row.trends.body, 0.0, 1e-6) << row.device_class;
    }
}

// The lambda card saturates at the DIBL current, where V_GS = VTO + sqrt(2 I/(K (1 + LAMBDA V_DS))),
// so its DIBL is read by hand from the first and the last drain voltage.
TEST(ModelErrorDevices, DiblOfTheLambdaCardByHand)
{
    const double first = uvt::dibl_first_drain_voltage;
    const double last = 1.8;
    bool seen = false;
    for (const auto& row : run_cards()) {
        ASSERT_TRUE(row.ok) << row.reason;
        if (row.device_class != "lambda_nmos")
            continue;
        seen = true;
        double transconductance = 100e-6 * row.width / row.length;
        double current = uvt::dibl_current_per_square * row.width / row.length;
        auto gate = [&](double drain) { return 0.5 + std::sqrt(2 * current / (transconductance * (1 + card_lambda * drain))); };
        double by_hand = -(gate(last) - gate(first)) / (last - first);
        EXPECT_NEAR(row.trends.dibl / by_hand, 1.0, 0.05) << "W=" << row.width << " L=" << row.length;
    }
    EXPECT_TRUE(seen);
}

// Level 3 gives von = VTO + GAMMA (sqrt(PHI + V_SB) - sqrt(PHI)). The least
// squares slope over the evenly spaced V_SB of 0, 0.54 and 1.08 V is the
// slope from the first to the last. The maximum-gm slope sits 1% below it here.
TEST(ModelErrorDevices, BodyTermOfALevelThreeCardByHand)
{
    const double gamma = 0.5, phi = 0.7;
    auto shift = [&](double body) { return gamma * (std::sqrt(phi + body) - std::sqrt(phi)); };
    double by_hand = (shift(1.08) - shift(0)) / 1.08;
    bool seen = false;
    for (const auto& row : run_cards()) {
        ASSERT_TRUE(row.ok) << row.reason;
        if (row.device_class != "body_nmos")
            continue;
        seen = true;
        EXPECT_NEAR(row.trends.body_vth, by_hand, 1e-4) << "W=" << row.width << " L=" << row.length;
        EXPECT_NEAR(row.trends.body / by_hand, 1.0, 0.02) << "W=" << row.width << " L=" << row.length;
    }
    EXPECT_TRUE(seen);
}
