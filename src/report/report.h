#pragma once

#include <filesystem>
#include <string>

namespace uvt {

// report: two_current, methods, findings, cards or kits
int write_report(const std::filesystem::path& run, const std::string& report, const std::filesystem::path& out);

}
