#include "extract/capacitance.h"
#include "csv.h"
#include "standalone_deck_run.h"
#include "test_folder.h"

#include <gtest/gtest.h>

namespace fs = std::filesystem;

// C_gg of one kit point as the tool measures it in this process, and again by
// ngspice -b on the stand-alone capacitance deck
TEST(CapacitanceDeck, Sky130GateCapacitanceMatchesTheToolsOwnValue)
{
    require_installed("sky130A");
    TestFolder folder("capacitance_deck_sky130");
    const uvt::Kit kit = uvt::load_kit(std::string(UVT_CASES) + "/deck/sky130_nfet.toml");
    const uvt::Corner& corner = kit.corner("tt");
    const double temperature = corner.header.nom_temperature;
    const auto& device = kit.classes[0];
    const auto& geometry = device.geometries[0];

    const uvt::StandaloneDeck deck =
        uvt::standalone_deck(kit, corner, device, geometry, "capacitance", temperature, nullptr);
    const fs::path deck_folder = folder.path() / "deck";
    uvt::write_standalone_deck(deck, deck_folder);
    const std::string problems = run_deck(deck_folder, "");
    ASSERT_EQ(problems, "") << "the deck in " << deck_folder.string() << " failed";

    // the tool's own run of the same circuit
    const fs::path tool_folder = folder.path() / "tool";
    fs::create_directories(tool_folder);
    uvt::write_whole_file(tool_folder / ".spiceinit", [&](std::ostream& out) { out << deck.spiceinit; });
    fs::current_path(tool_folder);
    setenv("HOME", tool_folder.c_str(), 1);
    uvt::Session& session = uvt::Session::instance();
    session.initialize(tool_folder / "ngspice.log");
    const fs::path circuit_file = tool_folder / "kit_circuit.sp";
    uvt::write_whole_file(circuit_file, [&](std::ostream& out) { out << deck.circuit.text; });
    uvt::Analyses analyses(session, std::nullopt, "", [](const std::string&) {},
                           [&] { session.load(circuit_file); }, circuit_file);
    const double end = uvt::sweep_end(device, corner);
    const auto figures = uvt::measure_capacitance(analyses, deck.circuit, corner, {0},
                                                  {uvt::capacitance_gate_grid(end)}, temperature);
    ASSERT_EQ(figures.size(), 1u);
    const auto& own = figures[0];
    ASSERT_EQ(own.gate_total.size(), 2u);
    const double tool = own.gate_total[0].back();

    // the gate-excited block at V_DS 0 and V_GS at the sweep end
    const std::size_t block = own.gate.size() - 1;
    ASSERT_LT(block, deck.data.size());
    const uvt::Vectors written = uvt::read_deck_data(deck_folder, deck.data[block]);
    const double simulated =
        uvt::gate_capacitance(written, deck.circuit.instances[0], uvt::Excitation::gate);
    std::cout << "sky130 C_gg at V_GS " << own.gate.back() << " V, V_DS 0: deck " << uvt::significant(simulated, 10)
              << " F, tool " << uvt::significant(tool, 10) << " F" << std::endl;
    ASSERT_GT(tool, 0);
    EXPECT_LE(std::fabs(simulated - tool), 1e-3 * tool);
    EXPECT_NE(deck.data[block].title.find("gate excited, V_DS 0 V, V_GS step " + std::to_string(own.gate.size())),
              std::string::npos)
        << deck.data[block].title;
}
