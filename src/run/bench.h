#pragma once

#include <string>

namespace uvt {

// a stage as a signoff bench: threshold or card
int run_bench(const std::string& name, const std::string& kit, double ratio);

}
