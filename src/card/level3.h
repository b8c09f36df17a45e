#pragma once

#include "kit/kit.h"

#include <array>
#include <cstddef>
#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

// constants as ngspice's level-3 model takes them
constexpr double electron_charge = 1.6021766208e-19;
constexpr double silicon_permittivity = 1.03594e-10;
constexpr double oxide_permittivity = 3.453133e-11;

// ngspice scales ETA by this factor over Cox Leff^3 to give the DIBL slope sigma
constexpr double level3_sigma_factor = 8.15e-22;

// ngspice's level-3 short-channel term is about GAMMA sqrt(PHI) (junction XJ + depletion W_P) / L
constexpr double level3_junction_factor = 0.0631353;
constexpr double level3_depletion_factor = 0.8013292;

enum CardParameter : std::size_t { VTO, KP, THETA, ETA, DELTA, XJ, GAMMA, VMAX, KAPPA, NFS, LD, WD };
constexpr std::size_t card_parameter_count = 12;

// names as ngspice takes them, in the order of CardParameter
extern const std::array<const char*, card_parameter_count> card_parameter_names;

// the capacitance terms, fitted after the I-V terms; overlaps in F/m, CJ in F/m^2, CJSW in F/m, PB in V
enum CapacitanceParameter : std::size_t { CGSO, CGDO, CGBO, CJ, MJ, PB, CJSW, MJSW };
constexpr std::size_t capacitance_parameter_count = 8;
extern const std::array<const char*, capacitance_parameter_count> capacitance_parameter_names;

// magnitudes in SI units, NFS in cm^-2
struct Level3Card {
    std::string name;
    Polarity polarity = Polarity::n;
    double tox = 0;
    double tnom = 27;  // the fit temperature, at which ngspice then applies no temperature change
    std::array<double, card_parameter_count> values{};

    // a card file carries them; the circuit of the I-V fit runs without them
    bool capacitance_fitted = false;
    std::array<double, capacitance_parameter_count> capacitance{};
};

double oxide_capacitance(double tox);

// NSUB in cm^-3 from GAMMA and TOX, NSUB = (GAMMA Cox)^2 / (2 q eps_si)
double substrate_doping(double gamma, double tox);

// GAMMA of the NSUB in cm^-3, the inverse of substrate_doping
double body_factor(double doping, double tox);

// the .model text, one parameter a line, with NSUB and a note that PHI
// follows from it, and the capacitance terms once they are fitted
std::string card_text(const Level3Card& card, const std::string& comment);

// every parameter of a card file, capacitance terms included, in the order card_text writes them
const std::vector<std::string>& card_file_parameters();

// card file check against the polarity that cards.csv records
void check_card_text(const std::string& text, const std::filesystem::path& file, Polarity polarity);

// altermod commands for every parameter and NSUB, one parameter a line,
// because ngspice 45 applies only the first of several on one line
std::vector<std::string> altermod_lines(const Level3Card& card);

}
