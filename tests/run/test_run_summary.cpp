#include "card/cards.h"
#include "run/summary.h"
#include "input_error.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <string>
#include <vector>

namespace {

namespace fs = std::filesystem;

uvt::CardRow card(const std::string& corner, const std::string& kind, const std::string& model,
                  const std::string& written, const std::string& kit = "sky130")
{
    uvt::CardRow row;
    row.kit = kit;
    row.corner = corner;
    row.device_class = "nfet_01v8";
    row.kind = kind;
    row.model = model;
    row.file = model + ".lib.spice";
    row.temperature = 25;
    row.width = 0.65;
    row.length = 0.15;
    row.devices = "W=0.65 L=0.15";
    row.worst = written == "yes" ? 0.04 : 0.18;
    row.remeasured = row.worst;
    row.written = written;
    return row;
}

fs::path folder_with(const std::string& name, const std::vector<uvt::CardRow>& rows)
{
    fs::path folder = fs::temp_directory_path() / ("uvt_card_summary_" + name + "_" + std::to_string(::getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    uvt::write_card_rows(folder / "cards.csv", rows);
    return folder;
}

std::string summary_of(const fs::path& folder)
{
    testing::internal::CaptureStderr();
    uvt::print_card_summary(folder);
    return testing::internal::GetCapturedStderr();
}

TEST(CardSummary, CountsWrittenAndMissedCellCards)
{
    auto folder = folder_with("mixed", {card("tt", "class", "nfet_01v8_class", "reported"),
                                        card("tt", "cell", "nfet_01v8_w650n_l150n", "yes"),
                                        card("ff", "cell", "nfet_01v8_w650n_l150n_ff", "no")});
    std::string text = summary_of(folder);
    EXPECT_NE(text.find("1 of 2 cell cards written to the card library (cards/sky130.lib.spice)\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("1 cell card not written, because the check-set error is at or above the specification's 5% bound"), std::string::npos)
        << text;
    EXPECT_NE(text.find("1 class card reported in cards.csv and never written to the card library"), std::string::npos)
        << text;
    fs::remove_all(folder);
}

TEST(CardSummary, SaysTheLibraryHoldsNoCardWhenNoneIsWritten)
{
    auto folder = folder_with("none", {card("tt", "cell", "nfet_01v8_w650n_l150n", "no"),
                                       card("tt", "cell", "pfet_01v8_hvt_w1000n_l150n", "no")});
    std::string text = summary_of(folder);
    EXPECT_NE(text.find("0 of 2 cell cards written to the card library (cards/sky130.lib.spice), which holds no card"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("2 cell cards not written"), std::string::npos) << text;
    EXPECT_NE(text.find("0 class cards reported"), std::string::npos) << text;
    fs::remove_all(folder);
}

TEST(CardSummary, NamesOneLibraryForEachKit)
{
    auto folder = folder_with("two_kits", {card("tt", "cell", "nfet_01v8_w650n_l150n", "yes"),
                                           card("tt", "cell", "sg13_lv_nmos_w740n_l130n", "no", "ihp-sg13g2"),
                                           card("ss", "cell", "nfet_01v8_w650n_l150n", "yes"),
                                           card("ss", "cell", "sg13_lv_nmos_w740n_l130n", "yes", "ihp-sg13g2")});
    std::string text = summary_of(folder);
    EXPECT_NE(text.find("3 of 4 cell cards written to the card library (cards/sky130.lib.spice, "
                        "cards/ihp-sg13g2.lib.spice)\n"),
              std::string::npos)
        << text;
    fs::remove_all(folder);
}

TEST(CardSummary, SaysWhenNoCellCardWasFitted)
{
    auto folder = folder_with("class_only", {card("tt", "class", "nfet_01v8_class", "reported")});
    std::string text = summary_of(folder);
    EXPECT_NE(text.find("no cell card fitted, so the run writes no card library"), std::string::npos) << text;
    EXPECT_EQ(text.find("not written"), std::string::npos) << text;
    fs::remove_all(folder);
}

TEST(CardSummary, RefusesFolderWithoutCardTable)
{
    fs::path folder = fs::temp_directory_path() / ("uvt_card_summary_missing_" + std::to_string(::getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    auto message = input_error_of([&] { uvt::print_card_summary(folder); }, "a folder without cards.csv");
    EXPECT_NE(message.find((folder / "cards.csv").string()), std::string::npos) << message;
    fs::remove_all(folder);
}

}
