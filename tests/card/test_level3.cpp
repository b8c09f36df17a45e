#include "card/level3.h"
#include "error.h"
#include "input_error.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <limits>
#include <string>
#include <vector>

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
    result.capacitance_fitted = true;
    result.capacitance = {2e-10, 2.5e-10, 1e-10, 1e-3, 0.4, 0.8, 2e-10, 0.3};
    return result;
}

const std::filesystem::path card_file = "cards/hand.lib";

// the text up to and including its first LINES lines
std::string first_lines(const std::string& text, std::size_t lines)
{
    std::size_t end = 0;
    for (std::size_t k = 0; k < lines; ++k)
        end = text.find('\n', end) + 1;
    return text.substr(0, end);
}

std::string card_file_error(const std::string& text)
{
    return input_error_of([&] { check_card_text(text, card_file, Polarity::n); }, "a damaged card file");
}

void expect_mentions(const std::string& message, const std::string& words)
{
    EXPECT_NE(message.find(words), std::string::npos) << "message: " << message << "\nexpected to mention: " << words;
}

}

// GAMMA 0.5 and TOX 4.148 nm give 5.2193e23 m^-3, which ngspice takes as 5.2193e17 cm^-3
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

// card files
TEST(CardFile, ParametersFollowTheWriter)
{
    const auto text = card_text(card(Polarity::n), "hand card");
    std::vector<std::string> written;
    for (std::size_t at = text.find("\n+ "); at != std::string::npos; at = text.find("\n+ ", at + 1))
        written.push_back(text.substr(at + 3, text.find('=', at) - at - 3));
    EXPECT_EQ(written, card_file_parameters());
    ASSERT_EQ(card_file_parameters().size(), card_parameter_count + 3 + capacitance_parameter_count);
    for (std::size_t k = 0; k < card_parameter_count; ++k)
        EXPECT_EQ(card_file_parameters()[k], card_parameter_names[k]);
    for (std::size_t k = 0; k < capacitance_parameter_count; ++k)
        EXPECT_EQ(card_file_parameters()[card_parameter_count + 3 + k], capacitance_parameter_names[k]);
}

// the capacitance terms come back from the file as they were written
TEST(CardFile, CapacitanceTermsComeBackFromTheFile)
{
    const Level3Card written = card(Polarity::p);
    const auto text = card_text(written, "hand card");
    EXPECT_NO_THROW(check_card_text(text, card_file, Polarity::p));
    for (std::size_t k = 0; k < capacitance_parameter_count; ++k) {
        const std::string start = std::string("\n+ ") + capacitance_parameter_names[k] + "=";
        const auto at = text.find(start);
        ASSERT_NE(at, std::string::npos) << start;
        const double value = std::stod(text.substr(at + start.size(), text.find('\n', at + 1) - at - start.size()));
        EXPECT_EQ(value, written.capacitance[k]) << capacitance_parameter_names[k];
    }
}

// a card whose capacitance terms are not fitted, as the I-V fit's circuit runs it, is no card file
TEST(CardFile, CardWithoutCapacitanceTermsFails)
{
    Level3Card unfitted = card(Polarity::n);
    unfitted.capacitance_fitted = false;
    expect_mentions(card_file_error(card_text(unfitted, "I-V card")),
                    "the card file " + card_file.string() + " ends after line 18, and cgso to mjsw are missing");
}

TEST(CardFile, CardWithoutCgdoFails)
{
    const auto text = card_text(card(Polarity::n), "hand card");
    const auto at = text.find("+ cgdo=");
    const auto without = text.substr(0, at) + text.substr(text.find('\n', at) + 1);
    expect_message_at(card_file_error(without), card_file, 20, "the card lacks cgdo where the line '+ cgbo=1e-10' stands");
}

TEST(Level3Card, NegativeCapacitanceTermIsRefused)
{
    Level3Card bad = card(Polarity::n);
    bad.capacitance[CJ] = -1e-3;
    expect_mentions(input_error_of([&] { card_text(bad, "bad"); }, "a negative CJ"), "cj = -0.001");
}

