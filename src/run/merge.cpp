#include "run/merge.h"
#include "card/cards.h"
#include "error.h"
#include "extract/results.h"
#include "run/pool.h"
#include "run/progress.h"
#include "run/summary.h"
#include "signals.h"
#include "text.h"
#include "trend/class_trends.h"

#include <algorithm>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

namespace fs = std::filesystem;

namespace uvt {

fs::path worker_folder(const fs::path& run, const std::string& kit, const std::string& corner)
{
    return run / (kit + "_" + corner);
}

const Kit& job_kit(const std::vector<Kit>& kits, const std::string& name, const std::string& corner,
                   const fs::path& run)
{
    auto kit = std::find_if(kits.begin(), kits.end(), [&](const Kit& known) { return known.name == name; });
    if (kit == kits.end())
        throw InputError((run / "run.txt").string() + " names job " + name + "/" + corner +
                         " but no kit file of kit " + name);
    kit->corner(corner);
    return *kit;
}

RunAbout read_run_about(const fs::path& folder)
{
    const fs::path file = folder / "run.txt";
    std::ifstream in(file);
    if (!in)
        throw InputError("cannot read " + file.string() + ", so " + folder.string() + " is no run folder");

    RunAbout about;
    bool has_jobs = false, has_ratio = false;
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        auto colon = line.find(": ");
        std::string key = colon == std::string::npos ? line : line.substr(0, colon);
        std::string value = colon == std::string::npos ? "" : line.substr(colon + 2);
        if (key == "command") {
            about.command = value;
        } else if (key == "commit") {
            about.commit = value;
        } else if (key == "kit file") {
            about.kit_files.push_back(value);
        } else if (key == "jobs") {
            has_jobs = true;
            for (const auto& job : split_words(value)) {
                auto slash = job.find('/');
                if (slash == std::string::npos || slash == 0 || slash + 1 == job.size())
                    throw InputError(file.string() + ":" + std::to_string(number) + ": job '" + job +
                                     "' is not KIT/CORNER");
                about.jobs.push_back({job.substr(0, slash), job.substr(slash + 1)});
            }
        } else if (key == "ratio n") {
            has_ratio = true;
            about.ratio = value;
        } else if (key == "cache") {
            about.cache = value;
        } else if (key == "stage") {
            about.stage = value;
        } else if (key == "merged from") {
            for (const auto& source : split_words(value))
                about.merged_from.push_back(source);
        }
    }
    if (!has_jobs || about.jobs.empty() || about.kit_files.empty() || !has_ratio)
        throw InputError(file.string() + " lacks the line jobs, kit file or ratio n, so " + folder.string() +
                         " is no run folder");
    return about;
}

void write_run_about(const fs::path& folder, const RunAbout& about)
{
    std::ofstream out(folder / "run.txt");
    out << "command: " << about.command << "\n"
        << "commit: " << about.commit << "\n";
    for (const auto& file : about.kit_files)
        out << "kit file: " << file.string() << "\n";
    out << "jobs:";
    for (const auto& [kit, corner] : about.jobs)
        out << " " << kit << "/" << corner;
    out << "\nratio n: " << about.ratio << "\n";
    if (!about.cache.empty())
        out << "cache: " << about.cache << "\n";
    if (!about.stage.empty())
        out << "stage: " << about.stage << "\n";
    if (!about.merged_from.empty()) {
        out << "merged from:";
        for (const auto& source : about.merged_from)
            out << " " << source.string();
        out << "\n";
    }
    if (!out)
        throw InputError("cannot write " + (folder / "run.txt").string());
}

int report_stop(const fs::path& folder, const std::vector<std::string>& stopped)
{
    print_line("run " + folder.filename().string() + ": stopped by " + signal_name(RunSignals::caught()) +
               (stopped.empty() ? ", with no worker running" : ", which ended " + join(stopped, ", ")));
    return 128 + RunSignals::caught();
}

