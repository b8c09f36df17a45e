#include "card/level3.h"
#include "error.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>

using namespace uvt;

namespace {

Level3Card card(Polarity polarity)
{
    Level3Card result;
    result.name = "hand";
    result.polarity = polarity;
    result.tox = 4.148e-9;
    result.tnom = 25;
    result.values = {0.7, 1e-4, 0.1, 0.05, 0.5, 1e-7, 0.5, 1e5, 0.2, 1e11, 1e-8, 2e-8};
    return result;
}

}

// the review's case: GAMMA 0.5 and TOX 4.148 nm give 5.2193e23 m^-3, which ngspice takes as 5.2193e17 cm^-3
TEST(Level3Card, SubstrateDopingInPerCubicCentimetre)
{
    EXPECT_NEAR(substrate_doping(0.5, 4.148e-9) / 5.2193e17, 1.0, 2e-4);
    EXPECT_NEAR(substrate_doping(1.0, 4.148e-9) / substrate_doping(0.5, 4.148e-9), 4.0, 1e-12);
}

TEST(Level3Card, TextHoldsEveryParameterOnItsOwnLine)
{
    auto text = card_text(card(Polarity::n), "hand card");
    EXPECT_EQ(text.rfind("* hand card\n* PHI follows from NSUB\n.model hand nmos level=3\n", 0), 0u) << text;
    for (const char* name : card_parameter_names)
        EXPECT_NE(text.find(std::string("\n+ ") + name + "="), std::string::npos) << name;
    EXPECT_NE(text.find("\n+ vto=0.7\n"), std::string::npos) << text;
    EXPECT_NE(text.find("\n+ tox=4.148e-09\n"), std::string::npos) << text;
    EXPECT_NE(text.find("\n+ tnom=25\n"), std::string::npos) << text;
    EXPECT_NE(text.find("\n+ nsub=5.219"), std::string::npos) << text;
}

TEST(Level3Card, PChannelThresholdIsWrittenNegative)
{
    auto text = card_text(card(Polarity::p), "p card");
    EXPECT_NE(text.find(".model hand pmos level=3\n"), std::string::npos) << text;
    EXPECT_NE(text.find("\n+ vto=-0.7\n"), std::string::npos) << text;
    EXPECT_EQ(altermod_lines(card(Polarity::p)).front(), "altermod hand vto = -0.7");
}

TEST(Level3Card, AltermodSendsOneParameterALine)
{
    auto lines = altermod_lines(card(Polarity::n));
    ASSERT_EQ(lines.size(), card_parameter_count + 1);
    for (std::size_t k = 0; k < card_parameter_count; ++k)
        EXPECT_EQ(lines[k].rfind(std::string("altermod hand ") + card_parameter_names[k] + " = ", 0), 0u) << lines[k];
    EXPECT_EQ(lines.back().rfind("altermod hand nsub = 5.219", 0), 0u) << lines.back();
}

TEST(Level3Card, NonFiniteValueOrThicknessIsRefused)
{
    auto bad = card(Polarity::n);
    bad.values[KAPPA] = std::numeric_limits<double>::quiet_NaN();
    try {
        card_text(bad, "bad");
        ADD_FAILURE() << "a NaN kappa was written";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("kappa"), std::string::npos) << error.what();
    }
    EXPECT_THROW(substrate_doping(0.5, 0), InputError);
    EXPECT_THROW(substrate_doping(0.5, -1e-9), InputError);
}
