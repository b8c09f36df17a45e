#pragma once

#include <chrono>
#include <string>

namespace uvt {

// Writes the line and its newline to standard error in one write call, so
// that the lines of workers that share standard error do not interleave.
void print_line(const std::string& line);

// progress of one worker, with the seconds since it started
class Progress {
public:
    explicit Progress(std::string prefix);
    void stage(const std::string& text) const;

private:
    std::string prefix_;
    std::chrono::steady_clock::time_point start_;
};

}
