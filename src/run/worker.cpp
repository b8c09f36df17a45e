#include "run/worker.h"
#include "csv.h"
#include "error.h"
#include "extract/ladder.h"
#include "extract/thresholds.h"
#include "run/progress.h"
#include "run/summary.h"
#include "spice/analyses.h"
#include "spice/cache.h"
#include "spice/kit_circuit.h"
#include "spice/session.h"
#include "text.h"
#include "trend/device_trends.h"
#include "tolerance.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <optional>

namespace fs = std::filesystem;

namespace uvt {

namespace {

void prepare_folder(const Kit& kit, const fs::path& folder)
{
    fs::create_directories(folder);
    fs::copy_file(kit.spiceinit, folder / ".spiceinit", fs::copy_options::overwrite_existing);
    fs::current_path(folder);
    if (setenv("HOME", folder.c_str(), 1) != 0)
        throw InputError("cannot set HOME to " + folder.string());
    for (const auto& [name, value] : kit.environment) {
        if (setenv(name.c_str(), value.c_str(), 1) != 0)
            throw InputError("cannot set " + name + " for kit " + kit.name);
    }
}

// a run at the Liberty temperature and, unless that is 25 C, another at 25 C
struct Temperature {
    double value;
    std::vector<std::string> roles;
};

std::vector<Temperature> corner_temperatures(const Corner& corner)
{
    double liberty = corner.header.nom_temperature;
    if (std::fabs(liberty - room_temperature) < temperature_tolerance)
        return {{liberty, {"liberty", "25C"}}};
    return {{liberty, {"liberty"}}, {room_temperature, {"25C"}}};
}

// Each row goes into the results once for each role of its temperature, and
// comes back once, under the first role.
std::vector<ResultRow> temperature_rows(const Kit& kit, const Corner& corner, const KitCircuit& circuit,
                                       const Temperature& temperature, const Thresholds& thresholds,
                                       const DeviceTrendMeasurement& trends, const Failures& failures,
                                       std::vector<ResultRow>& results)
{
    std::vector<ResultRow> rows;
    for (std::size_t k = 0; k < circuit.instances.size(); ++k) {
        ResultRow row;
        static_cast<DeviceRow&>(row) = device_row(kit, corner, circuit.instances[k], temperature.value);
        row.ok = failures[k].empty();
        row.reason = failures[k];
        if (row.ok) {
            row.two_current = thresholds.two_current[k];
            row.regression = thresholds.regression[k];
            row.maximum_gm = thresholds.maximum_gm[k];
            row.trends = trends.trends[k];
        }
        for (const auto& role : temperature.roles) {
            row.role = role;
            results.push_back(row);
        }
        row.role = temperature.roles.front();
        rows.push_back(row);
    }
    return rows;
}

void add_ladder_rows(const Kit& kit, const Corner& corner, const KitCircuit& circuit, const Temperature& temperature,
                     const std::vector<Rung>& ladder, std::vector<LadderRow>& results)
{
    for (const auto& rung : ladder) {
        LadderRow row = rung.row;
        static_cast<DeviceRow&>(row) = device_row(kit, corner, circuit.instances[rung.index], temperature.value);
        for (const auto& role : temperature.roles) {
            row.role = role;
            results.push_back(row);
        }
    }
}

std::string count_of(std::size_t number, const std::string& what)
{
    return std::to_string(number) + " " + what + (number == 1 ? "" : "s");
}

}

fs::path default_cache()
{
    return fs::read_symlink("/proc/self/exe").parent_path() / "cache";
}

WorkerResults run_worker(const Kit& kit, const WorkerOptions& options)
{
    const Corner& corner = kit.corner(options.corner);
    Progress progress(options.progress_prefix.empty() ? kit.name + "/" + corner.name + ": "
                                                       : options.progress_prefix);
    ProgressLine note = [&progress](const std::string& text) { progress.stage(text); };
    fs::path folder = fs::absolute(options.folder);
    std::optional<Cache> cache;
    if (!options.cache.empty())
        cache.emplace(fs::absolute(options.cache));
    prepare_folder(kit, folder);

    Session& session = Session::instance();
    session.initialize(folder / (options.run_results.empty() ? "ngspice.log" : "ngspice_fit.log"));

    // kit circuit
    std::string models = options.models.empty() ? corner.models : options.models;
    const KitCircuit circuit = build_kit_circuit(kit, corner, models);
    const fs::path deck = folder / "kit_circuit.sp";
    write_whole_file(deck, [&](std::ostream& out) { out << circuit.text; });
    std::string context;
    if (cache) {
        progress.stage("cache " + cache->folder().string());
        std::string spiceinit = read_text(folder / ".spiceinit");
        check_model_coverage(reached_model_files(models, spiceinit, folder), kit.model_folders, kit.file.string());
        context = context_key(circuit.text, spiceinit, kit.model_folders, session.version());
    }
    auto load = [&]() {
        progress.stage("load " + std::to_string(circuit.instances.size()) + " instances of " +
                       std::to_string(kit.classes.size()) + " classes, " + session.version());
        session.load(deck);
        progress.stage("loaded");
    };
    Analyses analyses(session, std::move(cache), context, note, load, deck);

    // extraction, trends and ladder at each temperature
    WorkerResults results;
    CardInputs card_inputs;
    for (const auto& temperature : corner_temperatures(corner)) {
        Failures failures(circuit.instances.size());
        Thresholds thresholds = measure_thresholds(analyses, circuit, corner, temperature.value, options.ratio,
                                                   options.excess, failures);
        DeviceTrendMeasurement trends =
            measure_device_trends(analyses, circuit, corner, temperature.value, thresholds, failures);
        std::vector<Rung> ladder;
        if (options.ladder && options.run_results.empty())
            ladder = run_ladder(analyses, circuit, temperature.value, options.ratio, options.excess, thresholds,
                                failures);

        std::vector<ResultRow> rows =
            temperature_rows(kit, corner, circuit, temperature, thresholds, trends, failures, results.rows);
        if (temperature.roles.front() == "liberty")
            card_inputs = {rows, thresholds.maximum_gm, trends.trends, trends.body, failures};
        add_ladder_rows(kit, corner, circuit, temperature, ladder, results.ladder);
    }

    const auto& rows = results.rows;
    std::size_t failed = std::count_if(rows.begin(), rows.end(), [](const ResultRow& row) { return !row.ok; });
    if (options.run_results.empty()) {
        write_results(folder / "results.csv", rows);
        write_ladder(folder / "ladder.csv", results.ladder);
        progress.stage("wrote " + std::to_string(rows.size()) + " rows, " + std::to_string(failed) + " failed");
    } else {
        check_same_rows(options.run_results, kit.name, corner.name, rows);
        progress.stage(std::to_string(rows.size()) + " rows, " + std::to_string(failed) + " failed, the same as in " +
                       options.run_results.string());
    }

    // cards
    if (failed > 0) {
        if (options.cards != CardClasses::none)
            progress.stage("no cards fitted, because " + std::to_string(failed) + " rows failed");
        return results;
    }
    results.cards = fit_cards(analyses, session, kit, corner, circuit, card_inputs, options.cards, options.floors, folder, note,
                              results.card_jobs);
    if (!results.cards.empty()) {
        auto cells = std::count_if(results.cards.begin(), results.cards.end(),
                                   [](const CardResult& card) { return card.kind == "cell"; });
        progress.stage("fitted " + count_of(results.cards.size() - cells, "class card") + " and " +
                       count_of(cells, "cell card") + "; the card check decides which go into the card library");
    }
    return results;
}

int run_worker_process(const std::string& kit_name, const WorkerOptions& options)
{
    Kit kit = load_kit(kit_name);
    const std::string prefix = kit.name + "/" + options.corner + ": ";
    try {
        auto rows = run_worker(kit, options).rows;
        bool failed = report_failures(rows, prefix, options.folder);
        return failed ? 1 : 0;
    } catch (const std::exception& error) {
        print_line(prefix + error.what());
        print_line(prefix + "deck and log in " + fs::absolute(options.folder).string());
        return Session::instance().exited() ? 3 : 2;
    }
}

}
