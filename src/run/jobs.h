#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

struct JobListOptions {
    std::string kit;
    std::vector<std::string> corners;
    std::filesystem::path out;
    std::filesystem::path cache;

    // the text of --ratio, or empty for run's default
    std::string ratio;

    // extract or fit, or empty for both
    std::string stage;
};

// One command line for each kit, corner and stage on standard output, the
// extract lines first, each with its run folder under the out folder.
int print_job_list(const JobListOptions& options);

}
