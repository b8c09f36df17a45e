#include "run/bench.h"
#include "card/cards.h"
#include "error.h"
#include "extract/results.h"
#include "findings/findings.h"
#include "kit/kit.h"
#include "kit/liberty.h"
#include "run/pool.h"
#include "run/summary.h"
#include "run/worker.h"
#include "spice/kit_circuit.h"
#include "text.h"
#include "tolerance.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>

namespace fs = std::filesystem;

namespace uvt {

namespace {

std::string format(double value, int digits = 6)
{
    return significant(value, digits);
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
            if (cell && std::fabs(geometry.width - size.width) < size_tolerance &&
                std::fabs(geometry.length - size.length) < size_tolerance && geometry.fingers == size.fingers)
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
    if (std::fabs(vdd - corner.header.nom_voltage) > 1e-6)
        throw InputError("SIGNOFF_VDD is " + format(vdd) + " V but " + corner.liberty.filename().string() +
                         " gives nom_voltage " + format(corner.header.nom_voltage) + " V for corner " +
                         corner.name);
    if (std::fabs(temperature - corner.header.nom_temperature) > 1e-6)
        throw InputError("SIGNOFF_TEMP is " + format(temperature) + " C but " + corner.liberty.filename().string() +
                         " gives nom_temperature " + format(corner.header.nom_temperature) + " C for corner " +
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
    options.floors = false;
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

}
