#include "card/library.h"
#include "csv.h"
#include "error.h"
#include "text.h"

#include <algorithm>
#include <map>

namespace fs = std::filesystem;

namespace uvt {

std::string card_library_name(const std::string& kit)
{
    return kit + ".lib.spice";
}

void write_card_libraries(const fs::path& folder, const std::vector<CardRow>& rows)
{
    // cell cards by kit and corner
    std::vector<std::string> kits;
    std::map<std::string, std::vector<std::string>> corners;
    std::map<std::pair<std::string, std::string>, std::vector<const CardRow*>> members;
    for (const auto& row : rows) {
        if (row.kind != "cell")
            continue;
        if (row.written != "yes" && row.written != "no")
            throw InputError("cell card " + row.model + " of " + row.kit + " " + row.corner + " is marked '" +
                             row.written + "', not checked, so it cannot go into the card library");
        auto& kit_corners = corners[row.kit];
        if (kit_corners.empty())
            kits.push_back(row.kit);
        if (std::find(kit_corners.begin(), kit_corners.end(), row.corner) == kit_corners.end())
            kit_corners.push_back(row.corner);
        members[{row.kit, row.corner}].push_back(&row);
    }

    for (const auto& kit : kits) {
        std::string text = "* uvt-kitcheck card library " + kit + ", written by uvt-kitcheck cards check\n"
                           "* cell cards whose worst check-set error, recorded and measured again, is below the "
                           "specification's " +
                           fixed(card_error_bound * 100, 0) + "% bound\n" +
                           "* one section for each corner, loaded with .lib FILE CORNER\n";
        for (const auto& corner : corners[kit]) {
            const auto& cards = members[{kit, corner}];
            text += "\n.lib " + corner + "\n";
            for (const CardRow* row : cards) {
                if (row->written != "yes")
                    text += "* not written: " + row->model + ", worst " +
                            fixed(std::max(row->worst, row->remeasured) * 100, 2) + "%, kept in " + row->file + "\n";
            }
            for (const CardRow* row : cards) {
                if (row->written == "yes")
                    text += "\n" + read_text(folder / "cards" / row->file);
            }
            text += ".endl " + corner + "\n";
        }
        write_whole_file(folder / "cards" / card_library_name(kit), [&](std::ostream& out) { out << text; });
    }
}

void check_cards(Session& session, const fs::path& folder, const ProgressLine& progress)
{
    auto rows = read_card_table(folder / "cards.csv");
    auto checks = read_card_checks(folder / "card_checks.csv");
    auto remeasured = remeasure_cards(session, folder / "cards", rows, checks);
    for (std::size_t k = 0; k < rows.size(); ++k) {
        auto& row = rows[k];
        row.remeasured = remeasured[k];
        if (row.kind == "cell")
            row.written = card_written(row.worst, row.remeasured) ? "yes" : "no";
        else
            row.written = "reported";
        progress("card " + row.model + " of " + row.kit + "/" + row.corner + ": recorded " +
                   fixed(row.worst * 100, 3) + "%, measured again " + fixed(row.remeasured * 100, 3) + "%, " +
                   (row.kind == "cell" ? (row.written == "yes" ? "written" : "not written") : "class card, reported"));
    }
    write_card_rows(folder / "cards.csv", rows);
    write_card_libraries(folder, rows);
}

}
