#include "kit/liberty.h"
#include "error.h"
#include "text.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace uvt {

namespace {

struct Token {
    enum class Kind { word, string, symbol, end };

    Kind kind = Kind::end;
    std::string text;
    int line = 0;
    bool starts_line = false;
};

struct Statement {
    enum class Kind { simple, complex, group, close, end };

    Kind kind = Kind::end;
    std::string name;
    std::vector<std::string> values;
    std::vector<int> value_lines;
    int line = 0;
};

struct Attribute {
    std::vector<std::string> values;
    int line = 0;
};

using Attributes = std::map<std::string, Attribute>;

struct Conditions {
    Attributes attributes;
    int line = 0;
};

[[noreturn]] void fail_at(const std::filesystem::path& file, int line, const std::string& what)
{
    throw InputError(file.string() + ":" + std::to_string(line) + ": " + what);
}

bool is_symbol(char character)
{
    return character == ':' || character == ';' || character == '(' || character == ')' || character == '{' ||
           character == '}' || character == ',';
}

bool is_blank(char character)
{
    return std::isspace(static_cast<unsigned char>(character)) != 0;
}

bool only_blanks_after(const std::string& text, std::size_t pos)
{
    return std::all_of(text.begin() + static_cast<std::ptrdiff_t>(pos), text.end(), is_blank);
}

std::optional<double> parse_number(std::string_view text)
{
    if (!text.empty() && text.front() == '+')
        text.remove_prefix(1);
    if (text.empty())
        return std::nullopt;

    double value = 0;
    const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    if (error != std::errc() || end != text.data() + text.size() || !std::isfinite(value))
        return std::nullopt;
    return value;
}

std::string quoted(const std::vector<std::string>& values)
{
    std::string text;
    for (const auto& value : values) {
        if (!text.empty())
            text += ", ";
        text += "'" + value + "'";
    }
    return text;
}

bool same_values(const std::vector<std::string>& first, const std::vector<std::string>& second)
{
    if (first.size() != second.size())
        return false;
    for (std::size_t k = 0; k < first.size(); ++k) {
        const auto first_number = parse_number(first[k]);
        const auto second_number = parse_number(second[k]);
        if (first_number && second_number ? *first_number != *second_number : first[k] != second[k])
            return false;
    }
    return true;
}

bool close_enough(double value, double other)
{
    return std::abs(value - other) <= 1e-9 * std::max({1.0, std::abs(value), std::abs(other)});
}

class Lexer {
public:
    Lexer(std::istream& in, std::filesystem::path file) : in_(in), file_(std::move(file)) {}

    Token next()
    {
        if (peeked_)
            return std::exchange(peeked_, std::nullopt).value();
        return scan();
    }

    const Token& peek()
    {
        if (!peeked_)
            peeked_ = scan();
        return *peeked_;
    }

    int line() const { return line_; }

private:
    bool read_line()
    {
        if (!std::getline(in_, text_)) {
            if (in_.bad())
                fail_at(file_, line_, "read error");
            return false;
        }
        if (!text_.empty() && text_.back() == '\r')
            text_.pop_back();
        ++line_;
        pos_ = 0;
        if (!continued_)
            new_line_ = true;
        continued_ = false;
        return true;
    }

