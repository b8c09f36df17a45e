#include "text.h"
#include "error.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>

namespace uvt {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string join(const std::vector<std::string>& items, const std::string& separator)
{
    std::string result;
    for (const auto& item : items)
        result += (result.empty() ? "" : separator) + item;
    return result;
}

std::vector<std::string> split_words(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string word; in >> word;)
        words.push_back(word);
    return words;
}

std::string significant(double value, int digits)
{
    std::ostringstream out;
    out << std::setprecision(digits) << value;
    return out.str();
}

std::string fixed(double value, int decimals)
{
    std::ostringstream out;
    out << std::fixed << std::setprecision(decimals) << value;
    return out.str();
}

std::string read_text(const std::filesystem::path& file)
{
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw InputError("cannot read " + file.string());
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

}
