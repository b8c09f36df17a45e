#include "error.h"
#include "kit/kit.h"
#include "extract/linear_regression.h"
#include "extract/maximum_gm.h"
#include "run/progress.h"
#include "extract/results.h"
#include "run/pool.h"
#include "run/standalone_deck.h"
#include "spice/session.h"
#include "text.h"
#include "extract/two_current.h"
#include "extract/thresholds.h"
#include "run/worker.h"

#include <CLI/CLI.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <csignal>
#include <cstdlib>
#include <cstring>
#include <deque>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <thread>

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

namespace fs = std::filesystem;

using namespace uvt;

namespace {

constexpr double excess = 0.3;
constexpr double ratio = 4;
constexpr double agreement_mv = 1;
constexpr int progress_every = 50;

const char* const folder_marker = ".per_deck_batch";

class BenchError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Options {
    std::string kit = "sky130";
    int jobs = 3;
    fs::path folder = "build/per_deck_batch_run";
    fs::path tool;
    fs::path report;
    std::vector<std::string> corners;
    int limit_devices = 0;
    std::string command_line;
};

std::string format(double value, int digits = 10)
{
    return significant(value, digits);
}

void write_text(const fs::path& file, const std::string& text)
{
    std::ofstream out(file, std::ios::binary);
    out << text;
    if (!out)
        throw BenchError("cannot write " + file.string());
}

// processes

struct Usage {
    double wall = 0;
    double cpu = 0;
};

double children_cpu()
{
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    auto seconds = [](const timeval& time) { return time.tv_sec + time.tv_usec * 1e-6; };
    return seconds(usage.ru_utime) + seconds(usage.ru_stime);
}

class Meter {
public:
    Meter() : start_(std::chrono::steady_clock::now()), cpu_(children_cpu()) {}

