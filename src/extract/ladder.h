#pragma once

#include "extract/results.h"
#include "extract/thresholds.h"

#include <cstddef>
#include <vector>

namespace uvt {

// the V_ex2 ladder of the reproduction, in V
constexpr double ladder_excess[] = {0.1, 0.2, 0.3, 0.4, 0.5, 0.6};

// one rung of one instance
struct Rung {
    std::size_t index = 0;
    LadderRow row;
};

// The rung at the run's own V_ex2 takes the two-current and regression
// figures already measured. Every other rung is measured again.
std::vector<Rung> run_ladder(Analyses& analyses, const KitCircuit& circuit, double temperature, double ratio,
                             double excess_target, const Thresholds& thresholds, const Failures& failures);

}
