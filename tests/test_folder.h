#pragma once

#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <string>
#include <system_error>

// A folder of one test, removed with everything in it when the test ends.
// Tests that write results files each take their own, because the files of
// one folder share one checksum file.
class TestFolder {
public:
    explicit TestFolder(const std::string& name)
        : path_(std::filesystem::path(::testing::TempDir()) / ("uvt_" + std::to_string(::getpid()) + "_" + name))
    {
        std::filesystem::remove_all(path_);
        std::filesystem::create_directories(path_);
    }

    ~TestFolder()
    {
        std::error_code ignored;
        std::filesystem::remove_all(path_, ignored);
    }

    TestFolder(const TestFolder&) = delete;
    TestFolder& operator=(const TestFolder&) = delete;

    const std::filesystem::path& path() const { return path_; }
    std::filesystem::path operator/(const std::string& name) const { return path_ / name; }

private:
    std::filesystem::path path_;
};
