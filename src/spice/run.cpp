#include "spice/run.h"
#include "card/cards.h"
#include "report/csv.h"
#include "spice/cache.h"
#include "spice/deck.h"
#include "error.h"
#include "trend/class_trends.h"
#include "findings/findings.h"
#include "kit/kit.h"
#include "kit/liberty.h"
#include "spice/progress.h"
#include "report/results.h"
#include "spice/session.h"
#include "spice/signals.h"
#include "text.h"
#include "spice/worker.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <optional>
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

fs::path self_executable()
{
    return fs::read_symlink("/proc/self/exe");
}

// this program again, in a child process with arguments after the program's own name
pid_t start_self(const std::vector<std::string>& arguments, const std::string& what)
{
    std::string program = self_executable().string();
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

// measures the cards of a folder again in a child process, which has a fresh ngspice session
int check_cards_in_child(const fs::path& folder)
{
    pid_t pid = start_self({"cards", "check", "--run", fs::absolute(folder).string(), "--parent",
                            std::to_string(::getpid())},
                           "the card check of " + folder.string());
    add_child(pid);
    return wait_for_child(pid).code;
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

void print_summary(const std::vector<ResultRow>& rows, const std::vector<Finding>& findings, std::ostream& out)
{
    std::vector<std::string> classes, corners;
    for (const auto& row : rows) {
        if (std::find(classes.begin(), classes.end(), row.device_class) == classes.end())
            classes.push_back(row.device_class);
        if (std::find(corners.begin(), corners.end(), row.corner) == corners.end())
            corners.push_back(row.corner);
    }
    double ratio = rows.empty() ? 4 : rows[0].two_current.ratio;
    out << "worst V_T error in mV over the geometries of each class, with the W/L in um of that device\n"
        << "  the error is V_T less the method's reference, ngspice's own vth at the same bias: the mean at V_GS1 and "
           "V_GS2 for two-current (n = "
        << format(ratio)
        << "), the mean at the lowest and highest point for linear regression, and vth at the gm peak for maximum "
           "gm\n";
    out << "  " << std::left << std::setw(16) << "class" << " " << std::setw(8) << "corner" << " " << std::setw(16)
        << "temperature" << std::right;
    for (Method method : methods)
        out << "    " << std::left << std::setw(18) << method_title(method) << std::right;
    out << "\n";

    // a corner at 25 C gives its 25 C rows from the Liberty run, so they are printed once
    auto temperature_of = [&](const std::string& device, const std::string& corner,
                              const std::string& role) -> std::optional<double> {
        for (const auto& row : rows) {
            if (row.device_class == device && row.corner == corner && row.role == role)
                return row.temperature;
        }
        return std::nullopt;
    };
    bool shared = false;
    for (const auto& device : classes) {
        for (const auto& corner : corners) {
            auto liberty = temperature_of(device, corner, "liberty");
            bool at_room = liberty && std::fabs(*liberty - room_temperature) < 1e-9;
            shared = shared || at_room;
            for (const std::string role : {"liberty", "25C"}) {
                if (role == "25C" && at_room)
                    continue;
                auto temperature = temperature_of(device, corner, role);
                std::string label = !temperature  ? role
                                    : role == "25C" ? format(*temperature) + " C"
                                                    : "Liberty " + format(*temperature) + " C" + (at_room ? " *" : "");
                out << "  " << std::left << std::setw(16) << device << " " << std::setw(8) << corner << " "
                    << std::setw(16) << label << std::right;
                bool any = false;
                for (Method method : methods) {
                    auto worst = worst_error(rows, device, corner, role, method);
                    if (!worst)
                        continue;
                    any = true;
                    const auto& row = rows[worst->row];
                    out << std::setw(9) << fixed(worst->error_mv, 2) << " " << std::left << std::setw(12)
                        << (format(row.width) + "/" + format(row.length)) << std::right;
                }
                out << (any ? "\n" : "not run\n");
            }
        }
    }
    if (shared)
        out << "  * the Liberty temperature is 25 C, so one run gives the Liberty and the 25 C rows, printed once\n";
    for (const auto& name : finding_names) {
        auto count = std::count_if(findings.begin(), findings.end(), [&](const Finding& f) { return f.finding == name; });
        out << count << " " << name << " finding" << (count == 1 ? "" : "s") << "\n";
    }
}

// lists each failed device on standard error; true when any failed
bool report_failures(const std::vector<ResultRow>& rows, const std::string& prefix, const fs::path& folder)
{
    bool failed = false;
    for (const auto& row : rows) {
        if (row.ok)
            continue;
        failed = true;
        print_line(prefix + row.device_class + " W=" + format(row.width) + " L=" + format(row.length) + " " +
                   row.role + ": " + row.reason);
    }
    if (failed)
        print_line(prefix + "deck and log in " + fs::absolute(folder).string());
    return failed;
}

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

void print_card_summary(const fs::path& folder)
{
    auto rows = read_card_table(folder / "cards.csv");
    std::size_t classes = 0, written = 0, missed = 0;
    std::vector<std::string> libraries;
    for (const auto& row : rows) {
        if (row.kind != "cell") {
            ++classes;
            continue;
        }
        (row.written == "yes" ? written : missed) += 1;
        std::string library = row.kit + "_" + row.corner + ".lib";
        if (std::find(libraries.begin(), libraries.end(), library) == libraries.end())
            libraries.push_back(library);
    }
    std::string name = folder.filename().string();
    if (libraries.empty())
        print_line("run " + name + ": no cell card fitted, so the run writes no card library");
    else
        print_line("run " + name + ": " + std::to_string(written) + " of " + std::to_string(written + missed) +
                   " cell cards written to the card library (cards/" + join(libraries, ", cards/") + ")" +
                   (written == 0 ? ", which holds no card" : ""));
    if (missed > 0)
        print_line("run " + name + ": " + std::to_string(missed) + " cell card" + (missed == 1 ? "" : "s") +
                   " not written, because the check-set error is " + fixed(card_error_bound * 100, 0) +
                   "% or more; each stands in signoff/pending by name until it passes");
    print_line("run " + name + ": " + std::to_string(classes) + " class card" + (classes == 1 ? "" : "s") +
               " reported in cards.csv and never written to the card library");
}

fs::path default_cache()
{
    return self_executable().parent_path() / "cache";
}

int run_worker_process(const std::string& kit_name, const std::string& corner, const fs::path& folder, double ratio,
                       const fs::path& cache)
{
    Kit kit = load_kit(kit_name);
    WorkerOptions options;
    options.corner = corner;
    options.folder = folder;
    options.ratio = ratio;
    options.cache = cache;
    try {
        auto rows = run_worker(kit, options).rows;
        bool failed = report_failures(rows, kit.name + "/" + corner + ": ", folder);
        return failed ? 1 : 0;
    } catch (const std::exception& error) {
        print_line(kit.name + "/" + corner + ": " + error.what());
        print_line(kit.name + "/" + corner + ": deck and log in " + fs::absolute(folder).string());
        return Session::instance().exited() ? 3 : 2;
    }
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

// every device of the cells must be a listed cell geometry of its class
void check_cell_devices(const fs::path& netlist, const Kit& kit)
{
    std::ifstream in(netlist);
    if (!in)
        throw InputError("cannot read the cell netlist " + netlist.string());
    for_each_card(in, [&](int line, const std::string& card) {
        char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(card[0])));
        if (kind != 'x' && kind != 'm')
            return;
        std::string at = netlist.string() + ":" + std::to_string(line);
        NetlistDevice used = read_netlist_device(card, kit, at);
        if (!used.device)
            throw InputError(at + ": the cells use model " + used.model + ", which is no device class of kit " +
                             kit.name);
        const auto& size = used.geometry;
        bool listed = false;
        for (const auto& geometry : used.device->geometries) {
            bool cell = std::find(geometry.sets.begin(), geometry.sets.end(), "cell") != geometry.sets.end();
            if (cell && std::fabs(geometry.width - size.width) < 1e-9 &&
                std::fabs(geometry.length - size.length) < 1e-9 && geometry.fingers == size.fingers)
                listed = true;
        }
        if (!listed)
            throw InputError(at + ": the cells use " + used.device->name + " W=" + format(size.width) +
                             " L=" + format(size.length) +
                             (size.fingers > 1 ? " ng=" + std::to_string(size.fingers) : std::string()) + ", which " +
                             kit.file.string() + " does not list among the cell geometries");
    });
}

// Measures every kept card again in a fresh session and prints the largest
// difference from the recorded error, with the cell cards written and not.
int print_card_bench(const Kit& kit, const fs::path& folder, const std::vector<CardResult>& fitted)
{
    std::size_t cells = std::count_if(fitted.begin(), fitted.end(), [](const CardResult& r) { return r.kind == "cell"; });
    if (cells == 0)
        throw InputError("the card bench of kit " + kit.name + " fitted no cell card");
    int status = check_cards_in_child(folder);
    if (status != 0)
        throw InputError("measuring the cards of " + folder.string() + " again ended with status " +
                         std::to_string(status));
    auto rows = read_card_table(folder / "cards.csv");
    double difference = 0;
    std::size_t written = 0, not_written = 0;
    for (const auto& row : rows) {
        if (row.remeasured < 0)
            throw InputError("card " + row.model + " was not measured again");
        difference = std::max(difference, std::fabs(row.remeasured - row.worst) * 100);
        if (row.kind != "cell")
            continue;
        (row.written == "yes" ? written : not_written) += 1;
        std::cout << row.model << "_worst_pct = " << fixed(row.worst * 100, 3) << "\n";
    }
    std::cout << "cards_measured_again = " << rows.size() << "\n";
    std::cout << "cell_cards_written = " << written << "\n";
    std::cout << "cell_cards_not_written = " << not_written << "\n";
    std::cout << "card_remeasure_difference_pp = " << fixed(difference, 4) << "\n";
    return 0;
}

int run_bench(const std::string& name, const std::string& kit_name, double ratio)
{
    if (name != "threshold" && name != "card")
        throw InputError("unknown bench '" + name + "' (benches: threshold, card)");
    auto variable = [](const char* key) {
        const char* value = std::getenv(key);
        if (!value || !*value)
            throw InputError(std::string("bench mode needs ") + key + " in the environment");
        return std::string(value);
    };
    auto number = [&](const char* key) {
        std::string text = variable(key);
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (*end)
            throw InputError(std::string(key) + " is '" + text + "', not a number");
        return value;
    };

    Kit kit = load_kit(kit_name);
    std::string corner_name = variable("SIGNOFF_CORNER");
    const Corner& corner = kit.corner(corner_name);
    double vdd = number("SIGNOFF_VDD");
    double temperature = number("SIGNOFF_TEMP");
    fs::path header = variable("SIGNOFF_HEADER");
    fs::path folder = variable("SIGNOFF_DIR");
    if (std::fabs(vdd - corner.header.nominal_voltage) > 1e-6)
        throw InputError("SIGNOFF_VDD is " + format(vdd) + " V but " + corner.liberty.filename().string() +
                         " gives nom_voltage " + format(corner.header.nominal_voltage) + " V for corner " +
                         corner.name);
    if (std::fabs(temperature - corner.header.nominal_temperature) > 1e-6)
        throw InputError("SIGNOFF_TEMP is " + format(temperature) + " C but " + corner.liberty.filename().string() +
                         " gives nom_temperature " + format(corner.header.nominal_temperature) + " C for corner " +
                         corner.name);
    if (!fs::is_regular_file(header))
        throw InputError("SIGNOFF_HEADER " + header.string() + " does not exist");

    fs::path netlist = variable("SIGNOFF_NETLIST");
    check_cell_devices(netlist, kit);
    std::vector<std::string> cells;
    for (const auto& cell : kit.cells)
        cells.push_back(cell.name);
    read_liberty_file(corner.liberty, cells, corner.header.time_unit);

    WorkerOptions options;
    options.corner = corner.name;
    options.folder = folder / "worker";
    options.ratio = ratio;
    options.models = ".include " + fs::absolute(header).string() + "\n.include " + fs::absolute(netlist).string();
    options.progress_prefix = "bench " + name + " " + kit.name + "/" + corner.name + ": ";
    options.cards = name == "card" ? CardClasses::cell_classes : CardClasses::none;
    options.ladder = name != "card";
    auto results = run_worker(kit, options);
    const auto& rows = results.rows;

    if (report_failures(rows, "", options.folder))
        return 1;
    if (name == "card")
        return print_card_bench(kit, options.folder, results.cards);

    double landing = 0;
    for (const auto& row : rows)
        landing = std::max(landing, std::fabs(row.two_current.landing) * 1e3);
    for (const auto& device : kit.classes) {
        for (Method method : methods) {
            std::string stem = device.name + "_" + figure_prefix(method) + "vt_error";
            for (const char* role : {"liberty", "25C"}) {
                auto worst = worst_error(rows, device.name, corner.name, role, method);
                if (!worst)
                    throw InputError("no results for class " + device.name + " at " + role);
                std::cout << stem << "_" << (std::string(role) == "liberty" ? "liberty" : "25c")
                          << "_mv = " << fixed(std::fabs(worst->error_mv), 3) << "\n";
            }
            auto worst = worst_error(rows, device.name, corner.name, "", method);
            std::cout << stem << "_mv = " << fixed(std::fabs(worst->error_mv), 3) << "\n";
        }
    }
    std::cout << "method_disagreements = " << method_findings(kit, rows).size() << "\n";
    double margin = 1e9;
    for (const auto& device : kit.classes)
        margin = std::min(margin, sweep_end(device, corner) - vdd);
    std::cout << "landing_mv = " << fixed(landing, 3) << "\n";
    std::cout << "sweep_margin_v = " << fixed(margin, 3) << "\n";
    return 0;
}

int check_card_folder(const fs::path& run)
{
    fs::path folder = fs::absolute(run);
    auto rows = read_card_table(folder / "cards.csv");
    auto checks = read_card_checks(folder / "card_checks.csv");
    fs::path work = folder / "cards" / "check";
    fs::create_directories(work);
    fs::current_path(work);
    if (setenv("HOME", work.c_str(), 1) != 0)
        throw InputError("cannot set HOME to " + work.string());
    Session& session = Session::instance();
    session.initialize(work / "ngspice.log");

    auto remeasured = remeasure_cards(session, folder / "cards", rows, checks);
    std::map<std::string, std::vector<const CardRow*>> libraries;
    for (std::size_t k = 0; k < rows.size(); ++k) {
        auto& row = rows[k];
        row.remeasured = remeasured[k];
        if (row.kind == "cell") {
            row.written = card_written(row.worst, row.remeasured) ? "yes" : "no";
            libraries[row.kit + "_" + row.corner].push_back(&row);
        } else {
            row.written = "reported";
        }
        print_line("card " + row.model + " of " + row.kit + "/" + row.corner + ": recorded " +
                   fixed(row.worst * 100, 3) + "%, measured again " + fixed(row.remeasured * 100, 3) + "%, " +
                   (row.kind == "cell" ? (row.written == "yes" ? "written" : "not written") : "class card, reported"));
    }
    write_card_rows(folder / "cards.csv", rows);

    // card library of each kit and corner
    for (const auto& [name, members] : libraries) {
        std::string text = "* uvt-kitcheck card library " + name + ", written by uvt-kitcheck cards check\n"
                           "* cell cards whose worst check-set error, recorded and measured again, is below " +
                           fixed(card_error_bound * 100, 0) + "%\n";
        for (const CardRow* row : members) {
            if (row->written != "yes")
                text += "* not written: " + row->model + ", worst " + fixed(std::max(row->worst, row->remeasured) * 100, 2) +
                        "%, kept in " + row->file + "\n";
        }
        for (const CardRow* row : members) {
            if (row->written == "yes")
                text += "\n" + read_text(folder / "cards" / row->file);
        }
        write_whole_file(folder / "cards" / (name + ".lib"), [&](std::ostream& out) { out << text; });
    }
    return 0;
}

int check_cache_folder(const fs::path& folder)
{
    const CacheCheck check = check_cache(folder);

    // one line for each file that is not a whole entry
    const std::map<CacheFinding::Kind, std::pair<std::string, std::string>> kinds = {
        {CacheFinding::Kind::damaged, {"damaged entry", "damaged entries"}},
        {CacheFinding::Kind::unreadable, {"unreadable entry", "unreadable entries"}},
        {CacheFinding::Kind::temporary, {"temporary file", "temporary files"}},
        {CacheFinding::Kind::other, {"other file", "other files"}},
    };
    std::map<CacheFinding::Kind, std::size_t> counts;
    for (const auto& finding : check.findings) {
        std::cout << kinds.at(finding.kind).first << " " << finding.file.string() << " " << finding.cause << "\n";
        ++counts[finding.kind];
    }

    // summary
    std::vector<std::string> found;
    for (const auto& [kind, count] : counts)
        found.push_back(std::to_string(count) + " " + (count == 1 ? kinds.at(kind).first : kinds.at(kind).second));
    std::cout << folder.string() << ": " << check.whole << " whole entr" << (check.whole == 1 ? "y" : "ies");
    for (const auto& item : found)
        std::cout << ", " << item;
    std::cout << std::endl;

    if (found.empty())
        return 0;
    std::string message = "cache folder " + folder.string() + " holds " + join(found, ", ") + ", listed above.";
    if (counts.count(CacheFinding::Kind::damaged))
        message += " Deleting a damaged entry makes the next run recompute it.";
    if (counts.count(CacheFinding::Kind::temporary))
        message += " A temporary file can be deleted once no run writes to the folder.";
    throw InputError(message);
}

int list_kits()
{
    for (const auto& name : known_kits()) {
        Kit kit = load_kit(name);
        std::cout << "kit " << kit.name << " (" << kit.file.string() << ")\n";
        for (const auto& device : kit.classes) {
            std::cout << "  class " << std::left << std::setw(16) << device.name << std::right
                      << (device.polarity == Polarity::p ? " p" : " n") << "  rated supply " << format(device.rated_supply)
                      << " V, " << device.geometries.size() << " geometries, ";
            const auto& range = device.range;
            if (device.binned)
                std::cout << device.bins.size() << " model bins\n";
            else
                std::cout << "not binned, L from " << format(range.lmin) << " to " << format(range.lmax)
                          << ", W per finger from " << format(range.wmin) << " to " << format(range.wmax) << " ("
                          << range.source << ")\n";
        }
        for (const auto& corner : kit.corners) {
            const auto& h = corner.header;
            std::cout << "  corner " << corner.name << ": " << corner.liberty.filename().string() << "\n"
                      << "    nom_voltage " << format(h.nominal_voltage) << " V, nom_temperature "
                      << format(h.nominal_temperature) << " C, operating_conditions " << h.operating_conditions
                      << "\n"
                      << "    input_threshold_pct rise/fall " << format(h.input_threshold_pct_rise) << "/"
                      << format(h.input_threshold_pct_fall) << ", output_threshold_pct rise/fall "
                      << format(h.output_threshold_pct_rise) << "/" << format(h.output_threshold_pct_fall) << "\n"
                      << "    slew thresholds lower/upper rise " << format(h.slew_lower_threshold_pct_rise) << "/"
                      << format(h.slew_upper_threshold_pct_rise) << ", fall " << format(h.slew_lower_threshold_pct_fall)
                      << "/" << format(h.slew_upper_threshold_pct_fall) << ", slew_derate_from_library "
                      << format(h.slew_derate_from_library) << "\n"
                      << "    time_unit " << format(h.time_unit) << " s, voltage_unit " << format(h.voltage_unit)
                      << " V, capacitive_load_unit " << format(h.capacitive_load_unit) << " F\n";
        }
    }
    return 0;
}

}
