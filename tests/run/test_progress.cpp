#include "run/progress.h"

#include <gtest/gtest.h>

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <map>
#include <string>

namespace {

namespace fs = std::filesystem;

std::string numbered_line(int writer, int line)
{
    return "worker " + std::to_string(writer) + ": line " + std::to_string(line) + " " + std::string(200, 'x');
}

// Four processes share one standard error, as the workers of a run do. Every
// line must come out whole.
TEST(PrintLine, LinesOfProcessesSharingStandardErrorStayWhole)
{
    const fs::path file = fs::temp_directory_path() / ("uvt_print_line_" + std::to_string(::getpid()) + ".txt");
    int saved = ::dup(STDERR_FILENO);
    int shared = ::open(file.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    ASSERT_GE(shared, 0);
    ::dup2(shared, STDERR_FILENO);

    const int writers = 4, lines = 300;
    std::vector<pid_t> children;
    for (int writer = 0; writer < writers; ++writer) {
        pid_t pid = ::fork();
        if (pid == 0) {
            for (int line = 0; line < lines; ++line)
                uvt::print_line(numbered_line(writer, line));
            ::_exit(0);
        }
        children.push_back(pid);
    }
    for (pid_t pid : children) {
        int status = 0;
        ::waitpid(pid, &status, 0);
        EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 0);
    }
    ::dup2(saved, STDERR_FILENO);
    ::close(saved);
    ::close(shared);

    std::map<std::string, int> seen;
    std::ifstream in(file);
    int count = 0;
    for (std::string line; std::getline(in, line); ++count)
        ++seen[line];
    fs::remove(file);
    EXPECT_EQ(count, writers * lines);
    for (int writer = 0; writer < writers; ++writer) {
        for (int line = 0; line < lines; ++line)
            EXPECT_EQ(seen[numbered_line(writer, line)], 1) << "writer " << writer << " line " << line;
    }
}

}
