#pragma once

#include "findings/findings.h"
#include "kit/kit.h"

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace uvt {

// one kit and corner of a run, and the folder that its worker wrote
struct WorkerFolder {
    const Kit* kit = nullptr;
    std::string corner;
    std::filesystem::path folder;
};

// the lines of a run folder's run.txt
struct RunAbout {
    std::string command;
    std::string commit;
    std::vector<std::filesystem::path> kit_files;

    // kit name and corner
    std::vector<std::pair<std::string, std::string>> jobs;
    std::string ratio;

    // a path, or none
    std::string cache;

    // extract for a run of extract, empty for run
    std::string stage;
    std::vector<std::filesystem::path> merged_from;
};

RunAbout read_run_about(const std::filesystem::path& folder);

// the folder that the worker of one kit and corner writes in a run folder
std::filesystem::path worker_folder(const std::filesystem::path& run, const std::string& kit,
                                    const std::string& corner);

// the kit of a job of run.txt, whose corner it must have
const Kit& job_kit(const std::vector<Kit>& kits, const std::string& name, const std::string& corner,
                   const std::filesystem::path& run);
void write_run_about(const std::filesystem::path& folder, const RunAbout& about);

// the line of a run stopped by a signal, and 128 plus the signal
int report_stop(const std::filesystem::path& folder, const std::vector<std::string>& stopped);

// Copies the cards of the worker folders into the run folder, writes its
// cards.csv and card_checks.csv and measures the cards again in a child.
// Returns the status of the card check, or 0 when no worker fitted a card.
int merge_cards(const std::filesystem::path& folder, const std::vector<WorkerFolder>& workers,
                std::vector<std::string>& stopped);

// The merge of run and of report --merge. Writes the results, ladder,
// cards, findings and trends of the run folder from the worker folders in
// their order and prints the summary. Returns 0 for a complete run, 1 for
// an incomplete one, and 128 plus the signal for a stopped one.
int merge_workers(const std::filesystem::path& folder, const std::vector<Kit>& kits,
                  const std::vector<WorkerFolder>& workers, const ShippedDelays& shipped, bool workers_ok,
                  std::vector<std::string>& stopped);

// kits by name, then the corners of each kit in the order of its kit file
void order_as_run(std::vector<WorkerFolder>& workers);

// report --merge: the worker folders of run folders made by run or by extract and fit, into one run folder
int merge_run_folders(const std::vector<std::filesystem::path>& sources, const std::filesystem::path& folder,
                      const std::string& command_line);

}
