#include "card/cards.h"
#include "card/level3.h"
#include "card/library.h"
#include "input_error.h"
#include "test_folder.h"
#include "text.h"

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include <sys/wait.h>

namespace fs = std::filesystem;

namespace uvt {
namespace {

const fs::path cases = fs::path(UVT_CASES) / "card_library";

Level3Card known_card(const std::string& name, Polarity polarity, double threshold)
{
    Level3Card card;
    card.name = name;
    card.polarity = polarity;
    card.tox = 4.148e-9;
    card.tnom = 25;
    card.values = {threshold, 120e-6, 0.1, 0.05, 0.5, 0.1e-6, 0.5, 1.5e5, 0.2, 1e11, 10e-9, 10e-9};
    return card;
}

CardRow cell_row(const std::string& corner, const Level3Card& card, const std::string& written, double worst,
                 double remeasured)
{
    CardRow row;
    row.kit = "sky130";
    row.corner = corner;
    row.device_class = card.polarity == Polarity::p ? "pfet_01v8_hvt" : "nfet_01v8";
    row.polarity = card.polarity;
    row.kind = "cell";
    row.model = card.name;
    row.file = "sky130_" + corner + "_" + card.name + ".lib";
    row.temperature = 25;
    row.worst = worst;
    row.remeasured = remeasured;
    row.written = written;
    return row;
}

struct Library {
    std::vector<CardRow> rows;
    std::vector<std::string> texts;
};

// tt with one card written and one not, ss with both written, ff with none,
// and a class card that never goes into the library
Library known_library(const TestFolder& folder)
{
    const auto n_card = known_card("nfet_01v8_w650n_l150n", Polarity::n, 0.5);
    const auto p_card = known_card("pfet_01v8_hvt_w1000n_l150n", Polarity::p, 0.6);
    const auto slow_card = known_card("nfet_01v8_w650n_l150n", Polarity::n, 0.6);
    Library library;
    library.rows = {cell_row("tt", n_card, "yes", 0.031, 0.032),
                    cell_row("tt", p_card, "no", 0.1857, 0.1861),
                    cell_row("ss", slow_card, "yes", 0.04, 0.041),
                    cell_row("ss", p_card, "yes", 0.02, 0.019),
                    cell_row("ff", n_card, "no", 0.2303, 0.2299)};
    CardRow class_row = library.rows[0];
    class_row.kind = "class";
    class_row.model = "nfet_01v8_class";
    class_row.file = "sky130_tt_nfet_01v8_class.lib";
    class_row.written = "reported";
    library.rows.insert(library.rows.begin(), class_row);

    const std::vector<Level3Card> cards = {known_card("nfet_01v8_class", Polarity::n, 0.5), n_card, p_card,
                                           slow_card, p_card, n_card};
    fs::create_directories(folder / "cards");
    for (std::size_t k = 0; k < cards.size(); ++k) {
        library.texts.push_back(card_text(cards[k], "known card " + library.rows[k].model));
        std::ofstream(folder / "cards" / library.rows[k].file) << library.texts.back();
    }
    return library;
}

struct Outcome {
    int status = -1;
    std::string output;
};

// the deck of tests/cases with the library, corner and model filled in, run by ngspice -b in the folder
Outcome run_deck(const TestFolder& folder, const std::string& corner, const std::string& model)
{
    const auto deck = folder / ("operating_point_" + corner + ".sp");
    std::ofstream(deck) << fill_template(read_text(cases / "operating_point.sp"),
                                         {{"library", (folder / "cards" / "sky130.lib.spice").string()},
                                          {"corner", corner},
                                          {"model", model}},
                                         "operating_point.sp");
    const std::string command = "cd '" + folder.path().string() + "' && HOME='" + folder.path().string() +
                                "' ngspice -b '" + deck.string() + "' 2>&1";
    Outcome outcome;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return outcome;
    char buffer[512];
    while (fgets(buffer, sizeof buffer, pipe))
        outcome.output += buffer;
    int status = pclose(pipe);
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return outcome;
}

double drain_current(const Outcome& outcome)
{
    auto at = outcome.output.find("-i(vd) = ");
    if (at == std::string::npos) {
        ADD_FAILURE() << "ngspice printed no drain current:\n" << outcome.output;
        return 0;
    }
    return std::stod(outcome.output.substr(at + 9));
}

}

TEST(CardLibrary, FileName)
{
    EXPECT_EQ(card_library_name("sky130"), "sky130.lib.spice");
    EXPECT_EQ(card_library_name("ihp-sg13g2"), "ihp-sg13g2.lib.spice");
}

// one section for each corner in the order of the rows, the cards that are
// not written named first with the greater of their two errors
TEST(CardLibrary, Layout)
{
    const TestFolder folder("card_library_layout");
    const auto library = known_library(folder);
    write_card_libraries(folder.path(), library.rows);

    const auto& texts = library.texts;
    const std::string expected =
        "* uvt-kitcheck card library sky130, written by uvt-kitcheck cards check\n"
        "* cell cards whose worst check-set error, recorded and measured again, is below the specification's 5% bound\n"
        "* one section for each corner, loaded with .lib FILE CORNER\n"
        "\n"
        ".lib tt\n"
        "* not written: pfet_01v8_hvt_w1000n_l150n, worst 18.61%, kept in sky130_tt_pfet_01v8_hvt_w1000n_l150n.lib\n"
        "\n" +
        texts[1] +
        ".endl tt\n"
        "\n"
        ".lib ss\n"
        "\n" +
        texts[3] + "\n" + texts[4] +
        ".endl ss\n"
        "\n"
        ".lib ff\n"
        "* not written: nfet_01v8_w650n_l150n, worst 23.03%, kept in sky130_ff_nfet_01v8_w650n_l150n.lib\n"
        ".endl ff\n";
    EXPECT_EQ(read_text(folder / "cards" / "sky130.lib.spice"), expected);
    EXPECT_FALSE(fs::exists(folder / "cards" / "sky130_tt.lib"));
}

TEST(CardLibrary, OneFileForEachKit)
{
    const TestFolder folder("card_library_kits");
    auto library = known_library(folder);
    CardRow other = library.rows[1];
    other.kit = "ihp-sg13g2";
    library.rows.push_back(other);
    write_card_libraries(folder.path(), library.rows);
    EXPECT_TRUE(fs::is_regular_file(folder / "cards" / "sky130.lib.spice"));
    const auto text = read_text(folder / "cards" / "ihp-sg13g2.lib.spice");
    EXPECT_EQ(text.find("* uvt-kitcheck card library ihp-sg13g2,"), 0u) << text;
    EXPECT_NE(text.find("\n.lib tt\n\n" + library.texts[1] + ".endl tt\n"), std::string::npos) << text;
    EXPECT_EQ(text.find(".lib ss"), std::string::npos) << text;
}

TEST(CardLibrary, NoCellCardWritesNoLibrary)
{
    const TestFolder folder("card_library_class_only");
    const auto library = known_library(folder);
    write_card_libraries(folder.path(), {library.rows[0]});
    EXPECT_FALSE(fs::exists(folder / "cards" / "sky130.lib.spice"));
}

TEST(CardLibrary, UncheckedCellCardFails)
{
    const TestFolder folder("card_library_pending");
    auto library = known_library(folder);
    library.rows[3].written = "pending";
    const auto message =
        input_error_of([&] { write_card_libraries(folder.path(), library.rows); }, "a pending cell card");
    EXPECT_NE(message.find("cell card nfet_01v8_w650n_l150n of sky130 ss is marked 'pending'"), std::string::npos)
        << message;
    EXPECT_FALSE(fs::exists(folder / "cards" / "sky130.lib.spice"));
}

// A deck loads the library as it loads the kit's own, with .lib FILE CORNER.
// The ss card has the higher VTO, so it gives the smaller current.
TEST(CardLibrary, DeckLoadsACornerSection)
{
    const TestFolder folder("card_library_deck");
    const auto library = known_library(folder);
    write_card_libraries(folder.path(), library.rows);

    const auto typical = run_deck(folder, "tt", "nfet_01v8_w650n_l150n");
    ASSERT_EQ(typical.status, 0) << typical.output;
    const auto slow = run_deck(folder, "ss", "nfet_01v8_w650n_l150n");
    ASSERT_EQ(slow.status, 0) << slow.output;
    const double typical_current = drain_current(typical);
    const double slow_current = drain_current(slow);
    EXPECT_GT(typical_current, 1e-6) << typical.output;
    EXPECT_GT(slow_current, 1e-6) << slow.output;
    EXPECT_LT(slow_current, typical_current);
}

TEST(CardLibrary, DeckOfAWrongCornerFails)
{
    const TestFolder folder("card_library_wrong_corner");
    const auto library = known_library(folder);
    write_card_libraries(folder.path(), library.rows);
    const auto outcome = run_deck(folder, "typical", "nfet_01v8_w650n_l150n");
    EXPECT_NE(outcome.status, 0) << outcome.output;
    EXPECT_NE(outcome.output.find("section definition typical not found"), std::string::npos) << outcome.output;
    EXPECT_EQ(outcome.output.find("-i(vd) = "), std::string::npos) << outcome.output;
}

// the ff section names its card and holds none
TEST(CardLibrary, DeckOfACornerWithoutWrittenCardFails)
{
    const TestFolder folder("card_library_unwritten");
    const auto library = known_library(folder);
    write_card_libraries(folder.path(), library.rows);
    const auto outcome = run_deck(folder, "ff", "nfet_01v8_w650n_l150n");
    EXPECT_NE(outcome.status, 0) << outcome.output;
    EXPECT_EQ(outcome.output.find("-i(vd) = "), std::string::npos) << outcome.output;
}

}
