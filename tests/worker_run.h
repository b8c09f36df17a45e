#pragma once

#include "kit/kit.h"
#include "run/worker.h"

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

// Runs the worker on a kit file of tests/cases once per process and keeps
// its rows, because libngspice holds one circuit per process.
inline std::vector<uvt::ResultRow> worker_rows(const std::string& kit_file, const std::string& corner)
{
    struct Outcome {
        std::vector<uvt::ResultRow> rows;
        std::string failure;
    };
    static std::map<std::string, Outcome> done;
    auto found = done.find(kit_file);
    if (found == done.end()) {
        Outcome outcome;
        try {
            uvt::Kit kit = uvt::load_kit(std::string(UVT_CASES) + "/" + kit_file);
            uvt::WorkerOptions options;
            options.corner = corner;
            options.folder = std::filesystem::temp_directory_path() /
                             ("uvt_" + kit.name + "_" + std::to_string(::getpid()));
            std::filesystem::remove_all(options.folder);
            outcome.rows = uvt::run_worker(kit, options).rows;
        } catch (const std::exception& error) {
            outcome.failure = error.what();
        }
        found = done.emplace(kit_file, outcome).first;
    }
    if (!found->second.failure.empty())
        throw std::runtime_error("the run of " + kit_file + " failed: " + found->second.failure);
    return found->second.rows;
}
