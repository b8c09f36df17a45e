#include "run/progress.h"

#include <cerrno>
#include <iomanip>
#include <sstream>

#include <unistd.h>

namespace uvt {

void print_line(const std::string& line)
{
    std::string text = line + "\n";
    const char* next = text.data();
    std::size_t left = text.size();
    while (left > 0) {
        ssize_t written = ::write(STDERR_FILENO, next, left);
        if (written < 0 && errno == EINTR)
            continue;
        if (written <= 0)
            return;
        next += written;
        left -= static_cast<std::size_t>(written);
    }
}

Progress::Progress(std::string prefix) : prefix_(std::move(prefix)), start_(std::chrono::steady_clock::now()) {}

void Progress::stage(const std::string& text) const
{
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start_).count();
    std::ostringstream line;
    line << prefix_ << std::fixed << std::setprecision(1) << seconds << " s  " << text;
    print_line(line.str());
}

}
