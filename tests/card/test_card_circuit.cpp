#include "card/card_circuit.h"
#include "card/cards.h"
#include "card/level3.h"
#include "error.h"
#include "input_error.h"
#include "process_session.h"
#include "spice/session.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>

namespace fs = std::filesystem;
using namespace uvt;

namespace {

fs::path folder()
{
    return process_folder("uvt_card_circuit_");
}

Session& session()
{
    return process_session(folder());
}

// NSUB unit case, W/L 1/0.5 um
Level3Card reference_card(const std::string& name, Polarity polarity = Polarity::n)
{
    Level3Card card;
    card.name = name;
    card.polarity = polarity;
    card.tox = 4.148e-9;
    card.tnom = 27;
    card.values = {0.5, 120e-6, 0.1, 0.05, 0.5, 0.1e-6, 0.5, 1.5e5, 0.2, 1e11, 10e-9, 10e-9};
    return card;
}

const std::vector<CardGeometry> one_device = {{1e-6, 0.5e-6, "W/L 1/0.5 um"}};

// I_D at V_GS 1 V, V_DS 0.1 V and V_SB 0.5 V
double review_current(CardCircuit& circuit)
{
    auto currents = circuit.currents({{0.5, {1.0}}});
    return currents[0][0][2];
}

CardCircuit load(const Level3Card& card, const std::string& text)
{
    return CardCircuit(session(), folder() / (card.name + ".sp"), card.name, card.polarity, text, one_device, 27,
                       {0, 0.05, 0.1});
}

std::string without_line(std::string text, const std::string& start)
{
    auto at = text.find(start);
    EXPECT_NE(at, std::string::npos) << start;
    text.erase(at, text.find('\n', at) - at + 1);
    return text;
}

}

// ngspice derives GAMMA from NSUB and TOX when GAMMA is not given, so the
// two cards agree only when NSUB is written in cm^-3 from the same GAMMA
TEST(CardCircuit, NsubAloneGivesTheCurrentOfGammaAndNsub)
{
    auto both = reference_card("both");
    auto alone = reference_card("alone");
    auto with_both = load(both, card_text(both, "GAMMA and NSUB"));
    double given = review_current(with_both);
    auto with_nsub = load(alone, without_line(card_text(alone, "NSUB alone"), "+ gamma="));
    double derived = review_current(with_nsub);
    EXPECT_GT(given, 1e-7);
    EXPECT_NEAR(derived / given, 1.0, 0.002) << "GAMMA and NSUB " << given << " A, NSUB alone " << derived << " A";
}

// ngspice ends the session on a card whose NSUB is below the intrinsic density,
// so the least NSUB of the GAMMA bound must run at the hottest corner
TEST(CardCircuit, LeastDopingRunsAtTheHottestCorner)
{
    auto card = reference_card("least_doping");
    card.values[GAMMA] = body_factor(card_least_doping, card.tox);
    auto circuit = CardCircuit(session(), folder() / "least_doping.sp", card.name, card.polarity,
                               card_text(card, "least doping"), one_device, 125, {0, 0.05, 0.1});
    EXPECT_GT(circuit.currents({{0.0, {1.0}}})[0][0][2], 1e-7);
}

TEST(CardCircuit, SeveralAlteredParametersMatchAFreshLoad)
{
    auto start = reference_card("altered");
    auto circuit = load(start, card_text(start, "start"));
    auto target = start;
    target.values[VTO] = 0.62;
    target.values[KP] = 95e-6;
    target.values[THETA] = 0.15;
    target.values[ETA] = 0.08;
    target.values[XJ] = 0.2e-6;
    target.values[GAMMA] = 0.7;
    target.values[KAPPA] = 0.4;
    circuit.alter(target);
    auto altered = circuit.currents({{0.5, {1.0}}, {0.0, {0.8}}});

    auto fresh_card = target;
    fresh_card.name = "fresh";
    auto fresh = load(fresh_card, card_text(fresh_card, "fresh load"));
    auto loaded = fresh.currents({{0.5, {1.0}}, {0.0, {0.8}}});

    for (std::size_t sweep = 0; sweep < 2; ++sweep) {
        for (std::size_t point = 1; point < loaded[sweep][0].size(); ++point)
            EXPECT_NEAR(altered[sweep][0][point] / loaded[sweep][0][point], 1.0, 1e-9)
                << "sweep " << sweep << " point " << point;
    }
}

