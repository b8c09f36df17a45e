#include "input_error.h"
#include "run/standalone_deck.h"
#include "test_folder.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <map>
#include <optional>
#include <string>

namespace {

namespace fs = std::filesystem;

const fs::path spiceinit_cases = fs::path(UVT_CASES) / "deck" / "spiceinit";

// one environment variable for the length of a test, put back as it was after it
class Variable {
public:
    Variable(std::string name, const char* value) : name_(std::move(name))
    {
        if (const char* old = std::getenv(name_.c_str()))
            old_ = old;
        if (value)
            setenv(name_.c_str(), value, 1);
        else
            unsetenv(name_.c_str());
    }

    ~Variable()
    {
        if (old_)
            setenv(name_.c_str(), old_->c_str(), 1);
        else
            unsetenv(name_.c_str());
    }

    Variable(const Variable&) = delete;
    Variable& operator=(const Variable&) = delete;

private:
    std::string name_;
    std::optional<std::string> old_;
};

uvt::Kit spiceinit_kit(const std::string& file, const std::map<std::string, std::string>& environment)
{
    uvt::Kit kit;
    kit.name = "spiceinit_test";
    kit.spiceinit = spiceinit_cases / file;
    kit.environment = environment;
    return kit;
}

std::string resolved_variables()
{
    const std::string root = spiceinit_cases.string();
    return "* a .spiceinit that names its files through the environment\n"
           "setcs sourcepath = ( $sourcepath " + root + "/kit_a/models )\n"
           "osdi '" + root + "/kit_a/device.osdi'\n"
           "*echo $sourcepath $UVT_DECK_NOT_SET\n";
}

std::string spiceinit_error(const std::string& file)
{
    return input_error_of([&] { uvt::resolved_spiceinit(spiceinit_kit(file, {})); }, file);
}

}

TEST(StandaloneDeckSpiceinit, KitEnvironmentGoesAheadOfTheCallers)
{
    Variable root("UVT_DECK_ROOT", spiceinit_cases.c_str());
    Variable pdk("PDK", "kit_b");
    Variable unset("UVT_DECK_NOT_SET", nullptr);
    EXPECT_EQ(uvt::resolved_spiceinit(spiceinit_kit("variables.spiceinit", {{"PDK", "kit_a"}})), resolved_variables());
}

TEST(StandaloneDeckSpiceinit, CallersEnvironmentFillsWhatTheKitLeaves)
{
    Variable root("UVT_DECK_ROOT", spiceinit_cases.c_str());
    Variable pdk("PDK", "kit_a");
    EXPECT_EQ(uvt::resolved_spiceinit(spiceinit_kit("variables.spiceinit", {})), resolved_variables());
}

TEST(StandaloneDeckSpiceinit, UnsetVariableFails)
{
    Variable root("UVT_DECK_ROOT", spiceinit_cases.c_str());
    Variable unset("UVT_DECK_NOT_SET", nullptr);
    expect_message_at(spiceinit_error("unset.spiceinit"), spiceinit_cases / "unset.spiceinit", 2,
                      "the variable UVT_DECK_NOT_SET is set neither by kit spiceinit_test nor in the environment");
}

TEST(StandaloneDeckSpiceinit, EmptyVariableFails)
{
    Variable root("UVT_DECK_ROOT", spiceinit_cases.c_str());
    Variable empty("UVT_DECK_NOT_SET", "");
    expect_message_at(spiceinit_error("unset.spiceinit"), spiceinit_cases / "unset.spiceinit", 2,
                      "the variable UVT_DECK_NOT_SET is set neither");
}

TEST(StandaloneDeckSpiceinit, RelativeOsdiFileFails)
{
    expect_message_at(spiceinit_error("relative_osdi.spiceinit"), spiceinit_cases / "relative_osdi.spiceinit", 1,
                      "the osdi file kit_a/device.osdi is a relative path");
}

TEST(StandaloneDeckSpiceinit, MissingOsdiFileFails)
{
    Variable root("UVT_DECK_ROOT", spiceinit_cases.c_str());
    expect_message_at(spiceinit_error("missing_osdi.spiceinit"), spiceinit_cases / "missing_osdi.spiceinit", 1,
                      "the osdi file " + (spiceinit_cases / "kit_b" / "device.osdi").string() + " does not exist");
}

