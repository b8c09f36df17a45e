#include "card/fit_cache.h"
#include "card/card_circuit.h"
#include "digest.h"
#include "spice/deck.h"

#include <array>
#include <charconv>
#include <map>
#include <optional>
#include <set>
#include <system_error>
#include <vector>

namespace uvt {

namespace {

const std::string fit_title = "uvt-kitcheck card fit entry";
const std::string sources_prefix = "sources ";

// values as text
std::string encoded(const std::string& value)
{
    std::string text;
    for (char c : value) {
        if (c == '\\')
            text += "\\\\";
        else if (c == '\n')
            text += "\\n";
        else if (c == '\t')
            text += "\\t";
        else
            text += c;
    }
    return text;
}

// the shortest text that reads back to the same double, bit for bit
std::string encoded(double value)
{
    char text[64];
    auto written = std::to_chars(text, text + sizeof(text), value);
    return std::string(text, written.ptr);
}

std::string encoded(int value)
{
    return std::to_string(value);
}

std::string encoded(std::size_t value)
{
    return std::to_string(value);
}

std::string encoded(bool value)
{
    return value ? "yes" : "no";
}

std::string encoded(Polarity value)
{
    return value == Polarity::p ? "p" : "n";
}

// the count, then each item after a tab
template <class Items>
std::string encoded_items(const Items& items)
{
    std::string text = std::to_string(items.size());
    for (const auto& item : items)
        text += "\t" + encoded(item);
    return text;
}

template <class T>
std::string encoded(const std::vector<T>& items)
{
    return encoded_items(items);
}

template <class T, std::size_t N>
std::string encoded(const std::array<T, N>& items)
{
    return encoded_items(items);
}

// values read back, false when the text is garbled
bool decoded(const std::string& text, std::string& value)
{
    value.clear();
    for (std::size_t k = 0; k < text.size(); ++k) {
        if (text[k] == '\t')
            return false;
        if (text[k] != '\\') {
            value += text[k];
            continue;
        }
        if (++k == text.size())
            return false;
        if (text[k] == '\\')
            value += '\\';
        else if (text[k] == 'n')
            value += '\n';
        else if (text[k] == 't')
            value += '\t';
        else
            return false;
    }
    return true;
}

template <class Number>
bool decoded_number(const std::string& text, Number& value)
{
    const char* end = text.data() + text.size();
    auto parsed = std::from_chars(text.data(), end, value);
    return !text.empty() && parsed.ec == std::errc() && parsed.ptr == end;
}

bool decoded(const std::string& text, double& value)
{
    return decoded_number(text, value);
}

bool decoded(const std::string& text, int& value)
{
    return decoded_number(text, value);
}

bool decoded(const std::string& text, std::size_t& value)
{
    return decoded_number(text, value);
}

bool decoded(const std::string& text, bool& value)
{
    if (text != "yes" && text != "no")
        return false;
    value = text == "yes";
    return true;
}

bool decoded(const std::string& text, Polarity& value)
{
    if (text != "n" && text != "p")
        return false;
    value = text == "p" ? Polarity::p : Polarity::n;
    return true;
}

template <class T>
bool decoded(const std::string& text, std::vector<T>& items)
{
    std::vector<std::string> parts;
    for (std::size_t start = 0;;) {
        std::size_t tab = text.find('\t', start);
        parts.push_back(text.substr(start, tab == std::string::npos ? std::string::npos : tab - start));
        if (tab == std::string::npos)
            break;
        start = tab + 1;
    }
    std::size_t count = 0;
    if (!decoded(parts[0], count) || count != parts.size() - 1)
        return false;
    items.clear();
    for (std::size_t k = 1; k < parts.size(); ++k) {
        T item{};
        if (!decoded(parts[k], item))
            return false;
        items.push_back(item);
    }
    return true;
}

template <class T, std::size_t N>
bool decoded(const std::string& text, std::array<T, N>& items)
{
    std::vector<T> values;
    if (!decoded(text, values) || values.size() != N)
        return false;
    std::copy(values.begin(), values.end(), items.begin());
    return true;
}

// a garbled value may be long, so only its start goes into a message
std::string shown(const std::string& text)
{
    return text.size() > 80 ? text.substr(0, 80) + "..." : text;
}

// fields of a card result
template <class Visit, class Card>
void card_fields(Visit& visit, const std::string& prefix, Card& card)
{
    visit(prefix + ".name", card.name);
    visit(prefix + ".polarity", card.polarity);
    visit(prefix + ".tox", card.tox);
    visit(prefix + ".tnom", card.tnom);
    visit(prefix + ".values", card.values);
    visit(prefix + ".capacitance_fitted", card.capacitance_fitted);
    visit(prefix + ".capacitance", card.capacitance);
}

template <class Visit, class Stage>
void stage_fields(Visit& visit, const std::string& prefix, Stage& stage)
{
    visit(prefix + ".values", stage.values);
    visit(prefix + ".worst", stage.worst);
    visit(prefix + ".rms", stage.rms);
    visit(prefix + ".iterations", stage.iterations);
    visit(prefix + ".stopped_at_limit", stage.stopped_at_limit);
}

template <class Visit, class Error>
void error_fields(Visit& visit, const std::string& prefix, Error& error)
{
    visit(prefix + ".worst", error.worst);
    visit(prefix + ".median", error.median);
    visit(prefix + ".worst_point", error.worst_point);
    visit(prefix + ".count", error.count);
}

template <class Visit, class Result>
void card_result_fields(Visit& visit, Result& result)
{
    visit("kit", result.kit);
    visit("corner", result.corner);
    visit("class", result.device_class);
    visit("kind", result.kind);
    visit("temperature", result.temperature);
    visit("devices", result.devices);
    visit("width", result.width);
    visit("length", result.length);
    card_fields(visit, "card", result.card);
    visit("notes", result.notes);
    stage_fields(visit, "outcome.least_squares", result.outcome.least_squares);
    stage_fields(visit, "outcome.refined", result.outcome.refined);
    visit("outcome.evaluations", result.outcome.evaluations);
    visit("outcome.rejected", result.outcome.rejected);
    visit("outcome.at_bound", result.outcome.at_bound);
    error_fields(visit, "least_squares", result.least_squares);
    error_fields(visit, "check", result.check);
    error_fields(visit, "every_point", result.every_point);
    visit("fit_points", result.fit_points);
    visit.rows("points", result.points);
    visit.column("points.geometry", result.points, &CardPoint::geometry);
    visit.column("points.sweep", result.points, &CardPoint::sweep);
    visit.column("points.drain_index", result.points, &CardPoint::drain_index);
    visit.column("points.body", result.points, &CardPoint::body);
    visit.column("points.gate", result.points, &CardPoint::gate);
    visit.column("points.drain", result.points, &CardPoint::drain);
    visit.column("points.threshold", result.points, &CardPoint::threshold);
    visit.column("points.kit_current", result.points, &CardPoint::kit_current);
    visit.column("points.check", result.points, &CardPoint::check);
    visit("card_currents", result.card_currents);
    visit("labels", result.labels);
    visit("widths", result.widths);
    visit("lengths", result.lengths);
    visit("scales", result.scales);
    visit("starts", result.starts);
    visit("starts_reached", result.starts_reached);
    visit("floor_fitted", result.floor_fitted);
    error_fields(visit, "floor", result.floor);
    visit("junction", result.junction);
}

class FieldWriter {
public:
    template <class T>
    void operator()(const std::string& name, const T& value)
    {
        text += name + " " + encoded(value) + "\n";
    }