    Token scan()
    {
        while (true) {
            if (pos_ >= text_.size()) {
                if (!read_line()) {
                    if (comment_line_ != 0)
                        fail_at(file_, std::max(line_, 1),
                             "the file ends inside a comment begun on line " + std::to_string(comment_line_));
                    return Token{Token::Kind::end, "", line_, true};
                }
                continue;
            }

            // open comment
            if (comment_line_ != 0) {
                const auto close = text_.find("*/", pos_);
                if (close == std::string::npos) {
                    pos_ = text_.size();
                    continue;
                }
                pos_ = close + 2;
                comment_line_ = 0;
                continue;
            }

            const char character = text_[pos_];
            if (is_blank(character)) {
                ++pos_;
                continue;
            }
            if (text_.compare(pos_, 2, "/*") == 0) {
                comment_line_ = line_;
                pos_ += 2;
                continue;
            }
            // line continuation
            if (character == '\\' && only_blanks_after(text_, pos_ + 1)) {
                continued_ = true;
                pos_ = text_.size();
                continue;
            }

            Token token;
            token.line = line_;
            token.starts_line = std::exchange(new_line_, false);

            if (character == '"') {
                token.kind = Token::Kind::string;
                token.text = scan_string();
            } else if (is_symbol(character)) {
                token.kind = Token::Kind::symbol;
                token.text = std::string(1, character);
                ++pos_;
            } else {
                token.kind = Token::Kind::word;
                const auto start = pos_;
                while (pos_ < text_.size() && !is_blank(text_[pos_]) && !is_symbol(text_[pos_])
                       && text_[pos_] != '"' && text_.compare(pos_, 2, "/*") != 0)
                    ++pos_;
                token.text = text_.substr(start, pos_ - start);
            }
            return token;
        }
    }

    // a backslash at the end of a line continues the string on the next line
    std::string scan_string()
    {
        const int start = line_;
        std::string value;
        ++pos_;
        while (true) {
            const auto close = text_.find('"', pos_);
            if (close != std::string::npos) {
                value += text_.substr(pos_, close - pos_);
                pos_ = close + 1;
                return value;
            }

            auto rest = text_.substr(pos_);
            while (!rest.empty() && is_blank(rest.back()))
                rest.pop_back();
            if (rest.empty() || rest.back() != '\\') {
                if (!read_line())
                    fail_inside_string(start);
                fail_at(file_, start, "string is not closed on its line");
            }
            rest.pop_back();
            value += rest;

            continued_ = true;
            if (!read_line())
                fail_inside_string(start);
        }
    }

    [[noreturn]] void fail_inside_string(int start) const
    {
        fail_at(file_, line_, "the file ends inside a string begun on line " + std::to_string(start));
    }

    std::istream& in_;
    std::filesystem::path file_;
    std::string text_;
    std::size_t pos_ = 0;
    int line_ = 0;
    int comment_line_ = 0;
    bool continued_ = false;
    bool new_line_ = true;
    std::optional<Token> peeked_;
};

class Reader {
public:
    Reader(std::istream& in, const std::filesystem::path& file) : lexer_(in, file), file_(file) {}

    LibertyHeader read()
    {
        LibertyHeader header;
        header.path = file_;

        const auto library = statement();
        if (library.kind != Statement::Kind::group || library.name != "library")
            fail_at(file_, std::max(library.line, 1), "expected the library group first");
        if (library.values.size() != 1 || library.values[0].empty())
            fail_at(file_, library.line, "library group needs one name");
        header.library = library.values[0];
        library_line_ = library.line;

        read_library_body();
        resolve(header);
        return header;
    }

