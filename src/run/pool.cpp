#include "run/pool.h"
#include "error.h"
#include "findings/findings.h"
#include "kit/kit.h"
#include "run/merge.h"
#include "run/progress.h"
#include "run/worker.h"
#include "signals.h"
#include "text.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <functional>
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

std::vector<std::string> worker_arguments(const WorkerFolder& worker, const std::string& ratio, const fs::path& cache)
{
    std::vector<std::string> arguments = {"worker", "--kit", worker.kit->file.string(), "--corner", worker.corner,
                                          "--folder", worker.folder.string(), "--ratio", ratio,
                                          "--parent", std::to_string(::getpid())};
    if (!cache.empty()) {
        arguments.push_back("--cache");
        arguments.push_back(cache.string());
    }
    return arguments;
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

// Starts a worker for each folder, at most slots at once, with the arguments
// that the function gives, and waits for them. Returns the exit status of
// each, in their order.
std::vector<int> run_workers(const fs::path& folder, const std::vector<WorkerFolder>& workers, int slots,
                             const std::function<std::vector<std::string>(const WorkerFolder&)>& arguments,
                             std::vector<std::string>& stopped)
{
    print_line("run " + folder.filename().string() + ": " + std::to_string(workers.size()) + " worker" +
               (workers.size() == 1 ? "" : "s") + ", at most " + std::to_string(slots) + " at once, folder " +
               folder.string());

    std::map<pid_t, std::size_t> running;
    std::vector<int> status(workers.size(), -1);
    std::size_t next = 0;
    while ((next < workers.size() && !RunSignals::caught()) || !running.empty()) {
        while (next < workers.size() && static_cast<int>(running.size()) < slots && !RunSignals::caught()) {
            const WorkerFolder& worker = workers[next];
            pid_t pid = start_self(arguments(worker), "a worker for " + worker.kit->name + "/" + worker.corner);
            running[pid] = next++;
            add_child(pid);
            print_line(worker.kit->name + "/" + worker.corner + ": worker " + std::to_string(pid) + " started");
        }
        if (running.empty())
            break;
        ChildEnd done = wait_for_child();
        auto it = running.find(done.pid);
        if (it == running.end())
            continue;
        const WorkerFolder& worker = workers[it->second];
        status[it->second] = done.code;
        print_line(worker.kit->name + "/" + worker.corner + ": worker " + std::to_string(done.pid) +
                   " ended with status " + std::to_string(done.code));
        if (RunSignals::caught() && done.signalled)
            stopped.push_back("worker " + std::to_string(done.pid) + " of " + worker.kit->name + "/" + worker.corner);
        running.erase(it);
    }
    return status;
}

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

    // one worker per kit and corner
    std::vector<WorkerFolder> workers;
    for (const auto& kit : kits) {
        for (const auto& corner : kit.chosen_corners(options.corners))
            workers.push_back({&kit, corner, {}});
    }

    const ShippedDelays shipped = read_shipped_delays(kits, options.corners);

    fs::path folder = run_folder(options, options.kit == "all" ? "all" : kits[0].name);
    fs::create_directories(folder);
    lock_run_folder(folder);
    if (fs::exists(folder / "results.csv"))
        throw InputError("the run folder " + folder.string() + " already holds results; give another --out");
    for (auto& worker : workers)
        worker.folder = worker_folder(folder, worker.kit->name, worker.corner);

    fs::path cache = options.no_cache ? fs::path() : fs::absolute(options.cache.empty() ? default_cache() : options.cache);
    RunAbout about;
    about.command = options.command_line;
    about.commit = project_commit();
    for (const auto& kit : kits)
        about.kit_files.push_back(kit.file);
    for (const auto& worker : workers)
        about.jobs.push_back({worker.kit->name, worker.corner});
    about.ratio = format(options.ratio, 10);
    about.cache = cache.empty() ? "none" : cache.string();
    about.stage = options.extract ? "extract" : "";
    write_run_about(folder, about);

    // a signal stops the run, which ends its children first
    RunSignals signals(workers.size() + 1);
    std::vector<std::string> stopped;
    int slots = options.jobs > 0 ? options.jobs : affinity_cpus();
    auto status = run_workers(folder, workers, slots, [&](const WorkerFolder& worker) {
        auto arguments = worker_arguments(worker, about.ratio, cache);
        if (options.extract)
            arguments.push_back("--no-cards");
        return arguments;
    }, stopped);
    if (RunSignals::caught())
        return report_stop(folder, stopped);

    bool workers_ok = std::all_of(status.begin(), status.end(), [](int code) { return code == 0; });
    int result = merge_workers(folder, kits, workers, shipped, workers_ok, stopped);
    if (!RunSignals::caught())
        std::cout << folder.string() << std::endl;
    return result;
}

