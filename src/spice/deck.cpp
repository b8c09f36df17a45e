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

namespace {

std::string read_whole(const fs::path& file, const std::string& what)
{
    std::ifstream in(file);
    if (!in)
        throw InputError("cannot read the " + what + " " + file.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}

std::string read_template(const std::string& name)
{
    return read_whole(decks_folder() / (name + ".sp"), "deck template");
}

fs::path command_script_file(const std::string& name)
{
    return decks_folder() / "commands" / (name + ".cmd");
}

std::string read_command_script(const std::string& name)
{
    return read_whole(command_script_file(name), "command script");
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
