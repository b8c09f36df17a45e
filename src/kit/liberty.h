#pragma once

#include <cstddef>
#include <filesystem>
#include <string>
#include <vector>

namespace uvt {

struct LibertyHeader {
    std::filesystem::path path;
    std::string library;

    double nominal_voltage = 0;
    double nominal_temperature = 0;
    double nominal_process = 0;

    std::string operating_conditions;
    double operating_voltage = 0;
    double operating_temperature = 0;
    double operating_process = 0;

    double input_threshold_pct_rise = 0;
    double input_threshold_pct_fall = 0;
    double output_threshold_pct_rise = 0;
    double output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0;
    double slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_rise = 0;
    double slew_upper_threshold_pct_fall = 0;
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
