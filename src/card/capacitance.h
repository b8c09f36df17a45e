#pragma once

#include "card/cards.h"
#include "spice/session.h"

#include <string>
#include <vector>

namespace uvt {

// level-3 drain junction capacitance in reverse bias, as ngspice takes it at TNOM
double level3_junction(const Level3Card& card, const JunctionTerms& junction, double reverse);

// AD, AS, PD and PS of an instance line, in m^2 and m
std::string junction_text(const JunctionTerms& junction);

// worst relative error of each figure of a fitted card against the kit
struct CapacitanceError {
    double gate_total = 0;
    double gate_drain = 0;
    double junction = 0;
};

// The capacitance terms of the card of result, fitted after its I-V terms in
// a card circuit of their own against the kit capacitances of the job's
// devices. The overlaps are a linear least-squares fit of ngspice's own ac
// results, the junction terms a Levenberg-Marquardt fit of ngspice's junction
// formula, which one more ac analysis checks. Sets result.card, notes and
// junction.
CapacitanceError fit_capacitance(Session& session, const CardJob& job, CardResult& result);

}
