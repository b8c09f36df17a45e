#include "spice/deck.h"
#include "error.h"

#include <cstdlib>
#include <fstream>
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
