#pragma once

#include "run/standalone_deck.h"
#include "run/worker.h"
#include "spice/cache.h"
#include "spice/session.h"
#include "text.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>

#include <sys/wait.h>

// The worker of one kit and corner, run in this process with a cache folder
// as run starts it, and the context of its cache keys.
struct CachedWorker {
    uvt::WorkerResults results;
    std::string context;
};

inline CachedWorker run_cached_worker(const uvt::Kit& kit, const std::string& corner_name,
                                      const std::filesystem::path& folder, const std::filesystem::path& cache)
{
    uvt::WorkerOptions options;
    options.corner = corner_name;
    options.folder = folder;
    options.cache = cache;
    CachedWorker worker;
    worker.results = uvt::run_worker(kit, options);

    const uvt::Corner& corner = kit.corner(corner_name);
    const uvt::KitCircuit circuit = uvt::build_kit_circuit(kit, corner, corner.models);
    worker.context = uvt::context_key(circuit.text, uvt::read_text(folder / ".spiceinit"), kit.model_folders,
                                      uvt::Session::instance().version());
    return worker;
}

// the entry that the worker cached for the request, none when it sent no such analysis
inline std::optional<uvt::Vectors> cached_entry(const std::filesystem::path& cache, const std::string& context,
                                                const uvt::AnalysisRequest& request)
{
    return uvt::Cache(cache).read(uvt::result_key(context, request.commands.state, request.commands.analysis,
                                                  request.points, request.names));
}

// ngspice -b deck.sp in the folder, under env with the given assignments;
// the exit status and every error line of its log, or an empty text
inline std::string run_deck(const std::filesystem::path& folder, const std::string& assignments)
{
    const std::string command =
        "cd '" + folder.string() + "' && env " + assignments + " ngspice -b deck.sp > ngspice.log 2>&1";
    int status = std::system(command.c_str());
    std::string problems;
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        problems += "'" + command + "' ended with status " + std::to_string(status) + "\n";
    std::istringstream log(uvt::read_text(folder / "ngspice.log"));
    for (std::string line; std::getline(log, line);) {
        if (uvt::is_error_line(line))
            problems += line + "\n";
    }
    return problems;
}

// I_D of the instance at the point where its V_GS is the given voltage, NaN when no point is there
inline double current_at(const uvt::Instance& instance, const uvt::Vectors& vectors, double gate_source_voltage)
{
    const auto& supply = vectors.at("supply");
    const auto& gate = vectors.at(uvt::gate_vector(instance));
    const auto& sense = vectors.at(uvt::sense_vector(instance));
    for (std::size_t j = 0; j < gate.size(); ++j) {
        if (std::fabs(uvt::gate_source(instance, gate[j], supply[j]) - gate_source_voltage) < 1e-6)
            return sense[j];
    }
    return NAN;
}

inline void require_installed(const std::string& kit_folder)
{
    setenv("PDK_ROOT", "/opt/pdk", 0);
    const auto root = std::filesystem::path(std::getenv("PDK_ROOT")) / kit_folder;
    if (!std::filesystem::exists(root))
        throw std::runtime_error(root.string() + " is not installed");
}

// The transfer_lin deck of the kit's one device, run by ngspice under the
// assignments, against the entry that the worker cached: I_D at V_GS 1 V.
inline void expect_deck_matches_worker(const std::string& kit_file, const std::string& corner_name,
                                       const std::filesystem::path& folder, const std::string& assignments)
{
    const uvt::Kit kit = uvt::load_kit(std::string(UVT_CASES) + "/" + kit_file);
    ASSERT_EQ(kit.classes.size(), 1u);
    ASSERT_EQ(kit.classes[0].geometries.size(), 1u);
    const uvt::Corner& corner = kit.corner(corner_name);
    const double temperature = corner.header.nom_temperature;
    const std::filesystem::path cache = folder / "cache";
    std::filesystem::create_directories(cache);
    const CachedWorker worker = run_cached_worker(kit, corner_name, folder / "worker", cache);

    const uvt::StandaloneDeck deck = uvt::standalone_deck(kit, corner, kit.classes[0], kit.classes[0].geometries[0],
                                                          "transfer_lin", temperature, nullptr);
    ASSERT_EQ(deck.data.size(), 1u);
    const auto entry = cached_entry(cache, worker.context, deck.data[0].request);
    ASSERT_TRUE(entry) << "the worker cached no transfer_lin entry under the deck's commands";

    const std::filesystem::path deck_folder = folder / "deck";
    uvt::write_standalone_deck(deck, deck_folder);
    const std::string problems = run_deck(deck_folder, assignments);
    ASSERT_EQ(problems, "") << "the deck in " << deck_folder.string() << " failed";
    const uvt::Vectors written = uvt::read_deck_data(deck_folder, deck.data[0]);

    const uvt::Instance& instance = deck.circuit.instances[0];
    const double tool = current_at(instance, *entry, 1.0);
    const double simulated = current_at(instance, written, 1.0);
    ASSERT_FALSE(std::isnan(tool)) << "the cached transfer_lin has no point at V_GS 1 V";
    ASSERT_FALSE(std::isnan(simulated)) << "the deck's transfer_lin has no point at V_GS 1 V";
    ASSERT_GT(tool, 0);
    std::cout << kit.name << " transfer_lin, I_D at V_GS 1 V: deck " << uvt::significant(simulated, 12) << " A, worker "
              << uvt::significant(tool, 12) << " A, relative difference "
              << uvt::significant(std::fabs(simulated - tool) / tool, 3) << std::endl;
    EXPECT_LE(std::fabs(simulated - tool), 1e-6 * tool)
        << "I_D at V_GS 1 V: deck " << simulated << " A, worker " << tool << " A";
}
