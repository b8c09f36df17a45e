#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

struct RunOptions {
    std::string kit;
    std::vector<std::string> corners;
    int jobs = 0;
    std::filesystem::path out;
    double ratio = 4;
    std::filesystem::path cache;
    bool no_cache = false;
    std::string command_line;
};

// the folder cache beside the executable, build/cache in a normal build
std::filesystem::path default_cache();

// Starts one worker process per kit and corner, at most jobs at a time, and
// merges their results. Returns the process exit status.
int run_kit(const RunOptions& options);

int run_worker_process(const std::string& kit, const std::string& corner, const std::filesystem::path& folder,
                       double ratio, const std::filesystem::path& cache);

int run_bench(const std::string& name, const std::string& kit, double ratio);

int list_kits();

int check_cache_folder(const std::filesystem::path& folder);

// Measures every card of a run or bench folder again in this process's
// session, sets each cell card written or not, and writes the card libraries.
int check_card_folder(const std::filesystem::path& run);

std::string project_commit();

// Prints, from the cards.csv of a checked run folder, how many cell cards
// went into the card library and how many did not.
void print_card_summary(const std::filesystem::path& folder);

}