    std::vector<CellDelay> read_whole(const std::vector<std::string>& cells, double time_unit)
    {
        const auto library = statement();
        if (library.kind != Statement::Kind::group || library.name != "library")
            fail_at(file_, std::max(library.line, 1), "expected the library group first");

        // every group of the library, and the tables of the named cells
        std::vector<CellDelay> delays(cells.size());
        std::vector<int> lines(cells.size(), 0);
        int close_line = 0;
        while (true) {
            const auto item = statement();
            if (item.kind == Statement::Kind::end)
                fail_inside_groups();
            if (item.kind == Statement::Kind::close) {
                close_line = item.line;
                break;
            }
            if (item.kind != Statement::Kind::group)
                continue;

            const auto wanted = item.name == "cell" && item.values.size() == 1
                                    ? std::find(cells.begin(), cells.end(), item.values[0])
                                    : cells.end();
            if (wanted == cells.end()) {
                skip_group();
                continue;
            }
            const auto& cell = *wanted;
            const auto first = static_cast<std::size_t>(wanted - cells.begin());
            if (lines[first] != 0)
                fail_at(file_, item.line, "cell " + cell + " is given again, first on line " + std::to_string(lines[first]));
            const auto delay = cell_delay(item, time_unit);
            for (std::size_t k = 0; k < cells.size(); ++k) {
                if (cells[k] == cell) {
                    delays[k] = delay;
                    lines[k] = item.line;
                }
            }
        }

        // nothing after the library group
        const auto after = statement();
        if (after.kind != Statement::Kind::end)
            fail_at(file_, close_line,
                 "the library group closes here, before " + named(after) + " on line " + std::to_string(after.line)
                     + ", so a '}' on or before this line is one too many");

        for (std::size_t k = 0; k < cells.size(); ++k) {
            if (lines[k] == 0)
                fail_at(file_, library.line, "library " + (library.values.empty() ? "" : library.values[0])
                                              + " has no cell " + cells[k]);
        }
        return delays;
    }

private:
    CellDelay cell_delay(const Statement& group, double time_unit)
    {
        const auto& cell = group.values[0];
        CellDelay delay;
        delay.cell = cell;
        double sum = 0;
        read_timing(group, false, cell, delay.values, sum);
        if (delay.values == 0)
            fail_at(file_, group.line, "cell " + cell + " has no cell_rise or cell_fall values");
        delay.mean = sum / static_cast<double>(delay.values) * time_unit;
        return delay;
    }

    static std::string named(const Statement& item)
    {
        if (item.kind == Statement::Kind::close)
            return "a '}'";
        if (item.kind != Statement::Kind::group)
            return "the " + item.name + " statement";
        if (item.values.size() == 1 && !item.values[0].empty())
            return "the " + item.name + " group " + item.values[0];
        return "the " + item.name + " group";
    }

    // the innermost open group first, each with the line that opened it
    [[noreturn]] void fail_inside_groups() const
    {
        std::string what = "the file ends inside ";
        for (auto group = open_.rbegin(); group != open_.rend(); ++group) {
            if (group != open_.rbegin())
                what += ", in ";
            what += named(*group) + " opened on line " + std::to_string(group->line);
        }
        fail_at(file_, std::max(lexer_.line(), 1), what);
    }

    [[noreturn]] void fail_inside_statement(const Statement& owner) const
    {
        fail_at(file_, std::max(lexer_.line(), 1),
             "the file ends inside the " + owner.name + " statement begun on line " + std::to_string(owner.line));
    }

    // cell_rise and cell_fall tables of every timing group below this group
    void read_timing(const Statement& group, bool timing, const std::string& cell, std::size_t& count, double& sum)
    {
        const bool table = timing && (group.name == "cell_rise" || group.name == "cell_fall");
        while (true) {
            const auto item = statement();
            if (item.kind == Statement::Kind::end)
                fail_inside_groups();
            if (item.kind == Statement::Kind::close)
                return;
            if (item.kind == Statement::Kind::group) {
                read_timing(item, timing || item.name == "timing", cell, count, sum);
                continue;
            }
            if (!table || item.name != "values")
                continue;
            for (std::size_t k = 0; k < item.values.size(); ++k) {
                std::stringstream entries(item.values[k]);
                for (std::string entry; std::getline(entries, entry, ',');) {
                    const auto first = entry.find_first_not_of(" \t");
                    const auto last = entry.find_last_not_of(" \t");
                    const auto text = first == std::string::npos ? "" : entry.substr(first, last - first + 1);
                    const auto value = parse_number(text);
                    if (!value)
                        fail_at(file_, item.value_lines[k],
                             group.name + " value '" + text + "' of cell " + cell + " is not a number");
                    sum += *value;
                    ++count;
                }
            }
        }
    }

