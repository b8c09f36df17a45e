#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include <sys/types.h>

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

    // extract: every stage up to the findings, and no card
    bool extract = false;
};

// Starts one worker process per kit and corner, at most jobs at a time, and
// merges their results. Returns the process exit status.
int run_kit(const RunOptions& options);

struct FitOptions {
    std::filesystem::path run;
    int jobs = 0;

    // by default the cache of the extract run
    std::filesystem::path cache;
    std::string command_line;
};

// the cards of a run folder of extract, one worker process per kit and corner
int fit_run(const FitOptions& options);

// InputError when another process holds the folder
void lock_run_folder(const std::filesystem::path& folder);

// this program again, in a child process with arguments after the program's own name
pid_t start_self(const std::vector<std::string>& arguments, const std::string& what);

// measures the cards of a folder again in a child process, which has a fresh ngspice session
int check_cards_in_child(const std::filesystem::path& folder);

std::string project_commit();

}
