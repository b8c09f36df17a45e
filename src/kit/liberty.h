#pragma once

#include <cstddef>
#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

// a Liberty threshold of rising and falling edges, in percent of the supply
struct ThresholdPair {
    double rise = 0;
    double fall = 0;
};

// the operating_conditions group that default_operating_conditions names
struct OperatingConditions {
    std::string name;
    double process = 0;
    double temperature = 0;
    double voltage = 0;
};

struct LibertyHeader {
    std::filesystem::path path;
    std::string library;

    double nom_voltage = 0;
    double nom_temperature = 0;
    double nom_process = 0;

    std::string default_operating_conditions;
    OperatingConditions operating_conditions;

    ThresholdPair input_threshold_pct;
    ThresholdPair output_threshold_pct;
    ThresholdPair slew_lower_threshold_pct;
    ThresholdPair slew_upper_threshold_pct;
    double slew_derate_from_library = 0;

    // units in SI: seconds, volts, farads
    double time_unit = 0;
    double voltage_unit = 0;
    double capacitive_load_unit = 0;
};

// header up to the first cell group
LibertyHeader read_liberty_header(const std::filesystem::path& file);

struct CellDelay {
    std::string cell;
    std::size_t values = 0;    // table entries read
    double mean = 0;           // mean of every cell_rise and cell_fall table entry of the cell, in seconds
};

// whole-file check and cell delays
std::vector<CellDelay> read_liberty_file(const std::filesystem::path& liberty, const std::vector<std::string>& cells,
                                         double time_unit);

}