    Statement statement()
    {
        auto token = lexer_.next();
        while (token.kind == Token::Kind::symbol && token.text == ";")
            token = lexer_.next();

        Statement result;
        result.line = token.line;
        if (token.kind == Token::Kind::end)
            return result;
        if (token.kind == Token::Kind::symbol && token.text == "}") {
            result.kind = Statement::Kind::close;
            if (!open_.empty())
                open_.pop_back();
            return result;
        }
        if (token.kind != Token::Kind::word)
            fail_at(file_, token.line, "unexpected '" + token.text + "'");
        result.name = token.text;

        const auto separator = lexer_.next();
        if (separator.kind == Token::Kind::symbol && separator.text == ":") {
            result.kind = Statement::Kind::simple;
            result.values.push_back(simple_value(result));
            return result;
        }
        if (separator.kind == Token::Kind::symbol && separator.text == "(") {
            result.values = arguments(result, result.value_lines);
            const auto& after = lexer_.peek();
            if (after.kind == Token::Kind::symbol && after.text == "{") {
                lexer_.next();
                result.kind = Statement::Kind::group;
                open_.push_back(result);
            } else {
                if (after.kind == Token::Kind::symbol && after.text == ";")
                    lexer_.next();
                result.kind = Statement::Kind::complex;
            }
            return result;
        }
        if (separator.kind == Token::Kind::end)
            fail_inside_statement(result);
        fail_at(file_, separator.line, "expected ':' or '(' after " + result.name);
    }

    // the semicolon is optional, so a new line also ends the value
    std::string simple_value(const Statement& owner)
    {
        std::string value;
        bool first = true;
        while (true) {
            const auto& token = lexer_.peek();
            if (token.kind == Token::Kind::end || token.kind == Token::Kind::symbol)
                break;
            if (!first && token.starts_line)
                break;
            if (!value.empty())
                value += ' ';
            value += lexer_.next().text;
            first = false;
        }
        if (first)
            fail_at(file_, owner.line, owner.name + " has no value");

        const auto& end = lexer_.peek();
        if (end.kind == Token::Kind::symbol && end.text == ";")
            lexer_.next();
        return value;
    }

    std::vector<std::string> arguments(const Statement& owner, std::vector<int>& lines)
    {
        std::vector<std::string> values;
        std::string value;
        bool empty = true;
        int line = owner.line;
        while (true) {
            const auto token = lexer_.next();
            if (token.kind == Token::Kind::end)
                fail_inside_statement(owner);
            if (token.kind == Token::Kind::symbol && (token.text == ")" || token.text == ",")) {
                if (!empty || token.text == "," || !values.empty()) {
                    values.push_back(value);
                    lines.push_back(line);
                }
                if (token.text == ")")
                    return values;
                value.clear();
                empty = true;
                continue;
            }
            if (token.kind == Token::Kind::symbol)
                fail_at(file_, token.line, "unexpected '" + token.text + "' in " + owner.name);
            if (empty)
                line = token.line;
            if (!value.empty())
                value += ' ';
            value += token.text;
            empty = false;
        }
    }

    void skip_group()
    {
        while (true) {
            const auto inner = statement();
            if (inner.kind == Statement::Kind::end)
                fail_inside_groups();
            if (inner.kind == Statement::Kind::close)
                return;
            if (inner.kind == Statement::Kind::group)
                skip_group();
        }
    }

    void record(Attributes& attributes, const Statement& attribute)
    {
        const auto found = attributes.find(attribute.name);
        if (found == attributes.end()) {
            attributes[attribute.name] = Attribute{attribute.values, attribute.line};
            return;
        }
        if (!same_values(found->second.values, attribute.values))
            fail_at(file_, attribute.line,
                 attribute.name + " repeated as " + quoted(attribute.values) + ", line "
                     + std::to_string(found->second.line) + " has " + quoted(found->second.values));
    }

    // accept the end of the file in place of a cell group, because only the header is wanted
    void read_library_body()
    {
        static const std::set<std::string> wanted = {
            "nom_voltage",
            "nom_temperature",
            "nom_process",
            "default_operating_conditions",
            "input_threshold_pct_rise",
            "input_threshold_pct_fall",
            "output_threshold_pct_rise",
            "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise",
            "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise",
            "slew_upper_threshold_pct_fall",
            "slew_derate_from_library",
            "time_unit",
            "voltage_unit",
            "capacitive_load_unit",
        };

        while (true) {
            const auto item = statement();
            if (item.kind == Statement::Kind::end || item.kind == Statement::Kind::close)
                return;
            if (item.kind == Statement::Kind::group) {
                if (item.name == "cell")
                    return;
                if (item.name == "operating_conditions")
                    read_conditions(item);
                else
                    skip_group();
                continue;
            }
            if (wanted.count(item.name) != 0)
                record(attributes_, item);
        }
    }