int fit_run(const FitOptions& options)
{
    const fs::path folder = fs::absolute(options.run);
    if (!fs::is_directory(folder))
        throw InputError("the run folder " + folder.string() + " does not exist");
    if (!fs::exists(folder / "results.csv"))
        throw InputError(folder.string() + " holds no results.csv; fit takes a run folder that extract made");
    const RunAbout about = read_run_about(folder);
    if (about.stage != "extract")
        throw InputError(folder.string() + " was not made by extract, as its run.txt has no line 'stage: extract'; "
                         "fit takes a run folder that extract made");
    lock_run_folder(folder);
    if (fs::exists(folder / "cards.csv"))
        throw InputError(folder.string() + " already holds cards in cards.csv; fit takes a run folder of extract "
                         "without cards");

    // the jobs of the extract run
    std::vector<Kit> kits;
    for (const auto& file : about.kit_files)
        kits.push_back(load_kit(file.string()));
    std::vector<WorkerFolder> workers;
    for (const auto& [name, corner] : about.jobs)
        workers.push_back({&job_kit(kits, name, corner, folder), corner, worker_folder(folder, name, corner)});
    fs::path cache = !options.cache.empty() ? fs::absolute(options.cache)
                     : about.cache == "none"  ? fs::path()
                                              : fs::path(about.cache);
    std::ofstream note(folder / "run.txt", std::ios::app);
    note << "fit command: " << options.command_line << "\n"
         << "fit commit: " << project_commit() << "\n"
         << "fit cache: " << (cache.empty() ? "none" : cache.string()) << "\n";
    note.close();
    if (!note)
        throw InputError("cannot write " + (folder / "run.txt").string());

    RunSignals signals(workers.size() + 1);
    std::vector<std::string> stopped;
    int slots = options.jobs > 0 ? options.jobs : affinity_cpus();
    const fs::path results = folder / "results.csv";
    auto status = run_workers(folder, workers, slots, [&](const WorkerFolder& worker) {
        auto arguments = worker_arguments(worker, about.ratio, cache);
        arguments.push_back("--refit");
        arguments.push_back(results.string());
        return arguments;
    }, stopped);
    if (RunSignals::caught())
        return report_stop(folder, stopped);

    // The cards are merged only when every worker ended well, so that a
    // failed fit leaves no cards.csv in the run folder and can be run again.
    std::size_t fitted = 0;
    bool workers_ok = true;
    for (std::size_t k = 0; k < workers.size(); ++k) {
        if (status[k] != 0) {
            workers_ok = false;
            print_line(workers[k].kit->name + "/" + workers[k].corner + ": no cards; the deck and log are in " +
                       workers[k].folder.string());
        } else if (fs::exists(workers[k].folder / "cards.csv")) {
            ++fitted;
        }
    }
    int card_status = workers_ok ? merge_cards(folder, workers, stopped) : 0;
    if (RunSignals::caught())
        return report_stop(folder, stopped);

    bool all_ok = workers_ok && card_status == 0;
    print_line("run " + folder.filename().string() + ": " + std::to_string(fitted) + " of " +
               std::to_string(workers.size()) + " workers fitted cards: " + (all_ok ? "complete" : "INCOMPLETE"));
    std::cout << folder.string() << std::endl;
    return all_ok ? 0 : 1;
}

}
