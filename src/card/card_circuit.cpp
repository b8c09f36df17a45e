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

bool is_convergence_failure(const std::string& line)
{
    for (const char* words : {"gmin stepping failed", "source stepping failed", "iteration limit reached",
                              "could not be simulated successfully", "timestep too small"}) {
        if (lower(line).find(words) != std::string::npos)
            return true;
    }
    return false;
}

std::string card_circuit_text(const std::string& model, Polarity polarity, const std::string& card,
                              const std::vector<CardGeometry>& geometries, const std::vector<double>& drain)
{
    // the drain follows the index source through a table, so a sweep of the index gives every drain value exactly
    double sign = polarity == Polarity::p ? -1 : 1;
    std::string table;
    for (std::size_t k = 0; k < drain.size(); ++k)
        table += ", " + std::to_string(k) + ", " + format(sign * drain[k]);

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
    return fill_template(read_template("card_circuit"),
                         {{"name", model},
                          {"polarity", polarity == Polarity::p ? "p" : "n"},
                          {"count", std::to_string(geometries.size())},
                          {"drain_table", table},
                          {"card", card},
                          {"instances", instances}},
                         "card_circuit");
}

CardCircuit::CardCircuit(Session& session, const fs::path& deck, const std::string& model, Polarity polarity,
                         const std::string& card, const std::vector<CardGeometry>& geometries, double temperature,
                         const std::vector<double>& drain)
    : session_(session), deck_(deck), model_(model), polarity_(polarity), geometries_(geometries.size()),
      temperature_(temperature), drain_(drain)
{
    if (geometries.empty())
        throw InputError("the card circuit of " + model + " has no geometry");
    if (drain.size() < 2)
        throw InputError("the card circuit of " + model + " needs two or more drain voltages, not " +
                         std::to_string(drain.size()));
    for (std::size_t k = 0; k < drain.size(); ++k) {
        if (!std::isfinite(drain[k]) || drain[k] < 0 || (k > 0 && !(drain[k] > drain[k - 1])))
            throw InputError("the drain voltages of the card circuit of " + model +
                             " must rise from 0 V or more, and value " + std::to_string(k + 1) + " is " +
                             format(drain[k]) + " V");
    }

    const std::string text = card_circuit_text(model, polarity, card, geometries, drain);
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

std::optional<std::vector<std::vector<std::vector<double>>>>
CardCircuit::converged_currents(const std::vector<CardSweep>& sweeps)
{
    try {
        return currents(sweeps);
    } catch (const SimulationError&) {
        bool converged = true;
        for (const auto& line : session_.last_output())
            converged = converged && !is_convergence_failure(line);
        if (converged)
            throw;
        return std::nullopt;
    }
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
                                          {"last", std::to_string(drain_.size() - 1)}},
                                         command_script_file("card_output").string());
        std::vector<std::string> lines = command_lines(text);
        for (std::size_t j = 0; j + 1 < lines.size(); ++j)
            session_.command(lines[j]);
        auto vectors = session_.analysis(lines.back(), drain_.size(), names);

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
                                      {"drain", format(sign * (drain - drain_.front()))},
                                      {"drain_excitation", drain_excited ? "1" : "0"},
                                      {"gates", gates}},
                                     command_script_file("card_capacitance").string());
    std::vector<std::string> lines = command_lines(text);
    for (std::size_t j = 0; j + 1 < lines.size(); ++j)
        session_.command(lines[j]);
    auto vectors = session_.analysis(lines.back(), 1, names);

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
