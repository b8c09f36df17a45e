#include "spice/deck.h"
#include "error.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace uvt {

fs::path decks_folder()
{
    if (const char* folder = std::getenv("UVT_DECKS"))
        return folder;
    return fs::path(UVT_SOURCE_DIR) / "decks";
}

std::string read_template(const std::string& name)
{
    fs::path file = decks_folder() / (name + ".sp");
    std::ifstream in(file);
    if (!in)
        throw InputError("cannot read the deck template " + file.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string fill_template(const std::string& text, const Fields& fields, const std::string& template_name)
{
    std::string result;
    std::set<std::string> used;
    std::size_t position = 0;
    while (position < text.size()) {
        std::size_t open = text.find('{', position);
        if (open == std::string::npos) {
            result += text.substr(position);
            break;
        }
        result += text.substr(position, open - position);
        std::size_t close = text.find('}', open);
        if (close == std::string::npos)
            throw InputError("template " + template_name + " has an unclosed placeholder");
        std::string name = text.substr(open + 1, close - open - 1);
        auto field = fields.find(name);
        if (field == fields.end())
            throw InputError("template " + template_name + " uses {" + name + "}, which is not given");
        result += field->second;
        used.insert(name);
        position = close + 1;
    }
    for (const auto& [name, value] : fields) {
        if (!used.count(name))
            throw InputError("template " + template_name + " does not use the field {" + name + "}");
    }
    return result;
}

double parse_spice_number(const std::string& text)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str())
        return NAN;
    std::string suffix = end;
    for (auto& c : suffix)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    static const std::pair<const char*, double> scales[] = {
        {"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18},
    };
    if (suffix.empty())
        return value;
    for (const auto& [name, scale] : scales) {
        if (suffix.rfind(name, 0) == 0)
            return value * scale;
    }
    return NAN;
}

std::vector<std::string> command_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
        auto first = line.find_first_not_of(" \t\r");
        if (first != std::string::npos && line[first] != '*')
            lines.push_back(line.substr(first));
    }
    return lines;
}

}