TEST(StandaloneDeckSpiceinit, RelativeSourcepathFails)
{
    expect_message_at(spiceinit_error("relative_sourcepath.spiceinit"),
                      spiceinit_cases / "relative_sourcepath.spiceinit", 1,
                      "the sourcepath folder kit_a/models is a relative path");
}

namespace {

uvt::DeckData three_points()
{
    uvt::DeckData data;
    data.file = "sweep.data";
    data.request.names = {"supply", "gate1", "vsense1#branch"};
    data.request.points = 3;
    return data;
}

const std::string header = " v-sweep                supply                 gate1                  vsense1#branch\n";

void write(const fs::path& file, const std::string& text)
{
    std::ofstream(file) << text;
}

std::string data_error(const TestFolder& folder, const std::string& text)
{
    write(folder / "sweep.data", text);
    return input_error_of([&] { uvt::read_deck_data(folder.path(), three_points()); }, "sweep.data");
}

}

TEST(StandaloneDeckData, ReadsEveryVectorWithoutTheScale)
{
    TestFolder folder("deck_data_reads");
    write(folder / "sweep.data", header + " 0.0e+00  1.8e+00  0.0e+00 -5.4e-31\n"
                                          " 5.0e-01  1.8e+00  5.0e-01  2.0e-06\n"
                                          " 1.0e+00  1.8e+00  1.0e+00  3.0e-05\n");
    const uvt::Vectors vectors = uvt::read_deck_data(folder.path(), three_points());
    EXPECT_EQ(vectors.size(), 3u);
    EXPECT_EQ(vectors.count("v-sweep"), 0u);
    EXPECT_EQ(vectors.at("gate1"), (std::vector<double>{0, 0.5, 1}));
    EXPECT_EQ(vectors.at("vsense1#branch"), (std::vector<double>{-5.4e-31, 2e-6, 3e-5}));
}

TEST(StandaloneDeckData, MissingFileFails)
{
    TestFolder folder("deck_data_missing");
    const std::string message =
        input_error_of([&] { uvt::read_deck_data(folder.path(), three_points()); }, "a missing sweep.data");
    EXPECT_NE(message.find((folder / "deck.sp").string() + " wrote no sweep.data"), std::string::npos) << message;
}

TEST(StandaloneDeckData, OtherVectorsFail)
{
    TestFolder folder("deck_data_header");
    const std::string message = data_error(folder, " v-sweep supply gate2 vsense1#branch\n 0 1.8 0 0\n");
    expect_message_at(message, folder / "sweep.data", 1, "is not a scale and supply gate1 vsense1#branch");
}

TEST(StandaloneDeckData, GarbledValueFails)
{
    TestFolder folder("deck_data_garbled");
    const std::string message = data_error(folder, header + " 0 1.8 0 0\n 0.5 1.8 0.5x 2e-6\n 1 1.8 1 3e-5\n");
    expect_message_at(message, folder / "sweep.data", 3, "'0.5x' is not a number");
}

TEST(StandaloneDeckData, ValueThatIsNotFiniteFails)
{
    TestFolder folder("deck_data_nan");
    const std::string message = data_error(folder, header + " 0 1.8 0 0\n 0.5 1.8 0.5 nan\n 1 1.8 1 3e-5\n");
    expect_message_at(message, folder / "sweep.data", 3, "'nan' is not a number");
}

TEST(StandaloneDeckData, ShortRowFails)
{
    TestFolder folder("deck_data_short_row");
    const std::string message = data_error(folder, header + " 0 1.8 0 0\n 0.5 1.8 0.5\n 1 1.8 1 3e-5\n");
    expect_message_at(message, folder / "sweep.data", 3, "3 values, not 4");
}

TEST(StandaloneDeckData, PointCountOffByOneFails)
{
    TestFolder folder("deck_data_points");
    EXPECT_NE(data_error(folder, header + " 0 1.8 0 0\n 1 1.8 1 3e-5\n").find("sweep.data: 2 points, not 3"),
              std::string::npos);
    EXPECT_NE(data_error(folder, header + " 0 1.8 0 0\n 0.5 1.8 0.5 1e-6\n 1 1.8 1 3e-5\n 1.5 1.8 1.5 4e-5\n")
                  .find("sweep.data: 4 points, not 3"),
              std::string::npos);
}