    void rows(const std::string& name, const std::vector<CardPoint>& points) { (*this)(name, points.size()); }

    template <class Member>
    void column(const std::string& name, const std::vector<CardPoint>& points, Member CardPoint::*member)
    {
        std::vector<Member> values;
        for (const auto& point : points)
            values.push_back(point.*member);
        (*this)(name, values);
    }

    std::string text;
};

class FieldReader {
public:
    explicit FieldReader(const std::string& text)
    {
        if (!text.empty() && text.back() != '\n')
            throw damage("whose last line has no line end");
        for (std::size_t start = 0; start < text.size();) {
            std::size_t end = text.find('\n', start);
            std::string line = text.substr(start, end - start);
            start = end + 1;
            std::size_t space = line.find(' ');
            if (space == std::string::npos || space == 0)
                throw damage("with the line '" + shown(line) + "', which is no field name and value");
            std::string name = line.substr(0, space);
            if (!fields_.emplace(name, line.substr(space + 1)).second)
                throw damage("with the field " + name + " twice");
        }
    }

    template <class T>
    void operator()(const std::string& name, T& value)
    {
        const std::string& text = take(name);
        if (!decoded(text, value))
            throw damage("whose field " + name + " holds '" + shown(text) + "', which does not parse");
    }

    void rows(const std::string& name, std::vector<CardPoint>& points)
    {
        (*this)(name, rows_);
        points.clear();
    }

