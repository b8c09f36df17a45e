#include "report/card_parameters.h"
#include "card/level3.h"
#include "error.h"
#include "text.h"

#include <sstream>

namespace fs = std::filesystem;

namespace uvt {

// Units are those of ngspice's level-3 model. NSUB and NFS are in cm^-3 and
// cm^-2 as ngspice takes them, and TNOM is in degrees C.
const std::map<std::string, std::string>& card_parameter_units()
{
    static const std::map<std::string, std::string> units = {
        {"vto", "V"},      {"kp", "A/V^2"},  {"theta", "1/V"}, {"eta", "none"},     {"delta", "none"},
        {"xj", "m"},       {"gamma", "V^0.5"}, {"vmax", "m/s"}, {"kappa", "none"},  {"nfs", "cm^-2"},
        {"ld", "m"},       {"wd", "m"},      {"nsub", "cm^-3"}, {"tox", "m"},       {"tnom", "C"},
        {"cgso", "F/m"},   {"cgdo", "F/m"},  {"cgbo", "F/m"},  {"cj", "F/m^2"},     {"mj", "none"},
        {"pb", "V"},       {"cjsw", "F/m"},  {"mjsw", "none"}};
    return units;
}

std::vector<CardFileValue> read_card_file_values(const fs::path& file, Polarity polarity,
                                                 const std::map<std::string, std::string>& units)
{
    if (!fs::is_regular_file(file))
        throw InputError("the card file " + file.string() + " does not exist");
    const std::string text = read_text(file);
    check_card_text(text, file, polarity);

    // one parameter a line, each "+ NAME=VALUE"
    std::vector<CardFileValue> values;
    std::istringstream lines(text);
    int line_number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++line_number;
        if (line.rfind("+ ", 0) != 0)
            continue;
        auto equals = line.find('=');
        CardFileValue value;
        value.name = line.substr(2, equals - 2);
        value.text = line.substr(equals + 1);
        auto unit = units.find(value.name);
        if (unit == units.end())
            throw InputError(file.string() + ":" + std::to_string(line_number) + ": the card parameter " + value.name +
                             " has no unit in the report's unit table, so the report cannot give it");
        value.unit = unit->second;
        values.push_back(value);
    }
    return values;
}

}