// without NSUB ngspice ignores XJ and KAPPA, so each must move the current of a card that has it
TEST(CardCircuit, JunctionDepthMovesTheCurrent)
{
    auto card = reference_card("junction");
    auto circuit = load(card, card_text(card, "XJ"));
    double before = review_current(circuit);
    card.values[XJ] *= 2;
    circuit.alter(card);
    double after = review_current(circuit);
    EXPECT_GT(std::fabs(after / before - 1), 0.01) << before << " A against " << after << " A";
}

TEST(CardCircuit, SaturationFieldFactorMovesTheCurrent)
{
    auto card = reference_card("kappa");
    CardCircuit circuit(session(), folder() / "kappa.sp", card.name, card.polarity, card_text(card, "KAPPA"),
                        one_device, 27, {0.6, 1.2, 1.8});
    auto before = circuit.currents({{0.0, {1.2}}})[0][0].back();
    card.values[KAPPA] *= 2;
    circuit.alter(card);
    auto after = circuit.currents({{0.0, {1.2}}})[0][0].back();
    EXPECT_GT(std::fabs(after / before - 1), 0.01) << before << " A against " << after << " A";
}

TEST(CardCircuit, PChannelCardGivesTheNChannelCurrentOfTheSameMagnitudes)
{
    auto n_card = reference_card("mirror_n");
    auto p_card = reference_card("mirror_p", Polarity::p);
    EXPECT_NE(card_text(p_card, "p").find("+ vto=-0.5\n"), std::string::npos) << card_text(p_card, "p");
    auto n_circuit = load(n_card, card_text(n_card, "n"));
    double n_current = review_current(n_circuit);
    auto p_circuit = load(p_card, card_text(p_card, "p"));
    double p_current = review_current(p_circuit);
    EXPECT_GT(n_current, 1e-7);
    EXPECT_NEAR(p_current / n_current, 1.0, 1e-6);
}

// ngspice runs every command on the circuit loaded last
TEST(CardCircuit, CircuitLoadedBeforeAnotherIsRefused)
{
    auto first = reference_card("first");
    auto second = reference_card("second");
    auto first_circuit = load(first, card_text(first, "first"));
    auto second_circuit = load(second, card_text(second, "second"));
    try {
        review_current(first_circuit);
        ADD_FAILURE() << "the first circuit ran after the second was loaded";
    } catch (const SimulationError& error) {
        EXPECT_NE(std::string(error.what()).find("first.sp is no longer the session's circuit"), std::string::npos)
            << error.what();
    }
    EXPECT_GT(review_current(second_circuit), 1e-7);
}

// A negative source resistance leaves the internal source node without a
// solution, so gmin and source stepping both end at their counts.
TEST(CardCircuit, NonConvergingCardIsRejectedWithinTheCounts)
{
    auto card = reference_card("diverging");
    std::string text = card_text(card, "diverging");
    text.insert(text.find("+ vto="), "+ rs=-10000\n");
    auto circuit = load(card, text);
    EXPECT_FALSE(circuit.converged_currents({{0.0, {1.0}}}).has_value());
    bool counted = false;
    for (const auto& line : Session::instance().last_output())
        counted = counted || is_convergence_failure(line);
    EXPECT_TRUE(counted);

    auto good = reference_card("converging");
    auto next = load(good, card_text(good, "converging"));
    auto currents = next.converged_currents({{0.0, {1.0}}});
    ASSERT_TRUE(currents.has_value());
    EXPECT_GT((*currents)[0][0][2], 1e-7);
}

TEST(CardCircuit, IterationCountsAreInTheDeck)
{
    auto card = reference_card("counts");
    load(card, card_text(card, "counts"));
    std::ifstream in(folder() / "counts.sp");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    EXPECT_NE(text.find(".option itl1=100 itl2=50 gminsteps=10 srcsteps=10"), std::string::npos) << text;
}

TEST(CardCircuit, ConvergenceFailureLinesAreKnownAndOthersAreNot)
{
    EXPECT_TRUE(is_convergence_failure("Warning: source stepping failed"));
    EXPECT_TRUE(is_convergence_failure("Error: The operating point could not be simulated successfully."));
    EXPECT_FALSE(is_convergence_failure("Fatal error: m0: effective channel length less than zero"));
    EXPECT_FALSE(is_convergence_failure("Error: no such vector vsense0#branch"));
}

