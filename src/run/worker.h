#pragma once

#include "card/stage.h"
#include "extract/results.h"
#include "kit/kit.h"

#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

struct WorkerOptions {
    std::string corner;
    std::filesystem::path folder;
    double ratio = 4;
    double excess = 0.3;

    // no cache when empty
    std::filesystem::path cache;

    // bench mode: this include replaces the corner's own model line
    std::string models;
    std::string progress_prefix;
    CardClasses cards = CardClasses::all;

    // the card bench needs no V_ex2 ladder and fits no model-form floor
    bool ladder = true;
    bool floors = true;

    // Fit of an extract run: the run's results file, whose rows of this kit
    // and corner the extraction must give again. The worker then runs no
    // ladder, writes no results and keeps the log of the extraction.
    std::filesystem::path run_results;
};

struct WorkerResults {
    std::vector<ResultRow> rows;
    std::vector<LadderRow> ladder;
    std::vector<CardResult> cards;
    std::vector<CardJob> card_jobs;
};

// one kit and corner in this process
WorkerResults run_worker(const Kit& kit, const WorkerOptions& options);

// the folder cache beside the executable, build/cache in a normal build
std::filesystem::path default_cache();

// the worker process of run, extract and fit; 1 when a device failed
int run_worker_process(const std::string& kit, const WorkerOptions& options);

}