TEST(CardFile, WholeCardOfTheRecordedPolarityPasses)
{
    EXPECT_NO_THROW(check_card_text(card_text(card(Polarity::n), "n card"), card_file, Polarity::n));
    EXPECT_NO_THROW(check_card_text(card_text(card(Polarity::p), "p card"), card_file, Polarity::p));
}

TEST(CardFile, ModelLineOfTheOtherPolarityNamesLine)
{
    const auto n_card = card_text(card(Polarity::n), "n card");
    expect_message_at(input_error_of([&] { check_card_text(n_card, card_file, Polarity::p); }, "an n card recorded p"),
                      card_file, 3, "the .model line '.model hand nmos level=3' is not pmos, the polarity p");
    const auto p_card = card_text(card(Polarity::p), "p card");
    expect_message_at(input_error_of([&] { check_card_text(p_card, card_file, Polarity::n); }, "a p card recorded n"),
                      card_file, 3, "the .model line '.model hand pmos level=3' is not nmos, the polarity n");
}

// The comment, the PHI note and the .model line come before the parameters.
// Every cut at a line end fails and names the first parameter missing, and
// the whole card, one line more, passes.
TEST(CardFile, CutAtEachLineEndNamesFirstMissingParameter)
{
    const auto text = card_text(card(Polarity::n), "hand card");
    const auto& names = card_file_parameters();
    for (std::size_t k = 0; k < names.size(); ++k) {
        const auto message = card_file_error(first_lines(text, 3 + k));
        expect_mentions(message, "the card file " + card_file.string() + " ends after line " + std::to_string(3 + k));
        expect_mentions(message, k + 1 < names.size() ? names[k] + " to mjsw are missing" : "mjsw is missing");
    }
    EXPECT_EQ(first_lines(text, 3 + names.size()), text);
    EXPECT_NO_THROW(check_card_text(first_lines(text, 3 + names.size()), card_file, Polarity::n));
}

TEST(CardFile, CutInsideVtoNamesKp)
{
    const auto text = card_text(card(Polarity::n), "hand card");
    const auto cut = text.substr(0, text.find("vto=0.") + 6);
    expect_message_at(card_file_error(cut), card_file, 4,
                      "the card file ends inside the line '+ vto=0.', which has no line end, so vto may be cut "
                      "short and kp to mjsw are missing");
}

TEST(CardFile, CutInsideMjswNamesIt)
{
    const auto text = card_text(card(Polarity::n), "hand card");
    const auto message = card_file_error(text.substr(0, text.size() - 1));
    expect_message_at(message, card_file, 26, "the card file ends inside the line '+ mjsw=0.3'");
    expect_mentions(message, "so mjsw may be cut short");
    EXPECT_EQ(message.find("missing"), std::string::npos) << message;
}

TEST(CardFile, RemovedParameterLineNamesIt)
{
    const auto text = card_text(card(Polarity::n), "hand card");
    const auto at = text.find("+ kp=");
    const auto without = text.substr(0, at) + text.substr(text.find('\n', at) + 1);
    expect_message_at(card_file_error(without), card_file, 5, "the card lacks kp where the line '+ theta=0.1' stands");
}

TEST(CardFile, TextAfterTheCardFails)
{
    const auto text = card_text(card(Polarity::n), "hand card");
    expect_message_at(card_file_error(text + "+ lambda=0.1\n"), card_file, 27,
                      "the card ends with mjsw, and the file goes on with '+ lambda=0.1'");
    expect_message_at(card_file_error(text + "\n"), card_file, 27, "the file goes on with ''");
}

TEST(CardFile, GarbledValueFails)
{
    auto text = card_text(card(Polarity::n), "hand card");
    text.replace(text.find("vto=0.7"), 7, "vto=0.7V");
    expect_message_at(card_file_error(text), card_file, 4, "vto holds '0.7V', not a number");
}

TEST(CardFile, NoModelLineFails)
{
    const auto text = card_text(card(Polarity::n), "hand card");
    for (const std::string& damaged : {std::string(), first_lines(text, 2), text.substr(0, text.find(" level=3"))})
        expect_mentions(card_file_error(damaged), "the card file cards/hand.lib holds no level-3 .model line");
}
