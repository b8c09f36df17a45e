#include "error.h"
#include "process_session.h"
#include "spice/session.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>

namespace fs = std::filesystem;

namespace {

fs::path folder()
{
    return process_folder("uvt_session_");
}

uvt::Session& session()
{
    return process_session(folder());
}

uvt::Session& divider()
{
    auto& spice = session();
    fs::path deck = folder() / "divider.sp";
    std::ofstream(deck) << "* divider\nV1 top 0 1\nR1 top mid 1k\nR2 mid 0 1k\n.end\n";
    spice.load(deck);
    return spice;
}

bool plot_holds_mid(uvt::Session& spice)
{
    spice.command("display");
    const auto& lines = spice.last_output();
    return std::any_of(lines.begin(), lines.end(),
                       [](const std::string& line) { return line.find("mid") != std::string::npos; });
}

}

TEST(SessionErrors, ErrorLinesAreRecognised)
{
    EXPECT_TRUE(uvt::is_error_line("stderr Error: no such vector vnope"));
    EXPECT_TRUE(uvt::is_error_line("could not find a valid modelname"));
    EXPECT_TRUE(uvt::is_error_line("stderr Error: unknown parameter (w)"));
    EXPECT_TRUE(uvt::is_error_line("Error on line 5 or its substitute:"));
    EXPECT_TRUE(uvt::is_error_line("measure tdelay failed"));
    EXPECT_FALSE(uvt::is_error_line("Warning: Dynamic gmin stepping failed"));
    EXPECT_FALSE(uvt::is_error_line("stderr Warning: singular matrix:  check node n.xdut18.nsg13_lv_pmos#GP"));
    EXPECT_TRUE(uvt::is_error_line("stderr Error: singular matrix"));
    EXPECT_FALSE(uvt::is_error_line("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"));
    EXPECT_FALSE(uvt::is_error_line("No. of Data Rows : 361"));
}

TEST(SessionErrors, FailedAnalysisAfterGoodOneIsReported)
{
    auto& spice = divider();
    auto good = spice.analysis("op", 1, {"mid"});
    EXPECT_NEAR(good["mid"][0], 0.5, 1e-9);

    // the previous plot stays readable after a failed analysis, so it must not be taken
    EXPECT_THROW(spice.analysis("dc vnope 0 1 0.1", 11, {"mid"}), uvt::SimulationError);

    auto again = spice.analysis("dc v1 0 1 0.1", 11, {"mid"});
    EXPECT_NEAR(again["mid"][10], 0.5, 1e-9);
}

TEST(SessionErrors, AnalysisDropsEveryPlotOnceRead)
{
    auto& spice = divider();
    spice.command("op");
    EXPECT_TRUE(plot_holds_mid(spice));

    auto first = spice.analysis("dc v1 0 1 0.1", 11, {"mid"});
    EXPECT_FALSE(plot_holds_mid(spice));
    auto second = spice.analysis("dc v1 0 1 0.1", 11, {"mid"});
    EXPECT_FALSE(plot_holds_mid(spice));
    EXPECT_EQ(first["mid"], second["mid"]);
}

TEST(SessionErrors, WrongLengthIsReported)
{
    auto& spice = divider();
    EXPECT_THROW(spice.analysis("dc v1 0 1 0.1", 12, {"mid"}), uvt::SimulationError);
}

TEST(SessionErrors, MissingVectorIsReported)
{
    auto& spice = divider();
    EXPECT_THROW(spice.analysis("op", 1, {"nowhere"}), uvt::SimulationError);
}

TEST(SessionErrors, MissingModelFileIsReported)
{
    auto& spice = session();
    fs::path deck = folder() / "missing.sp";
    std::ofstream(deck) << "* missing include\n.include " << (folder() / "no_such_models.sp").string()
                        << "\nV1 a 0 1\nM1 a a 0 0 nomodel w=1u l=1u\n.end\n";
    EXPECT_THROW(spice.load(deck), uvt::SimulationError);
}
