#include "run/commands.h"
#include "card/cards.h"
#include "card/fit_cache.h"
#include "card/library.h"
#include "error.h"
#include "kit/kit.h"
#include "run/progress.h"
#include "spice/cache.h"
#include "spice/session.h"
#include "text.h"

#include <cstdlib>
#include <iomanip>
#include <iostream>
#include <map>

namespace fs = std::filesystem;

namespace uvt {

namespace {

std::string format(double value, int digits = 6)
{
    return significant(value, digits);
}

}

int check_card_folder(const fs::path& run)
{
    fs::path folder = fs::absolute(run);
    fs::path work = folder / "cards" / "check";
    fs::create_directories(work);
    fs::current_path(work);
    if (setenv("HOME", work.c_str(), 1) != 0)
        throw InputError("cannot set HOME to " + work.string());
    Session& session = Session::instance();
    session.initialize(work / "ngspice.log");
    check_cards(session, folder, print_line);
    return 0;
}

int check_cache_folder(const fs::path& folder)
{
    const CacheCheck check = check_cache(folder, {fit_entry_kind()});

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
            const auto& header = corner.header;
            std::cout << "  corner " << corner.name << ": " << corner.liberty.filename().string() << "\n"
                      << "    nom_voltage " << format(header.nom_voltage) << " V, nom_temperature "
                      << format(header.nom_temperature) << " C, default_operating_conditions " << header.default_operating_conditions
                      << "\n"
                      << "    input_threshold_pct rise/fall " << format(header.input_threshold_pct.rise) << "/"
                      << format(header.input_threshold_pct.fall) << ", output_threshold_pct rise/fall "
                      << format(header.output_threshold_pct.rise) << "/" << format(header.output_threshold_pct.fall) << "\n"
                      << "    slew thresholds lower/upper rise " << format(header.slew_lower_threshold_pct.rise) << "/"
                      << format(header.slew_upper_threshold_pct.rise) << ", fall " << format(header.slew_lower_threshold_pct.fall)
                      << "/" << format(header.slew_upper_threshold_pct.fall) << ", slew_derate_from_library "
                      << format(header.slew_derate_from_library) << "\n"
                      << "    time_unit " << format(header.time_unit) << " s, voltage_unit " << format(header.voltage_unit)
                      << " V, capacitive_load_unit " << format(header.capacitive_load_unit) << " F\n";
        }
    }
    return 0;
}

}
