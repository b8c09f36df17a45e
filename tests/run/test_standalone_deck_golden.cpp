#include "standalone_deck_run.h"
#include "test_folder.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

// Every analysis of a one-device kit, written as a deck with the device's
// own measured bias, sends the worker's commands byte for byte, so each of
// its analyses finds the entry that the worker cached, and ngspice gives the
// same vectors again.
TEST(StandaloneDeck, EveryAnalysisIsTheWorkersOwn)
{
    TestFolder folder("standalone_deck_golden");
    const uvt::Kit kit = uvt::load_kit(std::string(UVT_CASES) + "/deck/golden_pmos.toml");
    const uvt::Corner& corner = kit.corner("typical");
    const double temperature = corner.header.nom_temperature;
    const auto cache = folder / "cache";
    std::filesystem::create_directories(cache);
    const CachedWorker worker = run_cached_worker(kit, "typical", folder / "worker", cache);
    ASSERT_FALSE(worker.results.rows.empty());
    const uvt::ResultRow& row = worker.results.rows.front();
    ASSERT_TRUE(row.ok) << row.reason;

    // The kit names no oxide-thickness parameter, so its worker fits no card and
    // runs no capacitance analysis, which CapacitanceDeck.* compares instead.
    std::size_t compared = 0;
    for (const auto& analysis : uvt::deck_analyses) {
        if (analysis == "capacitance")
            continue;
        const uvt::StandaloneDeck deck = uvt::standalone_deck(kit, corner, kit.classes[0], kit.classes[0].geometries[0],
                                                              analysis, temperature, &row.two_current);
        const auto deck_folder = folder / analysis;
        uvt::write_standalone_deck(deck, deck_folder);
        const std::string problems = run_deck(deck_folder, "");
        ASSERT_EQ(problems, "") << "the " << analysis << " deck in " << deck_folder.string() << " failed";
        for (const auto& data : deck.data) {
            const auto entry = cached_entry(cache, worker.context, data.request);
            ASSERT_TRUE(entry) << data.title << ": the worker cached no entry under the deck's commands";
            const uvt::Vectors written = uvt::read_deck_data(deck_folder, data);

            // each point within 1e-6 of the vector's largest magnitude, as a current below threshold is noise
            for (const auto& name : data.request.names) {
                const auto& expected = entry->at(name);
                const auto& actual = written.at(name);
                ASSERT_EQ(actual.size(), expected.size()) << data.title << ", " << name;
                double largest = 0;
                for (double value : expected)
                    largest = std::max(largest, std::fabs(value));
                for (std::size_t j = 0; j < expected.size(); ++j)
                    EXPECT_LE(std::fabs(actual[j] - expected[j]), 1e-6 * largest)
                        << data.title << ", " << name << " at point " << j;
            }
            ++compared;
        }
    }

    // one file each, two for diode, six transfer_dibl and two body sweeps
    EXPECT_EQ(compared, 14u);
}
