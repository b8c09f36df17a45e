#pragma once

#include <filesystem>
#include <string>

namespace uvt {

// report: two_current, methods or findings
int write_report(const std::filesystem::path& run, const std::string& report, const std::filesystem::path& out);

}
