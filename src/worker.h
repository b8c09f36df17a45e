#pragma once

#include "kit.h"
#include "results.h"

#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

struct WorkerOptions {
    std::string corner;
    std::filesystem::path folder;
    double ratio = 4;
    double excess = 0.3;

    // bench mode: this include replaces the corner's own model line
    std::string models;
    std::string progress_prefix;
};

constexpr double sweep_step = 0.005;
constexpr double room_temperature = 25;

// The sweep runs to the larger of the class's rated supply and the corner's
// Liberty supply, so that the top of the corner's operating range is covered.
double sweep_end(const DeviceClass& device, const Corner& corner);

// Every analysis sends the whole bias state first (temperature, both sweep
// sources, every drive resistor and bias current), so that nothing left on
// the shared circuit by an earlier analysis carries over.
std::vector<std::string> state_commands(const std::vector<int>& indices, double temperature, double supply,
                                        double drive, const std::vector<double>& currents);

// Runs in this process: prepares the folder, changes into it, sets HOME and
// the kit's environment, initialises libngspice and extracts every device.
// Rows of devices whose extraction failed are returned with their reason.
std::vector<ResultRow> run_worker(const Kit& kit, const WorkerOptions& options);

}
