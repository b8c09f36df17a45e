#include "card/level3.h"
#include "error.h"
#include "text.h"

#include <cmath>
#include <sstream>

namespace uvt {

const std::array<const char*, card_parameter_count> card_parameter_names = {
    "vto", "kp", "theta", "eta", "delta", "xj", "gamma", "vmax", "kappa", "nfs", "ld", "wd"};

namespace {

double written_value(const Level3Card& card, std::size_t k)
{
    double value = card.values[k];
    if (!std::isfinite(value))
        throw InputError(std::string("card ") + card.name + " has " + card_parameter_names[k] + " = " +
                         significant(value, 6));
    return k == VTO && card.polarity == Polarity::p ? -value : value;
}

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

std::string card_text(const Level3Card& card, const std::string& comment)
{
    std::ostringstream out;
    out << "* " << comment << "\n";
    out << "* PHI follows from NSUB\n";
    out << ".model " << card.name << " " << (card.polarity == Polarity::p ? "pmos" : "nmos") << " level=3\n";
    for (std::size_t k = 0; k < card_parameter_count; ++k)
        out << "+ " << card_parameter_names[k] << "=" << significant(written_value(card, k), 10) << "\n";
    out << "+ nsub=" << significant(substrate_doping(card.values[GAMMA], card.tox), 10) << "\n";
    out << "+ tox=" << significant(card.tox, 10) << "\n";
    out << "+ tnom=" << significant(card.tnom, 10) << "\n";
    return out.str();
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
