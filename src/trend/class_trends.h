#pragma once

#include "extract/results.h"

#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

// One geometry or bias trend of a class at one corner and temperature.
// Slopes are of the maximum-gm abs(V_TH), and reference slopes of ngspice's
// vth at the same points.
struct ClassTrend {
    std::string kit;
    std::string device_class;
    std::string corner;
    std::string role;
    double temperature = 0;
    std::string trend;
    std::string devices;
    std::size_t points = 0;
    double slope = 0;
    double slope_error = 0;
    double reference_slope = 0;
    std::string unit;
};

// trend names in the order they are reported
extern const std::vector<std::string> trend_names;

// DIBL of the shortest device of the length set, the width term against
// 1/W over the width set, the roll-off against 1/L over the length set and
// the body term of the longest device of the length set. A failed row of
// the class is an error.
std::vector<ClassTrend> class_trends(const std::vector<ResultRow>& rows);

void write_trends(const std::filesystem::path& file, const std::vector<ClassTrend>& trends);
std::vector<ClassTrend> read_trends(const std::filesystem::path& file);

bool in_set(const ResultRow& row, const std::string& set);

}
