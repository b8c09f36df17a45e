#include "card/card_circuit.h"
#include "error.h"
#include "spice/deck.h"
#include "text.h"
#include "tolerance.h"

#include <cmath>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;

namespace uvt {

namespace {

std::string format(double value)
{
    return significant(value, 10);
}

std::string sense_vector(std::size_t index)
{
    return "vsense" + std::to_string(index) + "#branch";
}

}

CardCircuit::CardCircuit(Session& session, const fs::path& deck, const std::string& model, Polarity polarity,
                         const std::string& card, const std::vector<CardGeometry>& geometries, double temperature,
                         double drain_end, double drain_step)
    : session_(session), deck_(deck), model_(model), polarity_(polarity), geometries_(geometries.size()),
      temperature_(temperature), drain_end_(drain_end), drain_step_(drain_step)
{
    if (geometries.empty())
        throw InputError("the card circuit of " + model + " has no geometry");
    if (!(drain_step > 0) || !(drain_end >= drain_step))
        throw InputError("the card circuit of " + model + " needs a drain end above its step, not " +
                         format(drain_end) + " V in " + format(drain_step) + " V steps");
    drain_points_ = static_cast<std::size_t>(std::lround(drain_end / drain_step)) + 1;
    if (std::fabs((drain_points_ - 1) * drain_step - drain_end) > voltage_tolerance)
        throw InputError("the card drain end " + format(drain_end) + " V is not a whole number of " +
                         format(drain_step) + " V steps");

    const std::string fixture = read_template("card_fixture");
    std::string instances;
    for (std::size_t index = 0; index < geometries.size(); ++index) {
        instances += fill_template(fixture,
                                   {{"label", geometries[index].label},
                                    {"index", std::to_string(index)},
                                    {"model", model},
                                    {"width", format(geometries[index].width)},
                                    {"length", format(geometries[index].length)},
                                    {"junction", geometries[index].junction.empty()
                                                     ? std::string()
                                                     : " " + geometries[index].junction}},
                                   "card_fixture");
    }
    std::string text = fill_template(read_template("card_circuit"),
                                     {{"name", model},
                                      {"polarity", polarity == Polarity::p ? "p" : "n"},
                                      {"count", std::to_string(geometries.size())},
                                      {"card", card},
                                      {"instances", instances}},
                                     "card_circuit");
    std::ofstream out(deck);
    out << text;
    out.close();
    if (!out)
        throw InputError("cannot write " + deck.string());
    session_.load(deck);
}

void CardCircuit::require_current() const
{
    if (session_.current_deck() != deck_)
        throw SimulationError("the card circuit " + deck_.string() + " is no longer the session's circuit, " +
                              (session_.current_deck().empty() ? std::string("none is")
                                                               : session_.current_deck().string() + " is"));
}

void CardCircuit::alter(const Level3Card& card)
{
    require_current();
    if (card.name != model_)
        throw InputError("card " + card.name + " sent to the circuit of " + model_);
    for (const auto& line : altermod_lines(card))
        session_.command(line);
}

std::vector<std::vector<std::vector<double>>> CardCircuit::currents(const std::vector<CardSweep>& sweeps)
{
    require_current();

    // a p-channel device has its source at ground, so its gate, drain and bulk voltages change sign
    double sign = polarity_ == Polarity::p ? -1 : 1;
    const std::string gate_text = "alter vgate{index} dc = {gate}";
    const std::string output = read_command_script("card_output");
    std::vector<std::string> names;
    for (std::size_t index = 0; index < geometries_; ++index)
        names.push_back(sense_vector(index));

    std::vector<std::vector<std::vector<double>>> result;
    for (const auto& sweep : sweeps) {
        if (sweep.gate.size() != geometries_)
            throw InputError("a card sweep of " + model_ + " gives " + std::to_string(sweep.gate.size()) +
                             " gate voltages for " + std::to_string(geometries_) + " geometries");
        std::string gates;
        for (std::size_t index = 0; index < geometries_; ++index)
            gates += fill_template(gate_text,
                                   {{"index", std::to_string(index)}, {"gate", format(sign * sweep.gate[index])}},
                                   "card gate") +
                     "\n";
        std::string text = fill_template(output,
                                         {{"temperature", format(temperature_)},
                                          {"body", format(-sign * sweep.body)},
                                          {"gates", gates},
                                          {"end", format(sign * drain_end_)},
                                          {"step", format(sign * drain_step_)}},
                                         command_script_file("card_output").string());
        std::vector<std::string> lines = command_lines(text);
        for (std::size_t j = 0; j + 1 < lines.size(); ++j)
            session_.command(lines[j]);
        auto vectors = session_.analysis(lines.back(), drain_points_, names);

        // old plots are dropped, because a fit runs thousands of sweeps
        session_.command("destroy all");

        std::vector<std::vector<double>> per_geometry;
        for (std::size_t index = 0; index < geometries_; ++index) {
            std::vector<double> currents = vectors[sense_vector(index)];
            for (auto& current : currents)
                current = std::fabs(current);
            per_geometry.push_back(std::move(currents));
        }
        result.push_back(std::move(per_geometry));
    }
    return result;
}

std::vector<CardCapacitance> CardCircuit::capacitances(const std::vector<double>& gate, double drain,
                                                       bool drain_excited)
{
    require_current();
    if (gate.size() != geometries_)
        throw InputError("a card capacitance analysis of " + model_ + " gives " + std::to_string(gate.size()) +
                         " gate voltages for " + std::to_string(geometries_) + " geometries");
    constexpr double frequency = 1e6;
    constexpr double pi = 3.14159265358979323846;
    double sign = polarity_ == Polarity::p ? -1 : 1;
    std::string gates;
    std::vector<std::string> names;
    for (std::size_t index = 0; index < geometries_; ++index) {
        gates += "alter vgate" + std::to_string(index) + " dc = " + format(sign * gate[index]) + "\n";
        gates += "alter vgate" + std::to_string(index) + " acmag = " + (drain_excited ? "0" : "1") + "\n";
        names.push_back("imag(vgate" + std::to_string(index) + "#branch)");
        names.push_back("imag(" + sense_vector(index) + ")");
    }
    std::string text = fill_template(read_command_script("card_capacitance"),
                                     {{"frequency", format(frequency)},
                                      {"temperature", format(temperature_)},
                                      {"drain", format(sign * drain)},
                                      {"drain_excitation", drain_excited ? "1" : "0"},
                                      {"gates", gates}},
                                     command_script_file("card_capacitance").string());
    std::vector<std::string> lines = command_lines(text);
    for (std::size_t j = 0; j + 1 < lines.size(); ++j)
        session_.command(lines[j]);
    auto vectors = session_.analysis(lines.back(), 1, names);
    session_.command("destroy all");

    // the ac source drives the gate or the drain by +1 whatever the polarity
    std::vector<CardCapacitance> result;
    for (std::size_t index = 0; index < geometries_; ++index) {
        double gate_reading = vectors[names[2 * index]].at(0) / (2 * pi * frequency);
        double drain_reading = vectors[names[2 * index + 1]].at(0) / (2 * pi * frequency);
        result.push_back(drain_excited ? CardCapacitance{gate_reading, drain_reading}
                                       : CardCapacitance{-gate_reading, -drain_reading});
    }
    return result;
}

}