    void read_conditions(const Statement& group)
    {
        if (group.values.size() != 1 || group.values[0].empty())
            fail_at(file_, group.line, "operating_conditions group needs one name");

        auto& conditions = conditions_[group.values[0]];
        if (conditions.line == 0)
            conditions.line = group.line;

        while (true) {
            const auto item = statement();
            if (item.kind == Statement::Kind::end)
                fail_inside_groups();
            if (item.kind == Statement::Kind::close)
                return;
            if (item.kind == Statement::Kind::group)
                skip_group();
            else if (item.name == "voltage" || item.name == "temperature" || item.name == "process")
                record(conditions.attributes, item);
        }
    }

    const Attribute& require(const Attributes& attributes, const std::string& name, int line,
                             const std::string& where) const
    {
        const auto found = attributes.find(name);
        if (found == attributes.end())
            fail_at(file_, line, name + " is missing from " + where);
        return found->second;
    }

    const std::string& single(const std::string& name, const Attribute& attribute) const
    {
        if (attribute.values.size() != 1)
            fail_at(file_, attribute.line, name + " needs one value, not " + quoted(attribute.values));
        return attribute.values[0];
    }

    double number(const Attributes& attributes, const std::string& name, int line,
                  const std::string& where) const
    {
        const auto& attribute = require(attributes, name, line, where);
        const auto& text = single(name, attribute);
        const auto value = parse_number(text);
        if (!value)
            fail_at(file_, attribute.line, name + " value '" + text + "' is not a number");
        return *value;
    }

    double number(const std::string& name) const
    {
        return number(attributes_, name, library_line_, "the library group");
    }

    double percent(const std::string& name) const
    {
        const double value = number(name);
        if (value < 0 || value > 100)
            fail_at(file_, attributes_.at(name).line,
                 name + " value " + single(name, attributes_.at(name)) + " is outside 0..100");
        return value;
    }

    double unit(const std::string& name, const std::vector<std::pair<std::string, double>>& suffixes) const
    {
        const auto& attribute = require(attributes_, name, library_line_, "the library group");
        const auto& text = single(name, attribute);

        for (const auto& [suffix, scale] : suffixes) {
            if (text.size() <= suffix.size() || text.compare(text.size() - suffix.size(), suffix.size(), suffix) != 0)
                continue;
            const auto value = parse_number(std::string_view(text).substr(0, text.size() - suffix.size()));
            if (value && *value > 0)
                return *value * scale;
        }
        fail_at(file_, attribute.line, name + " value '" + text + "' is not a unit this reader knows");
    }

    double capacitance_unit() const
    {
        const std::string name = "capacitive_load_unit";
        const auto& attribute = require(attributes_, name, library_line_, "the library group");
        if (attribute.values.size() != 2)
            fail_at(file_, attribute.line, name + " needs a value and a unit, not " + quoted(attribute.values));

        const auto value = parse_number(attribute.values[0]);
        if (!value || *value <= 0)
            fail_at(file_, attribute.line, name + " value '" + attribute.values[0] + "' is not a positive number");

        const auto scale = lower(attribute.values[1]);
        if (scale == "pf")
            return *value * 1e-12;
        if (scale == "ff")
            return *value * 1e-15;
        fail_at(file_, attribute.line, name + " unit '" + attribute.values[1] + "' is not pf or ff");
    }

