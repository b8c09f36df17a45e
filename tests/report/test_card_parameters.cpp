#include "card/level3.h"
#include "input_error.h"
#include "report/card_parameters.h"
#include "test_folder.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace uvt;

namespace {

Level3Card card(Polarity polarity)
{
    Level3Card result;
    result.name = "hand";
    result.polarity = polarity;
    result.tox = 4.148e-9;
    result.tnom = 25;
    result.values = {0.7123456789, 1e-4, 0.1, 0.05, 0.5, 1e-7, 0.5, 1e5, 0.2, 1e11, 1e-8, 2e-8};
    result.capacitance_fitted = true;
    result.capacitance = {2.5e-10, 2.4e-10, 1e-10, 1e-3, 0.4, 0.8, 1e-10, 0.3};
    return result;
}

fs::path write_card(const TestFolder& folder, const std::string& text)
{
    const fs::path file = folder / "hand.lib";
    std::ofstream(file) << text;
    return file;
}

// the text after NAME= on the card's line of NAME
std::string written_text(const std::string& text, const std::string& name)
{
    const auto start = text.find("\n+ " + name + "=") + name.size() + 4;
    return text.substr(start, text.find('\n', start) - start);
}

}

TEST(CardParameters, EveryCardFileParameterHasAUnit)
{
    for (const auto& name : card_file_parameters())
        EXPECT_EQ(card_parameter_units().count(name), 1u) << name << " has no unit";
}

TEST(CardParameters, CapacitanceUnits)
{
    const auto& units = card_parameter_units();
    for (const char* name : {"cgso", "cgdo", "cgbo", "cjsw"})
        EXPECT_EQ(units.at(name), "F/m") << name;
    EXPECT_EQ(units.at("cj"), "F/m^2");
    EXPECT_EQ(units.at("mj"), "none");
    EXPECT_EQ(units.at("mjsw"), "none");
    EXPECT_EQ(units.at("pb"), "V");
}

TEST(CardParameters, ValuesReadBackAsTheFileWritesThem)
{
    TestFolder folder("card_parameters_read_back");
    for (Polarity polarity : {Polarity::n, Polarity::p}) {
        const auto text = card_text(card(polarity), "hand card");
        const auto values = read_card_file_values(write_card(folder, text), polarity, card_parameter_units());
        ASSERT_EQ(values.size(), card_file_parameters().size());
        for (std::size_t k = 0; k < values.size(); ++k) {
            EXPECT_EQ(values[k].name, card_file_parameters()[k]);
            EXPECT_EQ(values[k].text, written_text(text, values[k].name)) << values[k].name;
        }
        EXPECT_EQ(values[0].text, polarity == Polarity::p ? "-0.7123456789" : "0.7123456789");
        EXPECT_EQ(values[0].unit, "V");
    }
}

TEST(CardParameters, MissingParameterFailsNamingTheFile)
{
    TestFolder folder("card_parameters_missing");
    const auto text = card_text(card(Polarity::n), "hand card");
    const auto at = text.find("+ kappa=");
    const auto file = write_card(folder, text.substr(0, at) + text.substr(text.find('\n', at) + 1));
    expect_message_at(
        input_error_of([&] { read_card_file_values(file, Polarity::n, card_parameter_units()); }, "a card without kappa"),
        file, 12, "the card lacks kappa");
}

TEST(CardParameters, ParameterWithoutUnitFailsNamingTheFile)
{
    TestFolder folder("card_parameters_no_unit");
    const auto file = write_card(folder, card_text(card(Polarity::n), "hand card"));
    auto units = card_parameter_units();
    units.erase("kappa");
    expect_message_at(input_error_of([&] { read_card_file_values(file, Polarity::n, units); }, "kappa without a unit"),
                      file, 12, "the card parameter kappa has no unit in the report's unit table");
}

TEST(CardParameters, MissingFileFailsNamingIt)
{
    TestFolder folder("card_parameters_no_file");
    const auto file = folder / "absent.lib";
    const auto message =
        input_error_of([&] { read_card_file_values(file, Polarity::n, card_parameter_units()); }, "an absent card file");
    EXPECT_NE(message.find(file.string()), std::string::npos) << message;
}
