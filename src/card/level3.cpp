#include "card/level3.h"
#include "error.h"
#include "text.h"

#include <cmath>
#include <cstdlib>
#include <sstream>

namespace uvt {

const std::array<const char*, card_parameter_count> card_parameter_names = {
    "vto", "kp", "theta", "eta", "delta", "xj", "gamma", "vmax", "kappa", "nfs", "ld", "wd"};

const std::array<const char*, capacitance_parameter_count> capacitance_parameter_names = {
    "cgso", "cgdo", "cgbo", "cj", "mj", "pb", "cjsw", "mjsw"};

namespace {

double written_value(const Level3Card& card, std::size_t k)
{
    double value = card.values[k];
    if (!std::isfinite(value))
        throw InputError(std::string("card ") + card.name + " has " + card_parameter_names[k] + " = " +
                         significant(value, 6));
    return k == VTO && card.polarity == Polarity::p ? -value : value;
}

// parameters written after the fitted ones
struct DerivedParameter {
    const char* name;
    double (*value)(const Level3Card& card);
};

const DerivedParameter derived_parameters[] = {
    {"nsub", [](const Level3Card& card) { return substrate_doping(card.values[GAMMA], card.tox); }},
    {"tox", [](const Level3Card& card) { return card.tox; }},
    {"tnom", [](const Level3Card& card) { return card.tnom; }},
};

}

double oxide_capacitance(double tox)
{
    if (!(tox > 0) || !std::isfinite(tox))
        throw InputError("the oxide thickness " + significant(tox, 6) + " m is not a positive number");
    return oxide_permittivity / tox;
}

double substrate_doping(double gamma, double tox)
{
    double product = gamma * oxide_capacitance(tox);
    return product * product / (2 * electron_charge * silicon_permittivity) * 1e-6;
}

double body_factor(double doping, double tox)
{
    return std::sqrt(2 * electron_charge * silicon_permittivity * doping * 1e6) / oxide_capacitance(tox);
}

std::string card_text(const Level3Card& card, const std::string& comment)
{
    std::ostringstream out;
    out << "* " << comment << "\n";
    out << "* PHI follows from NSUB\n";
    out << ".model " << card.name << " " << (card.polarity == Polarity::p ? "pmos" : "nmos") << " level=3\n";
    for (std::size_t k = 0; k < card_parameter_count; ++k)
        out << "+ " << card_parameter_names[k] << "=" << significant(written_value(card, k), 10) << "\n";
    for (const auto& parameter : derived_parameters)
        out << "+ " << parameter.name << "=" << significant(parameter.value(card), 10) << "\n";
    if (card.capacitance_fitted) {
        for (std::size_t k = 0; k < capacitance_parameter_count; ++k) {
            double value = card.capacitance[k];
            if (!std::isfinite(value) || value < 0)
                throw InputError(std::string("card ") + card.name + " has " + capacitance_parameter_names[k] +
                                 " = " + significant(value, 6));
            out << "+ " << capacitance_parameter_names[k] << "=" << significant(value, 10) << "\n";
        }
    }
    return out.str();
}

const std::vector<std::string>& card_file_parameters()
{
    static const std::vector<std::string> names = [] {
        std::vector<std::string> all(card_parameter_names.begin(), card_parameter_names.end());
        for (const auto& parameter : derived_parameters)
            all.push_back(parameter.name);
        all.insert(all.end(), capacitance_parameter_names.begin(), capacitance_parameter_names.end());
        return all;
    }();
    return names;
}

void check_card_text(const std::string& text, const std::filesystem::path& file, Polarity polarity)
{
    std::vector<std::string> lines;
    bool last_line_whole = true;
    for (std::size_t start = 0; start < text.size();) {
        std::size_t end = text.find('\n', start);
        if (end == std::string::npos) {
            lines.push_back(text.substr(start));
            last_line_whole = false;
            break;
        }
        lines.push_back(text.substr(start, end - start));
        start = end + 1;
    }
    auto at = [&](std::size_t k) { return file.string() + ":" + std::to_string(k + 1) + ": "; };
    const auto& names = card_file_parameters();
    auto missing_from = [&](std::size_t p) {
        return p + 1 == names.size() ? names[p] + " is missing" : names[p] + " to " + names.back() + " are missing";
    };

    // comments, then the .model line
    std::size_t k = 0;
    while (k < lines.size() && !lines[k].empty() && lines[k][0] == '*')
        ++k;
    auto ends_with = [](const std::string& line, const std::string& end) {
        return line.size() >= end.size() && line.compare(line.size() - end.size(), end.size(), end) == 0;
    };
    if (k == lines.size() || lines[k].rfind(".model ", 0) != 0 ||
        !(ends_with(lines[k], " nmos level=3") || ends_with(lines[k], " pmos level=3")))
        throw InputError("the card file " + file.string() + " holds no level-3 .model line");
    const std::string recorded = polarity == Polarity::p ? "pmos" : "nmos";
    if (!ends_with(lines[k], " " + recorded + " level=3"))
        throw InputError(at(k) + "the .model line '" + lines[k] + "' is not " + recorded + ", the polarity " +
                         (polarity == Polarity::p ? "p" : "n") + " that cards.csv records for the card");
    ++k;

    // one parameter a line, in the order they are written
    for (std::size_t p = 0; p < names.size(); ++p, ++k) {
        if (k == lines.size())
            throw InputError("the card file " + file.string() + " ends after line " + std::to_string(k) + ", and " +
                             missing_from(p));
        const std::string& line = lines[k];
        if (k + 1 == lines.size() && !last_line_whole) {
            std::string lacking = p + 1 < names.size() ? " and " + missing_from(p + 1) : std::string();
            throw InputError(at(k) + "the card file ends inside the line '" + line + "', which has no line end, so " +
                             names[p] + " may be cut short" + lacking);
        }
        const std::string start = "+ " + names[p] + "=";
        if (line.rfind(start, 0) != 0)
            throw InputError(at(k) + "the card lacks " + names[p] + " where the line '" + line + "' stands");
        const std::string value = line.substr(start.size());
        char* end = nullptr;
        double number = std::strtod(value.c_str(), &end);
        if (value.empty() || *end || !std::isfinite(number))
            throw InputError(at(k) + names[p] + " holds '" + value + "', not a number");
    }
    if (k < lines.size())
        throw InputError(at(k) + "the card ends with " + names.back() + ", and the file goes on with '" + lines[k] +
                         "'");
}

std::vector<std::string> altermod_lines(const Level3Card& card)
{
    std::vector<std::string> lines;
    for (std::size_t k = 0; k < card_parameter_count; ++k)
        lines.push_back("altermod " + card.name + " " + card_parameter_names[k] + " = " +
                        significant(written_value(card, k), 10));
    lines.push_back("altermod " + card.name + " nsub = " +
                    significant(substrate_doping(card.values[GAMMA], card.tox), 10));
    return lines;
}

}
