#include "card/capacitance.h"
#include "card/card_circuit.h"
#include "card/level3.h"
#include "error.h"
#include "process_session.h"
#include "spice/session.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <string>

namespace fs = std::filesystem;
using namespace uvt;

namespace {

fs::path folder()
{
    return process_folder("uvt_card_capacitance_");
}

Session& session()
{
    return process_session(folder());
}

// W/L 10/2 um, LD 0.1 um and WD 0, so that W_eff is W and L_eff is 1.8 um
Level3Card hand_card(const std::string& name)
{
    Level3Card card;
    card.name = name;
    card.tox = 5e-9;
    card.tnom = 27;
    card.values = {0.5, 120e-6, 0.1, 0.05, 0.5, 0.1e-6, 0.5, 1.5e5, 0.2, 1e11, 0.1e-6, 0};
    card.capacitance_fitted = true;
    card.capacitance = {3e-10, 2e-10, 1e-10, 1e-3, 0.4, 0.8, 2e-10, 0.3};
    return card;
}

constexpr double width = 10e-6;
constexpr double length = 2e-6;
constexpr double effective_length = 1.8e-6;

CardCircuit load(const Level3Card& card, const std::string& junction = "")
{
    CardGeometry geometry{width, length, "W/L 10/2 um"};
    geometry.junction = junction;
    return CardCircuit(session(), folder() / (card.name + ".sp"), card.name, card.polarity, card_text(card, "hand"),
                       {geometry}, 27, {0, 0.05, 0.1});
}

}

// Meyer's gate capacitance in strong inversion: Cox W L_eff at V_DS = 0,
// 2/3 Cox W L_eff in saturation, plus CGSO W, CGDO W and CGBO L_eff.
TEST(CardCapacitance, GateCapacitanceInStrongInversionByHand)
{
    const Level3Card card = hand_card("hand_gate");
    CardCircuit circuit = load(card);
    const double oxide = oxide_capacitance(card.tox) * width * effective_length;
    const double overlaps = (card.capacitance[CGSO] + card.capacitance[CGDO]) * width +
                            card.capacitance[CGBO] * effective_length;

    const double linear = circuit.capacitances({3.0}, 0, false).at(0).gate;
    const double linear_hand = oxide + overlaps;
    std::cout << "C_gg at V_GS 3 V, V_DS 0: card " << linear << " F, by hand " << linear_hand << " F" << std::endl;
    EXPECT_NEAR(linear, linear_hand, 0.02 * linear_hand);

    const double saturated = circuit.capacitances({1.5}, 3.0, false).at(0).gate;
    const double saturated_hand = 2.0 / 3.0 * oxide + overlaps;
    std::cout << "C_gg at V_GS 1.5 V, V_DS 3 V: card " << saturated << " F, by hand " << saturated_hand << " F"
              << std::endl;
    EXPECT_NEAR(saturated, saturated_hand, 0.02 * saturated_hand);
}

// a p-channel card gives the same magnitudes, so the signs of both polarities hold
TEST(CardCapacitance, PChannelCardGivesTheSameGateCapacitance)
{
    Level3Card n_card = hand_card("hand_n");
    Level3Card p_card = hand_card("hand_p");
    p_card.polarity = Polarity::p;
    CardCircuit n_circuit = load(n_card);
    const auto n_reading = n_circuit.capacitances({3.0}, 0, false).at(0);
    CardCircuit p_circuit = load(p_card);
    const auto p_reading = p_circuit.capacitances({3.0}, 0, false).at(0);
    EXPECT_GT(n_reading.gate, 0);
    EXPECT_NEAR(p_reading.gate, n_reading.gate, 1e-6 * n_reading.gate);
}

// In cut-off C_gd is the overlap CGDO W, and C_dd less C_gd is the junction
// that fit_capacitance takes from its formula.
TEST(CardCapacitance, CutOffOverlapAndJunctionFollowTheFormula)
{
    const Level3Card card = hand_card("hand_junction");
    JunctionTerms terms{20e-12, 20e-12, 24e-6, 24e-6};
    CardCircuit circuit = load(card, junction_text(terms));
    for (double reverse : {0.0, 0.9, 1.8}) {
        const auto reading = circuit.capacitances({0.0}, reverse, true).at(0);
        const double formula = level3_junction(card, terms, reverse);
        EXPECT_NEAR(reading.gate, card.capacitance[CGDO] * width, 1e-3 * card.capacitance[CGDO] * width)
            << "C_gd at V_DB " << reverse << " V";
        EXPECT_NEAR(reading.drain - reading.gate, formula, 1e-3 * formula) << "junction at V_DB " << reverse << " V";
    }
}

// an ac result of another length than the request fails
TEST(CardCapacitance, AcResultOfTheWrongLengthFails)
{
    const Level3Card card = hand_card("hand_length");
    CardCircuit circuit = load(card);
    circuit.capacitances({1.0}, 0, false);
    EXPECT_THROW(session().analysis("ac lin 3 1e6 2e6", 1, {"imag(vgate0#branch)"}), SimulationError);
    EXPECT_THROW(session().analysis("ac lin 1 1e6 1e6", 2, {"imag(vgate0#branch)"}), SimulationError);
}

// the imaginary part of a real vector is refused, not read as 0
TEST(CardCapacitance, ImaginaryPartOfARealVectorFails)
{
    const Level3Card card = hand_card("hand_real");
    CardCircuit circuit = load(card);
    EXPECT_THROW(session().analysis("op", 1, {"imag(vgate0#branch)"}), SimulationError);
}

// a card device without kit capacitances fails, as does one whose C_gg curve is short
TEST(CardCapacitance, MissingOrShortKitFiguresFail)
{
    CardJob job;
    job.kind = "cell";
    job.device_class = "hand";
    job.temperature = 27;
    job.folder = folder();
    CardDevice device;
    device.label = "hand W=10 L=2";
    device.width = 10;
    device.length = 2;
    device.drain = {0.05, 0.1};
    job.devices = {device};
    CardResult result;
    result.card = hand_card("hand_missing");
    EXPECT_THROW(fit_capacitance(session(), job, result), InputError);

    KitCapacitance figures;
    figures.gate = {0, 1, 2};
    figures.drain = {0, 1.8};
    figures.gate_total = {{1e-15, 1e-15, 1e-15}, {1e-15, 1e-15}};
    figures.junction_voltage = {0, 1.8};
    figures.gate_drain = {1e-16, 1e-16};
    figures.drain_total = {2e-16, 2e-16};
    job.devices[0].capacitance = {figures};
    EXPECT_THROW(fit_capacitance(session(), job, result), InputError);
}