int merge_cards(const fs::path& folder, const std::vector<WorkerFolder>& workers, std::vector<std::string>& stopped)
{
    std::vector<CardRow> card_rows;
    std::vector<CardCheck> card_checks;
    for (const auto& worker : workers) {
        if (!fs::exists(worker.folder / "cards.csv"))
            continue;
        auto part = read_card_table(worker.folder / "cards.csv");
        auto checks = read_card_checks(worker.folder / "card_checks.csv");
        fs::create_directories(folder / "cards");
        for (const auto& row : part)
            fs::copy_file(worker.folder / "cards" / row.file, folder / "cards" / row.file,
                          fs::copy_options::overwrite_existing);
        card_rows.insert(card_rows.end(), part.begin(), part.end());
        card_checks.insert(card_checks.end(), checks.begin(), checks.end());
    }
    if (card_rows.empty())
        return 0;

    // measured again in a fresh session
    write_card_rows(folder / "cards.csv", card_rows);
    write_card_check_rows(folder / "card_checks.csv", card_checks);
    print_line("run " + folder.filename().string() + ": measuring " + std::to_string(card_rows.size()) +
               " cards again in a fresh session");
    if (RunSignals::caught())
        return 128 + RunSignals::caught();
    int status = check_cards_in_child(folder);
    if (RunSignals::caught() && status > 128)
        stopped.push_back("the card check");
    else if (status == 0)
        print_card_summary(folder);
    return status;
}

int merge_workers(const fs::path& folder, const std::vector<Kit>& kits, const std::vector<WorkerFolder>& workers,
                  const ShippedDelays& shipped, bool workers_ok, std::vector<std::string>& stopped)
{
    std::vector<ResultRow> rows;
    std::vector<LadderRow> ladder;
    std::vector<const WorkerFolder*> missing;
    for (const auto& worker : workers) {
        fs::path file = worker.folder / "results.csv";
        if (!fs::exists(file) || !fs::exists(worker.folder / "ladder.csv")) {
            missing.push_back(&worker);
            continue;
        }
        auto part = read_results(file);
        rows.insert(rows.end(), part.begin(), part.end());
        auto rungs = read_ladder(worker.folder / "ladder.csv");
        ladder.insert(ladder.end(), rungs.begin(), rungs.end());
    }
    write_results(folder / "results.csv", rows);
    write_ladder(folder / "ladder.csv", ladder);

    int card_status = merge_cards(folder, workers, stopped);
    if (RunSignals::caught())
        return report_stop(folder, stopped);

    std::size_t failed = std::count_if(rows.begin(), rows.end(), [](const ResultRow& row) { return !row.ok; });
    bool all_ok = workers_ok && missing.empty() && failed == 0 && card_status == 0;
    if (failed == 0 && !rows.empty()) {
        std::vector<Finding> findings;
        for (const auto& kit : kits) {
            auto part = device_findings(kit, rows, shipped);
            findings.insert(findings.end(), part.begin(), part.end());
        }
        write_findings(folder / "findings.csv", findings);
        write_trends(folder / "trends.csv", class_trends(rows));
        print_summary(rows, findings, std::cerr);
    }
    for (const WorkerFolder* worker : missing)
        print_line(worker->kit->name + "/" + worker->corner + ": no results; the deck and log are in " +
                   worker->folder.string());
    print_line("run " + folder.filename().string() + ": " + std::to_string(rows.size()) + " rows, " +
               std::to_string(failed) + " failed, " + std::to_string(missing.size()) + " of " +
               std::to_string(workers.size()) + " workers without results: " + (all_ok ? "complete" : "INCOMPLETE"));
    return all_ok ? 0 : 1;
}

void order_as_run(std::vector<WorkerFolder>& workers)
{
    auto position = [](const WorkerFolder& worker) {
        const auto& corners = worker.kit->corners;
        auto at = std::find_if(corners.begin(), corners.end(), [&](const Corner& c) { return c.name == worker.corner; });
        return at - corners.begin();
    };
    std::stable_sort(workers.begin(), workers.end(), [&](const WorkerFolder& a, const WorkerFolder& b) {
        if (a.kit->name != b.kit->name)
            return a.kit->name < b.kit->name;
        return position(a) < position(b);
    });
}

