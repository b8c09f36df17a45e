#include "run/merge.h"
#include "input_error.h"
#include "test_folder.h"

#include <gtest/gtest.h>

#include <fstream>
#include <string>
#include <vector>

namespace uvt {
namespace {

namespace fs = std::filesystem;

Kit kit_of(const std::string& name, const std::vector<std::string>& corners)
{
    Kit kit;
    kit.name = name;
    for (const auto& corner : corners)
        kit.corners.push_back({corner, "", "", {}});
    return kit;
}

std::vector<std::string> names(const std::vector<WorkerFolder>& workers)
{
    std::vector<std::string> result;
    for (const auto& worker : workers)
        result.push_back(worker.kit->name + "/" + worker.corner);
    return result;
}

void write_text(const fs::path& file, const std::string& text)
{
    std::ofstream out(file);
    out << text;
}

// order of the merge
TEST(OrderAsRun, KitsByNameAndCornersAsTheKitFileGivesThemInEitherOrder)
{
    const Kit sky = kit_of("sky130", {"tt", "ff", "ss"});
    const Kit ihp = kit_of("ihp-sg13g2", {"tt", "ff", "ss"});
    const std::vector<std::string> expected = {"ihp-sg13g2/tt", "ihp-sg13g2/ss", "sky130/tt", "sky130/ff",
                                               "sky130/ss"};

    std::vector<WorkerFolder> given = {{&sky, "ss", "a"}, {&ihp, "ss", "b"}, {&sky, "tt", "c"},
                                       {&sky, "ff", "d"}, {&ihp, "tt", "e"}};
    order_as_run(given);
    EXPECT_EQ(names(given), expected);

    std::vector<WorkerFolder> reversed = {{&ihp, "tt", "e"}, {&sky, "ff", "d"}, {&sky, "tt", "c"},
                                          {&ihp, "ss", "b"}, {&sky, "ss", "a"}};
    order_as_run(reversed);
    EXPECT_EQ(names(reversed), expected);
    EXPECT_EQ(reversed[2].folder, "c");
}

// run.txt
TEST(RunAbout, WrittenLinesReadBack)
{
    const TestFolder folder("run_about");
    RunAbout about;
    about.command = "uvt-kitcheck extract --kit sky130 --corner tt";
    about.commit = "0123456789";
    about.kit_files = {"/kits/sky130.toml", "/kits/ihp-sg13g2.toml"};
    about.jobs = {{"sky130", "tt"}, {"ihp-sg13g2", "ff"}};
    about.ratio = "4";
    about.cache = "/cache";
    about.stage = "extract";
    write_run_about(folder.path(), about);

    const RunAbout read = read_run_about(folder.path());
    EXPECT_EQ(read.command, about.command);
    EXPECT_EQ(read.commit, about.commit);
    EXPECT_EQ(read.kit_files, about.kit_files);
    EXPECT_EQ(read.jobs, about.jobs);
    EXPECT_EQ(read.ratio, "4");
    EXPECT_EQ(read.cache, "/cache");
    EXPECT_EQ(read.stage, "extract");
    EXPECT_TRUE(read.merged_from.empty());
}

TEST(RunAbout, MergedFoldersReadBack)
{
    const TestFolder folder("run_about_merged");
    RunAbout about;
    about.command = "uvt-kitcheck report --merge a b --run merged";
    about.commit = "0123456789";
    about.kit_files = {"/kits/sky130.toml"};
    about.jobs = {{"sky130", "tt"}, {"sky130", "ff"}};
    about.ratio = "4";
    about.merged_from = {"/jobs/sky130-tt", "/jobs/sky130-ff"};
    write_run_about(folder.path(), about);

    const RunAbout read = read_run_about(folder.path());
    EXPECT_EQ(read.merged_from, about.merged_from);
    EXPECT_TRUE(read.cache.empty());
    EXPECT_TRUE(read.stage.empty());
}

TEST(RunAbout, MissingFileFails)
{
    const TestFolder folder("run_about_missing");
    auto message = input_error_of([&] { read_run_about(folder.path()); }, "a folder without run.txt");
    EXPECT_NE(message.find("cannot read " + (folder / "run.txt").string()), std::string::npos) << message;
}

TEST(RunAbout, JobWithoutCornerFailsNamingLine)
{
    const TestFolder folder("run_about_garbled_job");
    write_text(folder / "run.txt", "command: run\ncommit: 0123456789\nkit file: /kits/sky130.toml\n"
                                   "jobs: sky130/tt sky130\nratio n: 4\n");
    auto message = input_error_of([&] { read_run_about(folder.path()); }, "a job without a corner");
    expect_message_at(message, folder / "run.txt", 4, "job 'sky130' is not KIT/CORNER");
}

TEST(RunAbout, FileWithoutJobsFails)
{
    const TestFolder folder("run_about_no_jobs");
    write_text(folder / "run.txt", "command: run\ncommit: 0123456789\nkit file: /kits/sky130.toml\nratio n: 4\n");
    auto message = input_error_of([&] { read_run_about(folder.path()); }, "a run.txt without jobs");
    EXPECT_NE(message.find("lacks the line jobs, kit file or ratio n"), std::string::npos) << message;
}

}
}