// the index table puts the drain on 1.32 V exactly, off every 50 mV step
TEST(CardCircuit, DrainValueOffTheGridEqualsTheSameValueOnAnother)
{
    auto card = reference_card("off_grid");
    auto first = CardCircuit(session(), folder() / "off_grid.sp", card.name, card.polarity,
                             card_text(card, "off grid"), one_device, 27, {0.05, 0.1, 1.32})
                     .currents({{0.3, {1.1}}})[0][0][2];
    auto second = CardCircuit(session(), folder() / "on_grid.sp", card.name, card.polarity,
                              card_text(card, "on grid"), one_device, 27, {0, 0.66, 1.32})
                      .currents({{0.3, {1.1}}})[0][0][2];
    EXPECT_GT(first, 1e-6);
    EXPECT_NEAR(first, second, 1e-6 * second);
}

TEST(CardCircuit, DrainValuesMustRise)
{
    auto card = reference_card("falling");
    for (const std::vector<double>& drain : {std::vector<double>{0.1, 0.05}, std::vector<double>{0.1},
                                             std::vector<double>{-0.05, 0.1}}) {
        try {
            CardCircuit(session(), folder() / "falling.sp", card.name, card.polarity, card_text(card, "falling"),
                        one_device, 27, drain);
            ADD_FAILURE() << "drain values of count " << drain.size() << " were taken";
        } catch (const InputError& error) {
            EXPECT_NE(std::string(error.what()).find("drain"), std::string::npos) << error.what();
        }
    }
}

TEST(CardCircuit, GateCountMustMatchTheGeometries)
{
    auto card = reference_card("count");
    auto circuit = load(card, card_text(card, "count"));
    try {
        circuit.currents({{0.0, {1.0, 1.2}}});
        ADD_FAILURE() << "two gate voltages for one geometry were taken";
    } catch (const std::exception& error) {
        EXPECT_NE(std::string(error.what()).find("2 gate voltages for 1 geometries"), std::string::npos)
            << error.what();
    }
}

// The kit currents come from the p-channel card's own circuit, so the card
// file measured again with the polarity of its row gives no error. The same
// row recorded n is refused before anything is measured.
TEST(CardRemeasure, PChannelCardIsMeasuredWithItsRecordedPolarity)
{
    auto card = reference_card("remeasured_p", Polarity::p);
    card.capacitance_fitted = true;
    card.capacitance = {2e-10, 2e-10, 1e-10, 1e-3, 0.4, 0.8, 2e-10, 0.3};
    const fs::path cards = folder() / "remeasured";
    fs::create_directories(cards);
    std::ofstream(cards / "sky130_tt_remeasured_p.lib") << card_text(card, "p card measured again");

    CardRow row;
    row.kit = "sky130";
    row.corner = "tt";
    row.device_class = "pfet_01v8_hvt";
    row.polarity = Polarity::p;
    row.kind = "cell";
    row.model = card.name;
    row.file = "sky130_tt_remeasured_p.lib";
    row.temperature = 27;

    CardCircuit kit(session(), folder() / "remeasured_p_kit.sp", card.name, Polarity::p, card_text(card, "kit"),
                    one_device, 27, {0.05, 0.1});
    std::vector<CardCheck> checks;
    for (double body : {0.0, 0.5}) {
        for (double gate : {1.0, 1.2}) {
            auto currents = kit.currents({{body, {gate}}});
            for (double drain : {0.05, 0.1}) {
                CardCheck check;
                check.kit = row.kit;
                check.corner = row.corner;
                check.model = row.model;
                check.temperature = 27;
                check.width = 1;
                check.length = 0.5;
                check.scale = 1e-6;
                check.body = body;
                check.gate = gate;
                check.drain = drain;
                check.kit_current = currents[0][0].at(drain < 0.075 ? 0 : 1);
                check.card_current = check.kit_current;
                ASSERT_GT(check.kit_current, 1e-7) << "V_SB " << body << " V_GS " << gate << " V_DS " << drain;
                checks.push_back(check);
            }
        }
    }

    auto again = remeasure_cards(session(), cards, {row}, checks);
    ASSERT_EQ(again.size(), 1u);
    EXPECT_LT(again[0], 1e-6);

    row.polarity = Polarity::n;
    const auto message =
        input_error_of([&] { remeasure_cards(session(), cards, {row}, checks); }, "a p card recorded n");
    expect_message_at(message, cards / row.file, 3, "is not nmos, the polarity n that cards.csv records");
}
