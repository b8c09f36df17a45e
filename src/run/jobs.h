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

// one command line for each kit, corner and stage, the extract lines first
// The out folder is runs/KIT-jobs-COMMIT when none is given, the same for
// every stage, so that the fit lines find the folders of the extract lines.
int print_job_list(const JobListOptions& options);

}
