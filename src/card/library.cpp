#include "card/library.h"
#include "card/cards.h"
#include "csv.h"
#include "text.h"

#include <algorithm>
#include <map>

namespace fs = std::filesystem;

namespace uvt {

void check_cards(Session& session, const fs::path& folder, const ProgressLine& progress)
{
    auto rows = read_card_table(folder / "cards.csv");
    auto checks = read_card_checks(folder / "card_checks.csv");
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
        progress("card " + row.model + " of " + row.kit + "/" + row.corner + ": recorded " +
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
}

}