    void resolve(LibertyHeader& header) const
    {
        // nominal values
        header.nom_voltage = number("nom_voltage");
        header.nom_temperature = number("nom_temperature");
        header.nom_process = number("nom_process");

        // thresholds
        header.input_threshold_pct.rise = percent("input_threshold_pct_rise");
        header.input_threshold_pct.fall = percent("input_threshold_pct_fall");
        header.output_threshold_pct.rise = percent("output_threshold_pct_rise");
        header.output_threshold_pct.fall = percent("output_threshold_pct_fall");
        header.slew_lower_threshold_pct.rise = percent("slew_lower_threshold_pct_rise");
        header.slew_lower_threshold_pct.fall = percent("slew_lower_threshold_pct_fall");
        header.slew_upper_threshold_pct.rise = percent("slew_upper_threshold_pct_rise");
        header.slew_upper_threshold_pct.fall = percent("slew_upper_threshold_pct_fall");
        header.slew_derate_from_library = number("slew_derate_from_library");

        // units
        header.time_unit = unit("time_unit", {
            {"fs", 1e-15}, {"ps", 1e-12}, {"ns", 1e-9}, {"us", 1e-6}, {"ms", 1e-3}, {"s", 1},
        });
        header.voltage_unit = unit("voltage_unit", {{"uV", 1e-6}, {"mV", 1e-3}, {"V", 1}});
        header.capacitive_load_unit = capacitance_unit();

        // operating conditions
        const auto& selected = require(attributes_, "default_operating_conditions", library_line_, "the library group");
        header.default_operating_conditions = single("default_operating_conditions", selected);
        header.operating_conditions.name = header.default_operating_conditions;
        const auto found = conditions_.find(header.default_operating_conditions);
        if (found == conditions_.end())
            fail_at(file_, selected.line,
                 "default_operating_conditions names '" + header.default_operating_conditions
                     + "', but no operating_conditions group has that name");

        const auto& conditions = found->second;
        const auto where = "operating_conditions '" + header.default_operating_conditions + "'";
        header.operating_conditions.voltage = number(conditions.attributes, "voltage", conditions.line, where);
        header.operating_conditions.temperature = number(conditions.attributes, "temperature", conditions.line, where);
        header.operating_conditions.process = number(conditions.attributes, "process", conditions.line, where);

        // agreement with nominal values
        const auto differs = [&](const std::string& name, double value,
                                 const std::string& nominal_name, double nominal) {
            if (close_enough(value, nominal))
                return;
            std::ostringstream what;
            what << where << " " << name << " " << value << " differs from " << nominal_name << " " << nominal
                 << " on line " << attributes_.at(nominal_name).line;
            fail_at(file_, conditions.attributes.at(name).line, what.str());
        };
        differs("voltage", header.operating_conditions.voltage, "nom_voltage", header.nom_voltage);
        differs("temperature", header.operating_conditions.temperature, "nom_temperature", header.nom_temperature);
    }

    Lexer lexer_;
    std::filesystem::path file_;
    int library_line_ = 0;
    Attributes attributes_;
    std::map<std::string, Conditions> conditions_;
    std::vector<Statement> open_;
};

}

LibertyHeader read_liberty_header(const std::filesystem::path& file)
{
    std::error_code error;
    if (std::filesystem::is_directory(file, error))
        throw InputError(file.string() + ": is a directory, not a Liberty file");

    std::ifstream in(file);
    if (!in)
        throw InputError(file.string() + ": cannot open the Liberty file");

    return Reader(in, file).read();
}

std::vector<CellDelay> read_liberty_file(const std::filesystem::path& liberty, const std::vector<std::string>& cells,
                                         double time_unit)
{
    if (!(time_unit > 0) || !std::isfinite(time_unit))
        throw InputError(liberty.string() + ": time unit " + significant(time_unit, 6) + " s is not a positive number");

    std::error_code error;
    if (std::filesystem::is_directory(liberty, error))
        throw InputError(liberty.string() + ": is a directory, not a Liberty file");

    std::ifstream in(liberty);
    if (!in)
        throw InputError(liberty.string() + ": cannot open the Liberty file");
    return Reader(in, liberty).read_whole(cells, time_unit);
}

}