    template <class Member>
    void column(const std::string& name, std::vector<CardPoint>& points, Member CardPoint::*member)
    {
        std::vector<Member> values;
        (*this)(name, values);
        if (values.size() != rows_)
            throw damage("whose field " + name + " holds " + std::to_string(values.size()) + " values for " +
                         std::to_string(rows_) + " points");
        points.resize(rows_);
        for (std::size_t k = 0; k < rows_; ++k)
            points[k].*member = values[k];
    }

    void finish() const
    {
        for (const auto& field : fields_) {
            if (!taken_.count(field.first))
                throw damage("with the unknown field " + field.first);
        }
    }

private:
    static EntryDamage damage(const std::string& what) { return EntryDamage("has a card result " + what); }

    const std::string& take(const std::string& name)
    {
        auto found = fields_.find(name);
        if (found == fields_.end())
            throw damage("without the field " + name);
        taken_.insert(name);
        return found->second;
    }

    std::map<std::string, std::string> fields_;
    std::set<std::string> taken_;
    std::size_t rows_ = 0;
};

// pieces of a fit key, each name before its value
class KeyFields {
public:
    explicit KeyFields(KeyHash& hash) : hash_(hash) {}

    template <class T>
    void operator()(const std::string& name, const T& value)
    {
        hash_.add(name);
        hash_.add(encoded(value));
    }

private:
    KeyHash& hash_;
};

void job_fields(KeyFields& visit, const CardJob& job)
{
    visit("kit", job.kit);
    visit("corner", job.corner);
    visit("class", job.device_class);
    visit("kind", job.kind);
    visit("temperature", job.temperature);

    visit("devices", job.devices.size());
    for (std::size_t g = 0; g < job.devices.size(); ++g) {
        const CardDevice& device = job.devices[g];
        const std::string prefix = "devices." + std::to_string(g);
        visit(prefix + ".label", device.label);
        visit(prefix + ".width", device.width);
        visit(prefix + ".length", device.length);
        visit(prefix + ".scale", device.scale);
        visit(prefix + ".body", device.body);
        visit(prefix + ".threshold", device.threshold);
        visit(prefix + ".gates", device.gates.size());
        for (std::size_t s = 0; s < device.gates.size(); ++s) {
            visit(prefix + ".gates." + std::to_string(s) + ".values", device.gates[s].values);
            visit(prefix + ".gates." + std::to_string(s) + ".check", device.gates[s].check);
        }
        visit(prefix + ".drain", device.drain);
        visit(prefix + ".current", device.current.size());
        for (std::size_t s = 0; s < device.current.size(); ++s) {
            visit(prefix + ".current." + std::to_string(s), device.current[s].size());
            for (std::size_t j = 0; j < device.current[s].size(); ++j)
                visit(prefix + ".current." + std::to_string(s) + "." + std::to_string(j), device.current[s][j]);
        }
        visit(prefix + ".junction", device.junction);
        visit(prefix + ".capacitance", device.capacitance.size());
        for (std::size_t c = 0; c < device.capacitance.size(); ++c) {
            const KitCapacitance& kit = device.capacitance[c];
            const std::string name = prefix + ".capacitance." + std::to_string(c);
            visit(name + ".gate", kit.gate);
            visit(name + ".drain", kit.drain);
            visit(name + ".gate_total", kit.gate_total.size());
            for (std::size_t d = 0; d < kit.gate_total.size(); ++d)
                visit(name + ".gate_total." + std::to_string(d), kit.gate_total[d]);
            visit(name + ".cut_off_gate", kit.cut_off_gate);
            visit(name + ".junction_voltage", kit.junction_voltage);
            visit(name + ".gate_drain", kit.gate_drain);
            visit(name + ".drain_total", kit.drain_total);
            visit(name + ".drain_area", kit.junction.drain_area);
            visit(name + ".source_area", kit.junction.source_area);
            visit(name + ".drain_perimeter", kit.junction.drain_perimeter);
            visit(name + ".source_perimeter", kit.junction.source_perimeter);
        }
    }

    visit("held_out", job.held_out);
    card_fields(visit, "start.card", job.start.card);
    visit("start.notes", job.start.notes);
    visit("given_starts", job.given_starts.size());
    for (std::size_t k = 0; k < job.given_starts.size(); ++k)
        card_fields(visit, "given_starts." + std::to_string(k), job.given_starts[k]);
    visit("drawn_starts", job.drawn_starts);
    visit("seed", static_cast<std::size_t>(job.seed));
    visit("short_evaluations", job.short_evaluations);
    visit("every_point", job.every_point);

    const CardFigures& figures = job.figures;
    visit("figures.threshold", figures.threshold);
    visit("figures.transconductance", figures.transconductance);
    visit("figures.linear_drain_voltage", figures.linear_drain_voltage);
    visit("figures.theta", figures.theta);
    visit("figures.dibl", figures.dibl);
    visit("figures.width_slope", figures.width_slope);
    visit("figures.roll_off_slope", figures.roll_off_slope);
    visit("figures.longest_width", figures.longest_width);
    visit("figures.longest_length", figures.longest_length);
    visit("figures.shortest_length", figures.shortest_length);
    visit("figures.least_width", figures.least_width);
    visit("figures.longest_body", figures.longest_body);
    visit("figures.longest_threshold", figures.longest_threshold);

    visit("fixed", job.fixed);
    visit("limits.least_squares_iterations", job.limits.least_squares_iterations);
    visit("limits.refinement_iterations", job.limits.refinement_iterations);
    visit("limits.refinement_powers", job.limits.refinement_powers);
    visit("limits.evaluations", job.limits.evaluations);
}

// the first line of a fit payload
std::string sources_line()
{
    return sources_prefix + card_source_hash + "\n";
}

// the card-source hash of a fit payload, and the fields after its line
std::pair<std::string, std::string> split_payload(const std::string& payload)
{
    const std::size_t end = payload.find('\n');
    const std::size_t size = sources_prefix.size();
    if (payload.rfind(sources_prefix, 0) != 0 || end == std::string::npos ||
        !is_sha256_hex(payload.substr(size, end - size)))
        throw EntryDamage("has a fit payload that does not start with the line 'sources HASH'");
    return {payload.substr(size, end - size), payload.substr(end + 1)};
}

// a fit entry that this build reads, whose payload carries this build's card-source hash
const EntryKind& readable_kind()
{
    static const EntryKind kind{fit_title, fit_cache_format, [](const std::string& payload) {
                                    const auto [sources, fields] = split_payload(payload);
                                    if (sources != card_source_hash)
                                        throw EntryDamage("holds a fit of the card sources " + sources +
                                                          ", not of this build's " + card_source_hash +
                                                          ", which its key names");
                                    parse_card_result(fields);
                                }};
    return kind;
}

}

std::string fit_key(const CardJob& job, double liberty_supply, const std::string& version)
{
    std::vector<CardGeometry> geometries;
    for (const auto& device : job.devices)
        geometries.push_back({device.width * device.scale, device.length * device.scale, device.label});
    const Level3Card& card = job.start.card;

    KeyHash hash;
    hash.add("uvt-kitcheck card fit format " + std::to_string(fit_cache_format));
    hash.add(card_source_hash);
    hash.add(version);
    hash.add(card_circuit_text(card.name, card.polarity, card_text(card, "start card"), geometries,
                               card_drain_values(job.devices)));
    hash.add(read_command_script("card_output"));
    hash.add(read_command_script("card_capacitance"));
    hash.add(encoded(liberty_supply));
    KeyFields fields(hash);
    job_fields(fields, job);
    return hash.hex();
}

const EntryKind& fit_entry_kind()
{
    static const EntryKind kind{fit_title, fit_cache_format, [](const std::string& payload) {
                                    const auto [sources, fields] = split_payload(payload);
                                    if (sources == card_source_hash)
                                        parse_card_result(fields);
                                    else
                                        FieldReader lines(fields);
                                }};
    return kind;
}

std::string card_result_text(const CardResult& result)
{
    FieldWriter writer;
    card_result_fields(writer, result);
    return writer.text;
}

CardResult parse_card_result(const std::string& text)
{
    FieldReader reader(text);
    CardResult result;
    card_result_fields(reader, result);
    reader.finish();
    return result;
}

CardResult cached_fit(const Cache* cache, const std::string& key, const std::function<CardResult()>& fit,
                      bool& from_cache)
{
    from_cache = false;
    if (cache) {
        if (auto payload = cache->read(key, readable_kind())) {
            from_cache = true;
            return parse_card_result(split_payload(*payload).second);
        }
    }
    CardResult result = fit();
    if (cache)
        cache->write(key, fit_entry_kind(), sources_line() + card_result_text(result));
    return result;
}

}
