#pragma once

#include "extract/results.h"

#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

// one trend of a class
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

// trends of every class, corner and role
std::vector<ClassTrend> class_trends(const std::vector<ResultRow>& rows);

void write_trends(const std::filesystem::path& file, const std::vector<ClassTrend>& trends);
std::vector<ClassTrend> read_trends(const std::filesystem::path& file);

bool in_set(const ResultRow& row, const std::string& set);

}