    Usage stop() const
    {
        return {std::chrono::duration<double>(std::chrono::steady_clock::now() - start_).count(),
                children_cpu() - cpu_};
    }

private:
    std::chrono::steady_clock::time_point start_;
    double cpu_;
};

std::string quote_command(const std::vector<std::string>& arguments)
{
    std::vector<std::string> words;
    for (const auto& argument : arguments)
        words.push_back(argument.find_first_of(" \t'\"") == std::string::npos ? argument : "'" + argument + "'");
    return join(words, " ");
}

// The child gets the environment and folder before exec, so the parent
// builds every string first and the child only calls async-safe functions.
pid_t start_process(const std::vector<std::string>& arguments, const fs::path& folder, const fs::path& log,
                    const std::map<std::string, std::string>& overrides)
{
    std::vector<std::string> environment;
    for (char** entry = environ; *entry; ++entry) {
        std::string text = *entry;
        std::string name = text.substr(0, text.find('='));
        if (!overrides.count(name))
            environment.push_back(text);
    }
    for (const auto& [name, value] : overrides)
        environment.push_back(name + "=" + value);

    std::vector<char*> argv, envp;
    std::vector<std::string> argument_copies = arguments;
    for (auto& argument : argument_copies)
        argv.push_back(argument.data());
    argv.push_back(nullptr);
    for (auto& entry : environment)
        envp.push_back(entry.data());
    envp.push_back(nullptr);
    std::string folder_text = folder.string();
    std::string log_text = log.string();

    pid_t pid = fork();
    if (pid < 0)
        throw BenchError("cannot start " + quote_command(arguments) + ": " + std::strerror(errno));
    if (pid == 0) {
        if (!folder_text.empty() && chdir(folder_text.c_str()) != 0)
            _exit(126);
        int output = open(log_text.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        int input = open("/dev/null", O_RDONLY);
        if (output < 0 || input < 0)
            _exit(126);
        dup2(input, 0);
        dup2(output, 1);
        dup2(output, 2);
        execve(argv[0], argv.data(), envp.data());
        _exit(127);
    }
    return pid;
}

int exit_code(int status)
{
    return WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
}

int wait_for(pid_t pid)
{
    int status = 0;
    while (waitpid(pid, &status, 0) < 0) {
        if (errno != EINTR)
            throw BenchError("waiting for process " + std::to_string(pid) + " failed");
    }
    return exit_code(status);
}

fs::path find_program(const std::string& name)
{
    const char* path = std::getenv("PATH");
    std::istringstream folders(path ? path : "");
    for (std::string folder; std::getline(folders, folder, ':');) {
        fs::path candidate = fs::path(folder.empty() ? "." : folder) / name;
        if (access(candidate.c_str(), X_OK) == 0)
            return fs::absolute(candidate);
    }
    throw BenchError(name + " is not on PATH");
}

// tool runs

struct ToolRun {
    std::string name;
    std::vector<std::string> arguments;
    fs::path folder;
    fs::path log;
    Usage usage;
    int analyses = 0;
    int from_cache = 0;
};

// extraction analyses of the log, and those of them served from the cache
void count_analyses(ToolRun& run)
{
    static const std::regex analysis(R"((diode_transfer|diode_sweep|transfer_lin|diode) at )");
    static const std::regex cached(R"((diode_transfer|diode_sweep|transfer_lin|diode) at [^\n]*, from the cache)");
    std::string text = read_text(run.log);
    run.analyses = static_cast<int>(
        std::distance(std::sregex_iterator(text.begin(), text.end(), analysis), std::sregex_iterator()));
    run.from_cache = static_cast<int>(
        std::distance(std::sregex_iterator(text.begin(), text.end(), cached), std::sregex_iterator()));
}

void run_tool(ToolRun& run, const Progress& progress)
{
    progress.stage(run.name + " run: " + quote_command(run.arguments));
    Meter meter;
    pid_t pid = start_process(run.arguments, {}, run.log, {});
    int code = wait_for(pid);
    run.usage = meter.stop();
    if (code != 0)
        throw BenchError("the " + run.name + " run '" + quote_command(run.arguments) + "' ended with status " +
                         std::to_string(code) + "; its folder is " + run.folder.string() + " and its output " +
                         run.log.string());
    count_analyses(run);
    progress.stage(run.name + " run: " + fixed(run.usage.wall, 1) + " s wall, " + fixed(run.usage.cpu, 1) +
                  " s CPU, " + std::to_string(run.from_cache) + " of " + std::to_string(run.analyses) +
                  " analyses from the cache");
}

// per-deck batch

enum class Stage { diode_transfer, diode, diode_sweep, transfer_lin, done };

const char* stage_name(Stage stage)
{
    switch (stage) {
    case Stage::diode_transfer:
        return "diode_transfer";
    case Stage::diode:
        return "diode";
    case Stage::diode_sweep:
        return "diode_sweep";
    case Stage::transfer_lin:
        return "transfer_lin";
    case Stage::done:
        break;
    }
    return "done";
}

struct Condition {
    const Corner* corner = nullptr;
    double temperature = room_temperature;
    std::vector<std::string> roles;
};

struct Chain {
    const Condition* condition = nullptr;
    const DeviceClass* device = nullptr;
    const Geometry* geometry = nullptr;
    fs::path folder;
    Stage stage = Stage::diode_transfer;
    StandaloneDeck deck;
    BiasChoice choice;
    TwoCurrentResult two;
    RegressionResult regression;
    MaximumGmResult maximum;

    bool p() const { return device->polarity == Polarity::p; }

    std::string label() const
    {
        return device->name + " W=" + format(geometry->width) + " L=" + format(geometry->length) + " at " +
               condition->corner->name + " " + format(condition->temperature) + " C";
    }

    fs::path deck_folder() const { return folder / stage_name(stage); }
};

// the stage's deck as uvt-kitcheck deck writes it, with the bias of the stages before it
StandaloneDeck stage_deck(const Chain& chain, const Kit& kit)
{
    TwoCurrentResult measured = chain.two;
    if (chain.stage == Stage::diode) {
        measured.low_current = chain.choice.low_current;
        measured.high_current = chain.choice.high_current;
    }
    return standalone_deck(kit, *chain.condition->corner, *chain.device, *chain.geometry, stage_name(chain.stage),
                           chain.condition->temperature, needs_measured_bias(stage_name(chain.stage)) ? &measured : nullptr);
}

// reads the deck's output and computes the stage's result with the worker's own functions
void finish_stage(Chain& chain)
{
    const fs::path folder = chain.deck_folder();
    const auto& data = chain.deck.data;
    const Instance& instance = chain.deck.circuit.instances.at(0);
    const double end = sweep_end(*chain.device, *chain.condition->corner);
    switch (chain.stage) {
    case Stage::diode_transfer: {
        Vectors vectors = read_deck_data(folder, data.at(0));
        chain.choice = choose_bias(device_curve(instance, vectors, end), excess, ratio);
        break;
    }
    case Stage::diode: {
        Vectors low = read_deck_data(folder, data.at(0));
        Vectors high = read_deck_data(folder, data.at(1));
        auto gate = [&](Vectors& vectors) {
            return gate_source(instance, vectors[gate_vector(instance)].at(0), vectors["supply"].at(0));
        };
        auto vth = [&](Vectors& vectors) { return vth_magnitude(*chain.device, vectors[instance.vth_vector].at(0)); };
        chain.two = two_current(chain.choice, ratio, gate(low), vth(low), gate(high), vth(high));
        break;
    }
    case Stage::diode_sweep: {
        Vectors vectors = read_deck_data(folder, data.at(0));
        TransferCurve curve = device_curve(instance, vectors, 1e9);
        chain.regression = linear_regression(curve.gate_voltage, curve.drain_current, curve.vth);
        break;
    }
    case Stage::transfer_lin: {
        Vectors vectors = read_deck_data(folder, data.at(0));
        chain.maximum = maximum_gm(device_curve(instance, vectors, end), linear_drain_voltage);
        break;
    }
    case Stage::done:
        break;
    }
}

// the first error line of a deck's log, empty when there is none
std::string first_error(const fs::path& log)
{
    std::istringstream in(read_text(log));
    for (std::string line; std::getline(in, line);) {
        if (is_error_line(line))
            return line;
    }
    return "";
}

struct Batch {
    std::vector<Condition> conditions;
    std::deque<Chain> chains;
    int decks = 0;
    Usage usage;
};

void build_chains(Batch& batch, const Kit& kit, const std::vector<std::string>& corners, int limit,
                  const fs::path& folder)
{
    for (const auto& name : corners) {
        const Corner& corner = kit.corner(name);
        double liberty = corner.header.nom_temperature;
        if (std::fabs(liberty - room_temperature) < 1e-9) {
            batch.conditions.push_back({&corner, liberty, {"liberty", "25C"}});
        } else {
            batch.conditions.push_back({&corner, liberty, {"liberty"}});
            batch.conditions.push_back({&corner, room_temperature, {"25C"}});
        }
    }
    for (const auto& condition : batch.conditions) {
        fs::path condition_folder = folder / (condition.corner->name + "_" + format(condition.temperature) + "C");
        for (const auto& device : kit.classes) {
            int taken = 0;
            for (const auto& geometry : device.geometries) {
                if (limit > 0 && taken++ >= limit)
                    break;
                Chain chain;
                chain.condition = &condition;
                chain.device = &device;
                chain.geometry = &geometry;
                chain.folder = condition_folder /
                               (device.name + "_W" + format(geometry.width) + "_L" + format(geometry.length));
                batch.chains.push_back(chain);
            }
        }
    }
}

std::size_t device_count(const Batch& batch)
{
    return batch.conditions.empty() ? 0 : batch.chains.size() / batch.conditions.size();
}

pid_t start_deck(Chain& chain, const Kit& kit, const fs::path& ngspice)
{
    fs::path folder = chain.deck_folder();
    chain.deck = stage_deck(chain, kit);
    write_standalone_deck(chain.deck, folder);
    return start_process({ngspice.string(), "-b", "deck.sp"}, folder, folder / "ngspice.log",
                         {{"HOME", folder.string()}});
}

void run_batch(Batch& batch, const Kit& kit, const fs::path& ngspice, int jobs, const Progress& progress)
{
    const int total = static_cast<int>(batch.chains.size()) * 4;
    progress.stage("batch: " + std::to_string(total) + " decks, " + std::to_string(device_count(batch)) +
                  " devices at " + std::to_string(batch.conditions.size()) +
                  " corner and temperature pairs, at most " + std::to_string(jobs) + " ngspice runs at once");

    // a chain that has just finished a deck goes to the front, so that few chains are open at a time
    std::deque<Chain*> ready;
    for (auto& chain : batch.chains)
        ready.push_back(&chain);
    std::map<pid_t, Chain*> running;

    Meter meter;
    try {
        while (!ready.empty() || !running.empty()) {
            while (!ready.empty() && static_cast<int>(running.size()) < jobs) {
                Chain* chain = ready.front();
                ready.pop_front();
                running[start_deck(*chain, kit, ngspice)] = chain;
            }

            int status = 0;
            pid_t pid = waitpid(-1, &status, 0);
            if (pid < 0) {
                if (errno == EINTR)
                    continue;
                throw BenchError("waiting for ngspice failed");
            }
            auto it = running.find(pid);
            if (it == running.end())
                continue;
            Chain& chain = *it->second;
            running.erase(it);
            ++batch.decks;

            fs::path folder = chain.deck_folder();
            int code = exit_code(status);
            if (code != 0)
                throw BenchError("deck " + (folder / "deck.sp").string() + ": ngspice ended with status " +
                                 std::to_string(code) + "; see " + (folder / "ngspice.log").string());
            std::string error = first_error(folder / "ngspice.log");
            if (!error.empty())
                throw BenchError("deck " + (folder / "deck.sp").string() + ": ngspice printed '" + error + "'");
            try {
                finish_stage(chain);
            } catch (const ExtractionError& failure) {
                throw BenchError(chain.label() + ", " + stage_name(chain.stage) + ": " + failure.what() +
                                 " (deck " + (folder / "deck.sp").string() + ")");
            } catch (const InputError& failure) {
                throw BenchError(chain.label() + ", " + stage_name(chain.stage) + ": " + failure.what());
            }
            chain.stage = static_cast<Stage>(static_cast<int>(chain.stage) + 1);
            if (chain.stage != Stage::done)
                ready.push_front(&chain);

            if (batch.decks % progress_every == 0 || batch.decks == total)
                progress.stage("batch: " + std::to_string(batch.decks) + " decks done, " +
                              std::to_string(total - batch.decks) + " left");
        }
    } catch (...) {
        for (const auto& [pid, chain] : running) {
            kill(pid, SIGTERM);
            wait_for(pid);
        }
        throw;
    }
    batch.usage = meter.stop();
    progress.stage("batch: " + fixed(batch.usage.wall, 1) + " s wall, " + fixed(batch.usage.cpu, 1) + " s CPU");
}

std::vector<ResultRow> batch_rows(const Batch& batch, const Kit& kit)
{
    std::vector<ResultRow> rows;
    for (const auto& chain : batch.chains) {
        ResultRow row;
        row.kit = kit.name;
        row.device_class = chain.device->name;
        row.polarity = chain.p() ? "p" : "n";
        row.width = chain.geometry->width;
        row.length = chain.geometry->length;
        row.sets = join(chain.geometry->sets, " ");
        row.corner = chain.condition->corner->name;
        row.temperature = chain.condition->temperature;
        row.ok = true;
        row.two_current = chain.two;
        row.regression = chain.regression;
        row.maximum_gm = chain.maximum;
        for (const auto& role : chain.condition->roles) {
            row.role = role;
            rows.push_back(row);
        }
    }
    return rows;
}

// comparison

struct Difference {
    double mv = -1;
    const ResultRow* tool = nullptr;
    const ResultRow* batch = nullptr;
};

bool same_size(double a, double b)
{
    return std::fabs(a - b) <= 1e-6 * std::max(1.0, std::fabs(b));
}

std::map<Method, Difference> compare(const std::vector<ResultRow>& batch, const std::vector<ResultRow>& tool,
                                     const fs::path& tool_file)
{
    std::map<Method, Difference> largest;
    for (const auto& row : batch) {
        const ResultRow* match = nullptr;
        for (const auto& candidate : tool) {
            if (candidate.device_class == row.device_class && candidate.corner == row.corner &&
                candidate.role == row.role && same_size(candidate.width, row.width) &&
                same_size(candidate.length, row.length))
                match = &candidate;
        }
        std::string device = row.device_class + " W=" + format(row.width) + " L=" + format(row.length) + " at " +
                             row.corner + " " + row.role;
        if (!match)
            throw BenchError(tool_file.string() + " has no row for " + device);
        if (!match->ok)
            throw BenchError(tool_file.string() + " gives " + device + " as failed: " + match->reason);
        for (Method method : methods) {
            double mv = std::fabs(reported_threshold(row, method) - reported_threshold(*match, method)) * 1e3;
            if (!std::isfinite(mv))
                throw BenchError("the difference of " + method_title(method) + " V_T for " + device +
                                 " is not finite");
            Difference& entry = largest[method];
            if (mv > entry.mv)
                entry = {mv, match, &row};
        }
    }
    return largest;
}

// report

std::string size_pair(const ResultRow& row)
{
    return format(row.width, 6) + "/" + format(row.length, 6);
}

std::string seconds(double value)
{
    return fixed(value, 1);
}

std::string ratio_text(double numerator, double denominator)
{
    if (!(denominator > 0))
        return "not defined";
    return fixed(numerator / denominator, 1);
}

void list_table(std::ostream& out, const std::vector<std::string>& header,
                const std::vector<std::vector<std::string>>& rows)
{
    out << ".. list-table::\n   :header-rows: 1\n\n";
    auto emit = [&out](const std::vector<std::string>& cells) {
        for (std::size_t k = 0; k < cells.size(); ++k)
            out << (k == 0 ? "   * - " : "     - ") << cells[k] << "\n";
    };
    emit(header);
    for (const auto& row : rows)
        emit(row);
    out << "\n";
}

std::string heading(const std::string& text, char underline)
{
    return text + "\n" + std::string(text.size(), underline) + "\n\n";
}

std::string literal(const std::string& text)
{
    return "``" + text + "``";
}

struct Findings {
    std::string commit;
    const Options* options = nullptr;
    const Kit* kit = nullptr;
    std::vector<std::string> corners;
    fs::path ngspice;
    std::string ngspice_version;
    const ToolRun* cold = nullptr;
    const ToolRun* warm = nullptr;
    const Batch* batch = nullptr;
    std::size_t compared_rows = 0;
    std::map<Method, Difference> differences;
};

std::string cache_sentence(const ToolRun& run)
{
    if (run.analyses == 0)
        return "The output of the " + run.name + " run shows no analysis line, so its use of the cache is not known.";
    return "The " + run.name + " run took " + std::to_string(run.from_cache) + " of its " +
           std::to_string(run.analyses) + " analyses from the cache.";
}

void write_report(std::ostream& out, const Findings& findings)
{
    const Options& options = *findings.options;
    const Kit& kit = *findings.kit;
    const Batch& batch = *findings.batch;
    const ToolRun& cold = *findings.cold;
    const ToolRun& warm = *findings.warm;
    bool subset = options.limit_devices > 0;
    bool all_corners = options.corners.empty();

    out << heading(kit.name + " per-deck batch against uvt-kitcheck run", '=');
    out << "This file is generated by ``bench/per_deck_batch`` with " << literal(options.command_line)
        << " and is not to be edited by hand.\n\n";

    out << "The benchmark times one extraction of the kit three ways on the same machine in one invocation. "
           "The cold run is ``uvt-kitcheck run`` with an empty cache, one worker process per corner that loads "
           "the kit models once and holds every test device in one circuit. "
           "The warm run repeats it with the cache that the cold run filled. "
           "The per-deck batch is the way it is done by hand, one ``ngspice -b`` run per device and deck, each "
           "loading the kit models again. "
           "Each device takes four decks in order (diode_transfer, diode, diode_sweep and transfer_lin), and each "
           "deck's inputs come from the results of the decks before it. "
           "Each deck is the stand-alone deck that ``uvt-kitcheck deck`` writes for the device and analysis. "
           "The batch extracts V_T with the tool's own functions, so the comparison at the end is a second "
           "simulation of the tool's figures.\n\n";

    std::vector<std::string> leading(findings.corners.begin(), findings.corners.end() - 1);
    std::string corner_text = "the corners " + join(leading, ", ") + " and " + findings.corners.back();
    if (all_corners)
        corner_text = "every corner (" + join(findings.corners, ", ") + ")";
    else if (findings.corners.size() == 1)
        corner_text = "the corner " + findings.corners[0];
    out << "The run covered " << corner_text << " of kit " << kit.name << " at each corner's Liberty temperature "
        << "and at 25 C. ";
    if (subset) {
        std::string devices = options.limit_devices == 1
                                  ? std::string("the first device")
                                  : "the first " + std::to_string(options.limit_devices) + " devices";
        out << "The batch covered a subset, " << devices << " of each class, while the tool runs covered every "
            << "device. The ratios below therefore compare unequal work and are not comparable with those of a "
               "full run.\n\n";
    } else {
        out << "The batch covered every geometry of every class, as the kit file lists them.\n\n";
    }

    list_table(out, {"Item", "Value"},
               {{"Commit", findings.commit},
                {"Cores of the machine", std::to_string(std::thread::hardware_concurrency())},
                {"Processes at once (J)", std::to_string(options.jobs)},
                {"ngspice of the batch", literal(findings.ngspice.string()) + ", " + findings.ngspice_version},
                {"Devices of the batch", std::to_string(device_count(batch))},
                {"Corner and temperature pairs", std::to_string(batch.conditions.size())},
                {"ngspice runs of the batch", std::to_string(batch.decks)}});

    out << heading("Time", '-');
    out << "Wall time is measured around each run. CPU time is the user and system time of the child "
           "processes (getrusage of RUSAGE_CHILDREN), which includes the tool's worker processes.\n\n";
    list_table(out, {"Run", "Command", "Wall time (s)", "CPU time (s)"},
               {{"Cold", literal(quote_command(cold.arguments)), seconds(cold.usage.wall), seconds(cold.usage.cpu)},
                {"Warm", literal(quote_command(warm.arguments)), seconds(warm.usage.wall), seconds(warm.usage.cpu)},
                {"Batch",
                 std::to_string(batch.decks) + " runs of " + literal("ngspice -b deck.sp") + ", at most " +
                     std::to_string(options.jobs) + " at once",
                 seconds(batch.usage.wall), seconds(batch.usage.cpu)}});
    list_table(out, {"Ratio", "Wall time", "CPU time"},
               {{"Batch/cold", ratio_text(batch.usage.wall, cold.usage.wall),
                 ratio_text(batch.usage.cpu, cold.usage.cpu)},
                {"Batch/warm", ratio_text(batch.usage.wall, warm.usage.wall),
                 ratio_text(batch.usage.cpu, warm.usage.cpu)}});
    out << cache_sentence(cold) << " " << cache_sentence(warm);
    if (subset)
        out << " The batch ran a subset of the devices, so these ratios understate those of a full run.";
    out << "\n\n";

    out << heading("Agreement", '-');
    out << "The batch values are compared with the cold run's results.csv device by device, matched by class, W, "
           "L, corner and role, over the "
        << findings.compared_rows << " rows that the batch covered. The table gives the largest abs difference of "
        << "V_T for each method and the device where it occurs. A p-channel V_T is negative.\n\n";
    std::vector<std::vector<std::string>> rows;
    std::vector<std::string> over;
    for (Method method : methods) {
        const Difference& entry = findings.differences.at(method);
        rows.push_back({method_title(method), format(entry.mv, 3), entry.tool->device_class, size_pair(*entry.tool),
                        entry.tool->corner, entry.tool->role, fixed(reported_threshold(*entry.tool, method), 6),
                        fixed(reported_threshold(*entry.batch, method), 6)});
        if (entry.mv > agreement_mv)
            over.push_back(method_title(method));
    }
    list_table(out, {"Method", "Largest difference (mV)", "Class", "W/L (um)", "Corner", "Role", "V_T of the tool (V)",
                     "V_T of the batch (V)"},
               rows);
    if (over.empty())
        out << "Every method agrees within " << format(agreement_mv) << " mV. ";
    else
        out << "The " << join(over, " and the ") << " V_T " << (over.size() == 1 ? "differs" : "differ")
            << " by more than " << format(agreement_mv) << " mV between the tool and the batch. ";
    out << "The tool's results.csv gives V_T to seven significant digits, so a difference of a few 1e-5 mV is "
           "the rounding of that file.\n";
}

// work folder

void empty_folder(const fs::path& folder)
{
    if (fs::exists(folder)) {
        if (!fs::is_directory(folder))
            throw InputError("the work folder " + folder.string() + " is a file");
        bool empty = fs::directory_iterator(folder) == fs::directory_iterator();
        if (!empty && !fs::exists(folder / folder_marker))
            throw InputError("the work folder " + folder.string() +
                             " holds files that per_deck_batch did not make; give an empty or new folder");
        fs::remove_all(folder);
    }
    fs::create_directories(folder);
    write_text(folder / folder_marker, "made by per_deck_batch, emptied at each start\n");
}

std::string ngspice_version(const fs::path& ngspice, const fs::path& folder)
{
    fs::path log = folder / "ngspice_version.txt";
    int code = wait_for(start_process({ngspice.string(), "-v"}, folder, log, {}));
    std::string text = read_text(log);
    static const std::regex version(R"(ngspice-[0-9]+[^\s]*)");
    std::smatch match;
    if (code != 0 || !std::regex_search(text, match, version))
        throw BenchError("'" + ngspice.string() + " -v' did not give its version; see " + log.string());
    if (match.str().rfind("ngspice-45", 0) != 0)
        throw BenchError(ngspice.string() + " is " + match.str() + ", but the tool uses libngspice 45");
    return match.str();
}

int run_benchmark(Options options)
{
    Progress progress("per_deck_batch: ");

    // the commit as the run starts, since the tree may move while it runs
    std::string commit = project_commit();
    Kit kit = load_kit(options.kit);

    std::vector<std::string> corners = kit.chosen_corners(options.corners);

    if (options.tool.empty())
        options.tool = fs::read_symlink("/proc/self/exe").parent_path() / "uvt-kitcheck";
    options.tool = fs::absolute(options.tool);
    if (access(options.tool.c_str(), X_OK) != 0)
        throw InputError("the tool " + options.tool.string() + " is not an executable file");
    fs::path ngspice = find_program("ngspice");

    fs::path folder = fs::absolute(options.folder).lexically_normal();
    empty_folder(folder);
    progress.stage("kit " + kit.name + ", corners " + join(corners, " ") + ", work folder " + folder.string());
    std::string version = ngspice_version(ngspice, folder);

    // tool runs
    auto tool_arguments = [&](const std::string& out) {
        std::vector<std::string> arguments = {options.tool.string(), "run", "--kit", options.kit, "--jobs",
                                              std::to_string(options.jobs)};
        for (const auto& corner : options.corners) {
            arguments.push_back("--corner");
            arguments.push_back(corner);
        }
        for (const std::string& argument : {std::string("--cache"), (folder / "cache").string(),
                                            std::string("--out"), (folder / out).string()})
            arguments.push_back(argument);
        return arguments;
    };
    fs::create_directories(folder / "cache");
    ToolRun cold{"cold", tool_arguments("cold"), folder / "cold", folder / "cold.log", {}, 0, 0};
    ToolRun warm{"warm", tool_arguments("warm"), folder / "warm", folder / "warm.log", {}, 0, 0};
    run_tool(cold, progress);
    run_tool(warm, progress);

    // batch
    Batch batch;
    build_chains(batch, kit, corners, options.limit_devices, folder / "batch");
    run_batch(batch, kit, ngspice, options.jobs, progress);
    std::vector<ResultRow> rows = batch_rows(batch, kit);
    write_results(folder / "batch" / "results.csv", rows);

    // comparison
    fs::path tool_file = cold.folder / "results.csv";
    std::vector<ResultRow> tool_rows = read_results(tool_file);
    Findings findings;
    findings.commit = commit;
    findings.options = &options;
    findings.kit = &kit;
    findings.corners = corners;
    findings.ngspice = ngspice;
    findings.ngspice_version = version;
    findings.cold = &cold;
    findings.warm = &warm;
    findings.batch = &batch;
    findings.compared_rows = rows.size();
    findings.differences = compare(rows, tool_rows, tool_file);
    for (Method method : methods) {
        const Difference& entry = findings.differences.at(method);
        progress.stage("compared " + std::to_string(rows.size()) + " rows, " + method_title(method) +
                      " differs by at most " + format(entry.mv, 3) + " mV");
    }

    // report
    if (options.report.empty()) {
        write_report(std::cout, findings);
        std::cout.flush();
    } else {
        std::ostringstream text;
        write_report(text, findings);
        write_text(options.report, text.str());
        progress.stage("report " + fs::absolute(options.report).string());
    }
    return 0;
}

}

int main(int argc, char** argv)
{
    Options options;
    for (int k = 0; k < argc; ++k)
        options.command_line += (k ? " " : "") + std::string(argv[k]);

    CLI::App app{"per_deck_batch: uvt-kitcheck run against one ngspice -b run per device and deck"};
    app.add_option("--kit", options.kit, "kit name or kit file (default: sky130)");
    app.add_option("--jobs", options.jobs, "processes at once, for the tool and the batch (default: 3)")
        ->check(CLI::PositiveNumber);
    app.add_option("--folder", options.folder, "work folder, emptied at start (default: build/per_deck_batch_run)");
    app.add_option("--tool", options.tool, "uvt-kitcheck (default: the one beside this program)");
    app.add_option("--report", options.report, "reStructuredText report (default: standard output)");
    app.add_option("--corner", options.corners, "corner; repeat for more (default: all)");
    app.add_option("--limit-devices", options.limit_devices, "only the first N devices of each class in the batch")
        ->check(CLI::PositiveNumber);

    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& error) {
        int status = app.exit(error);
        return status == 0 ? 0 : 2;
    }

    try {
        return run_benchmark(options);
    } catch (const InputError& error) {
        std::cerr << "per_deck_batch: " << error.what() << std::endl;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "per_deck_batch: FAILED: " << error.what() << std::endl;
        return 1;
    }
}
