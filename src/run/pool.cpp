#include "run/pool.h"
#include "card/cards.h"
#include "error.h"
#include "extract/results.h"
#include "findings/findings.h"
#include "kit/kit.h"
#include "run/progress.h"
#include "run/summary.h"
#include "run/worker.h"
#include "signals.h"
#include "text.h"
#include "trend/class_trends.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>

#include <fcntl.h>
#include <sched.h>
#include <spawn.h>
#include <sys/file.h>
#include <unistd.h>

extern char** environ;

namespace fs = std::filesystem;

namespace uvt {

namespace {

std::string format(double value, int digits = 6)
{
    return significant(value, digits);
}

std::string capture(const std::string& command)
{
    std::string output;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return output;
    char buffer[256];
    while (fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    if (pclose(pipe) != 0)
        return "";
    while (!output.empty() && (output.back() == '\n' || output.back() == ' '))
        output.pop_back();
    return output;
}

fs::path run_folder(const RunOptions& options, const std::string& kit)
{
    if (!options.out.empty())
        return fs::absolute(options.out);
    std::string corner = options.corners.size() == 1 ? options.corners[0] : "all";
    std::string stem = kit + "-" + corner + "-" + project_commit();
    fs::path runs = fs::absolute("runs");
    fs::create_directories(runs);
    for (int counter = 1;; ++counter) {
        std::ostringstream name;
        name << stem << "-" << std::setw(3) << std::setfill('0') << counter;
        if (!fs::exists(runs / name.str()))
            return runs / name.str();
    }
}

pid_t start_worker(const std::string& kit, const std::string& corner, const fs::path& folder, double ratio,
                   const fs::path& cache)
{
    std::vector<std::string> arguments = {"worker", "--kit", kit, "--corner", corner,
                                          "--folder", folder.string(), "--ratio", format(ratio, 10),
                                          "--parent", std::to_string(::getpid())};
    if (!cache.empty()) {
        arguments.push_back("--cache");
        arguments.push_back(cache.string());
    }
    return start_self(arguments, "a worker for " + kit + "/" + corner);
}

// the CPUs of this process's affinity mask, which taskset and cgroup cpusets narrow
int affinity_cpus()
{
    cpu_set_t set;
    CPU_ZERO(&set);
    if (sched_getaffinity(0, sizeof set, &set) != 0)
        throw std::runtime_error(std::string("cannot read the CPU affinity of this process: ") +
                                 std::strerror(errno));
    return CPU_COUNT(&set);
}

// The descriptor stays open and is inherited by the workers and the card
// check, so that the folder stays locked while any of them is alive. The
// kernel drops a flock when its last descriptor closes, so no lock is stale.
void lock_run_folder(const fs::path& folder)
{
    fs::path file = folder / "run.lock";
    int descriptor = ::open(file.c_str(), O_RDWR | O_CREAT, 0644);
    if (descriptor < 0)
        throw InputError("cannot open the lock file " + file.string() + ": " + std::strerror(errno));
    if (::flock(descriptor, LOCK_EX | LOCK_NB) != 0) {
        int failure = errno;
        char text[32] = {};
        ssize_t length = ::pread(descriptor, text, sizeof text - 1, 0);
        ::close(descriptor);
        std::string holder = length > 0 ? std::string(text, static_cast<std::size_t>(length)) : "";
        while (!holder.empty() && std::isspace(static_cast<unsigned char>(holder.back())))
            holder.pop_back();
        if (failure != EWOULDBLOCK)
            throw InputError("cannot lock " + file.string() + ": " + std::strerror(failure));
        if (holder.empty() || holder.find_first_not_of("0123456789") != std::string::npos)
            throw InputError("the run folder " + folder.string() + " is in use by another run, which holds " +
                             file.string() + "; give another --out");
        throw InputError("the run folder " + folder.string() + " is in use by process " + holder +
                         ", which holds " + file.string() + "; give another --out");
    }
    std::string holder = std::to_string(::getpid()) + "\n";
    if (::ftruncate(descriptor, 0) != 0 ||
        ::pwrite(descriptor, holder.data(), holder.size(), 0) != static_cast<ssize_t>(holder.size()))
        throw InputError("cannot write " + file.string() + ": " + std::strerror(errno));
}

}

pid_t start_self(const std::vector<std::string>& arguments, const std::string& what)
{
    std::string program = fs::read_symlink("/proc/self/exe").string();
    std::vector<std::string> all = {program};
    all.insert(all.end(), arguments.begin(), arguments.end());
    std::vector<char*> argv;
    for (auto& argument : all)
        argv.push_back(argument.data());
    argv.push_back(nullptr);
    pid_t pid = 0;
    if (posix_spawn(&pid, program.c_str(), nullptr, nullptr, argv.data(), environ) != 0)
        throw InputError("cannot start " + what);
    return pid;
}

int check_cards_in_child(const fs::path& folder)
{
    pid_t pid = start_self({"cards", "check", "--run", fs::absolute(folder).string(), "--parent",
                            std::to_string(::getpid())},
                           "the card check of " + folder.string());
    add_child(pid);
    return wait_for_child(pid).code;
}

std::string project_commit()
{
    std::string git = std::string("git -C '") + UVT_SOURCE_DIR + "' ";
    std::string commit = capture(git + "rev-parse --short=10 HEAD 2>/dev/null");
    if (commit.empty())
        return "nocommit";
    std::string status = capture(git + "status --porcelain --untracked-files=no 2>/dev/null");
    return status.empty() ? commit : commit + "+changes";
}

int run_kit(const RunOptions& options)
{
    std::vector<Kit> kits;
    if (options.kit == "all") {
        for (const auto& name : known_kits())
            kits.push_back(load_kit(name));
        if (kits.empty())
            throw InputError("there is no kit file in " + kits_folder().string());
    } else {
        kits.push_back(load_kit(options.kit));
    }

    // jobs: one worker per kit and corner
    struct Job {
        const Kit* kit;
        std::string corner;
        fs::path folder;
    };
    std::vector<Job> jobs;
    for (const auto& kit : kits) {
        for (const auto& corner : kit.chosen_corners(options.corners))
            jobs.push_back({&kit, corner, {}});
    }

    const ShippedDelays shipped = read_shipped_delays(kits, options.corners);

    fs::path folder = run_folder(options, options.kit == "all" ? "all" : kits[0].name);
    fs::create_directories(folder);
    lock_run_folder(folder);
    if (fs::exists(folder / "results.csv"))
        throw InputError("the run folder " + folder.string() + " already holds results; give another --out");
    for (auto& job : jobs)
        job.folder = folder / (job.kit->name + "_" + job.corner);

    std::ofstream about(folder / "run.txt");
    about << "command: " << options.command_line << "\n"
          << "commit: " << project_commit() << "\n";
    for (const auto& kit : kits)
        about << "kit file: " << kit.file.string() << "\n";
    about << "jobs:";
    for (const auto& job : jobs)
        about << " " << job.kit->name << "/" << job.corner;
    about << "\nratio n: " << format(options.ratio) << "\n";
    fs::path cache = options.no_cache ? fs::path() : fs::absolute(options.cache.empty() ? default_cache() : options.cache);
    about << "cache: " << (cache.empty() ? "none" : cache.string()) << "\n";
    about.close();

    int slots = options.jobs > 0 ? options.jobs : affinity_cpus();
    print_line("run " + folder.filename().string() + ": " + std::to_string(jobs.size()) + " worker" +
               (jobs.size() == 1 ? "" : "s") + ", at most " + std::to_string(slots) + " at once, folder " +
               folder.string());

    // a signal stops the run, which ends its children first
    RunSignals signals(jobs.size() + 1);
    std::vector<std::string> stopped;
    auto stop = [&]() {
        print_line("run " + folder.filename().string() + ": stopped by " + signal_name(RunSignals::caught()) +
                   (stopped.empty() ? ", with no worker running" : ", which ended " + join(stopped, ", ")));
        return 128 + RunSignals::caught();
    };

    std::map<pid_t, const Job*> running;
    std::map<const Job*, int> status;
    std::size_t next = 0;
    while ((next < jobs.size() && !RunSignals::caught()) || !running.empty()) {
        while (next < jobs.size() && static_cast<int>(running.size()) < slots && !RunSignals::caught()) {
            const Job& job = jobs[next++];
            pid_t pid = start_worker(job.kit->file.string(), job.corner, job.folder, options.ratio, cache);
            running[pid] = &job;
            add_child(pid);
            print_line(job.kit->name + "/" + job.corner + ": worker " + std::to_string(pid) + " started");
        }
        if (running.empty())
            break;
        ChildEnd done = wait_for_child();
        auto it = running.find(done.pid);
        if (it == running.end())
            continue;
        const Job& job = *it->second;
        status[&job] = done.code;
        print_line(job.kit->name + "/" + job.corner + ": worker " + std::to_string(done.pid) +
                   " ended with status " + std::to_string(done.code));
        if (RunSignals::caught() && done.signalled)
            stopped.push_back("worker " + std::to_string(done.pid) + " of " + job.kit->name + "/" + job.corner);
        running.erase(it);
    }
    if (RunSignals::caught())
        return stop();

    std::vector<ResultRow> rows;
    std::vector<LadderRow> ladder;
    std::vector<const Job*> missing;
    for (const auto& job : jobs) {
        fs::path file = job.folder / "results.csv";
        if (!fs::exists(file) || !fs::exists(job.folder / "ladder.csv")) {
            missing.push_back(&job);
            continue;
        }
        auto part = read_results(file);
        rows.insert(rows.end(), part.begin(), part.end());
        auto rungs = read_ladder(job.folder / "ladder.csv");
        ladder.insert(ladder.end(), rungs.begin(), rungs.end());
    }
    write_results(folder / "results.csv", rows);
    write_ladder(folder / "ladder.csv", ladder);

    // cards of every worker, measured again in a fresh session
    std::vector<CardRow> card_rows;
    std::vector<CardCheck> card_checks;
    for (const auto& job : jobs) {
        if (!fs::exists(job.folder / "cards.csv"))
            continue;
        auto part = read_card_table(job.folder / "cards.csv");
        auto checks = read_card_checks(job.folder / "card_checks.csv");
        fs::create_directories(folder / "cards");
        for (const auto& row : part)
            fs::copy_file(job.folder / "cards" / row.file, folder / "cards" / row.file,
                          fs::copy_options::overwrite_existing);
        card_rows.insert(card_rows.end(), part.begin(), part.end());
        card_checks.insert(card_checks.end(), checks.begin(), checks.end());
    }
    int card_status = 0;
    if (!card_rows.empty()) {
        write_card_rows(folder / "cards.csv", card_rows);
        write_card_check_rows(folder / "card_checks.csv", card_checks);
        print_line("run " + folder.filename().string() + ": measuring " + std::to_string(card_rows.size()) +
                   " cards again in a fresh session");
        if (RunSignals::caught())
            return stop();
        card_status = check_cards_in_child(folder);
        if (RunSignals::caught() && card_status > 128)
            stopped.push_back("the card check");
        else if (card_status == 0)
            print_card_summary(folder);
    }
    if (RunSignals::caught())
        return stop();

    std::size_t failed = std::count_if(rows.begin(), rows.end(), [](const ResultRow& row) { return !row.ok; });
    bool all_ok = missing.empty() && failed == 0 && card_status == 0;
    for (const auto& [job, code] : status)
        all_ok = all_ok && code == 0;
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
    for (const Job* job : missing)
        print_line(job->kit->name + "/" + job->corner + ": no results; the deck and log are in " +
                   job->folder.string());
    print_line("run " + folder.filename().string() + ": " + std::to_string(rows.size()) + " rows, " +
               std::to_string(failed) + " failed, " + std::to_string(missing.size()) + " of " +
               std::to_string(jobs.size()) + " workers without results: " + (all_ok ? "complete" : "INCOMPLETE"));
    std::cout << folder.string() << std::endl;
    return all_ok ? 0 : 1;
}

}
