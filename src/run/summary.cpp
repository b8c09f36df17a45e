#include "run/summary.h"
#include "card/cards.h"
#include "card/library.h"
#include "run/progress.h"
#include "text.h"
#include "tolerance.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <optional>

namespace fs = std::filesystem;

namespace uvt {

namespace {

std::string format(double value, int digits = 6)
{
    return significant(value, digits);
}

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
            bool at_room = liberty && std::fabs(*liberty - room_temperature) < temperature_tolerance;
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
        std::string library = card_library_name(row.kit);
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
                   " not written, because the check-set error is at or above the specification's " +
                   fixed(card_error_bound * 100, 0) + "% bound; each stands in signoff/pending by name until it passes");
    print_line("run " + name + ": " + std::to_string(classes) + " class card" + (classes == 1 ? "" : "s") +
               " reported in cards.csv and never written to the card library");
}

}