int merge_run_folders(const std::vector<fs::path>& sources, const fs::path& run, const std::string& command_line)
{
    // every source folder, each a whole run of its jobs
    struct Source {
        fs::path folder;
        RunAbout about;
        bool cards = false;
    };
    std::vector<Source> read;
    for (const auto& given : sources) {
        Source source;
        source.folder = fs::absolute(given).lexically_normal();
        if (!source.folder.has_filename())
            source.folder = source.folder.parent_path();
        for (const auto& other : read) {
            if (other.folder == source.folder)
                throw InputError("the run folder " + source.folder.string() + " is given twice");
        }
        source.about = read_run_about(source.folder);
        if (!source.about.merged_from.empty())
            throw InputError(source.folder.string() + " was merged from other run folders, and holds no worker "
                             "folders; merge those run folders instead");
        source.cards = fs::exists(source.folder / "cards.csv");
        read.push_back(source);
    }
    const Source& first = read.front();
    for (const auto& source : read) {
        if (source.about.commit != first.about.commit)
            throw InputError(source.folder.string() + " was made at commit " + source.about.commit + " and " +
                             first.folder.string() + " at commit " + first.about.commit +
                             ", so their figures cannot be merged");
        if (source.about.ratio != first.about.ratio)
            throw InputError(source.folder.string() + " was run with ratio n " + source.about.ratio + " and " +
                             first.folder.string() + " with ratio n " + first.about.ratio +
                             ", so their figures cannot be merged");
        if (source.cards != first.cards)
            throw InputError((source.cards ? source.folder : first.folder).string() + " holds cards and " +
                             (source.cards ? first.folder : source.folder).string() +
                             " does not; fit the run folders of extract before they are merged");
    }

    // kits by name, each from one kit file
    std::vector<Kit> kits;
    std::map<std::string, fs::path> kit_sources;
    for (const auto& source : read) {
        for (const auto& file : source.about.kit_files) {
            Kit kit = load_kit(file.string());
            auto same = std::find_if(kits.begin(), kits.end(), [&](const Kit& other) { return other.name == kit.name; });
            if (same == kits.end()) {
                kit_sources[kit.name] = source.folder;
                kits.push_back(kit);
            } else if (fs::weakly_canonical(same->file) != fs::weakly_canonical(kit.file)) {
                throw InputError("kit " + kit.name + " is read from " + same->file.string() + " in " +
                                 kit_sources[kit.name].string() + " and from " + kit.file.string() + " in " +
                                 source.folder.string() + ", so the run folders cannot be merged");
            }
        }
    }
    std::sort(kits.begin(), kits.end(), [](const Kit& a, const Kit& b) { return a.name < b.name; });

    // worker folders of every job
    std::vector<WorkerFolder> workers;
    std::map<std::pair<std::string, std::string>, fs::path> taken;
    for (const auto& source : read) {
        for (const auto& [name, corner] : source.about.jobs) {
            const Kit& kit = job_kit(kits, name, corner, source.folder);
            auto earlier = taken.find({name, corner});
            if (earlier != taken.end())
                throw InputError(name + "/" + corner + " stands in " + earlier->second.string() + " and in " +
                                 source.folder.string() + "; merge one run of each kit and corner");
            taken[{name, corner}] = source.folder;
            fs::path folder = worker_folder(source.folder, name, corner);
            if (!fs::exists(folder / "results.csv") || !fs::exists(folder / "ladder.csv"))
                throw InputError(folder.string() + " holds no results or no ladder, so " + source.folder.string() +
                                 " is no complete run of " + name + "/" + corner);
            if (!source.cards && fs::exists(folder / "cards.csv"))
                throw InputError(folder.string() + " holds the cards of a fit that did not end well, and " +
                                 source.folder.string() + " holds none; run fit on it again");
            workers.push_back({&kit, corner, folder});
        }
    }
    order_as_run(workers);

    ShippedDelays shipped;
    for (const auto& kit : kits) {
        std::vector<std::string> corners;
        for (const auto& worker : workers) {
            if (worker.kit == &kit)
                corners.push_back(worker.corner);
        }
        auto part = read_shipped_delays({kit}, corners);
        shipped.insert(part.begin(), part.end());
    }

    fs::path folder = fs::absolute(run);
    fs::create_directories(folder);
    lock_run_folder(folder);
    if (fs::exists(folder / "results.csv"))
        throw InputError("the run folder " + folder.string() + " already holds results; give another --run");

    RunAbout about;
    about.command = command_line;
    about.commit = first.about.commit;
    for (const auto& kit : kits)
        about.kit_files.push_back(kit.file);
    for (const auto& worker : workers)
        about.jobs.push_back({worker.kit->name, worker.corner});
    about.ratio = first.about.ratio;
    for (const auto& source : read)
        about.merged_from.push_back(source.folder);
    write_run_about(folder, about);
    print_line("run " + folder.filename().string() + ": merging " + std::to_string(workers.size()) + " worker folder" +
               (workers.size() == 1 ? "" : "s") + " of " + std::to_string(read.size()) + " run folder" +
               (read.size() == 1 ? "" : "s") + ", folder " + folder.string());

    RunSignals signals(1);
    std::vector<std::string> stopped;
    return merge_workers(folder, kits, workers, shipped, true, stopped);
}

}
