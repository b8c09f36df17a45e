#pragma once

#include <filesystem>
#include <string>

namespace uvt {

// report: two_current, methods, findings or cards
int write_report(const std::filesystem::path& run, const std::string& report, const std::filesystem::path& out);

}
