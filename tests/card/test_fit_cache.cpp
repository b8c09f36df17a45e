#include "card/fit_cache.h"
#include "digest.h"
#include "input_error.h"
#include "test_folder.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdint>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace uvt {
namespace {

namespace fs = std::filesystem;

const std::string version = "ngspice-45 : Circuit level simulation program";
constexpr double liberty_supply = 1.8;

// removed with everything in it when the test ends
std::uint64_t bits(double value)
{
    std::uint64_t result;
    std::memcpy(&result, &value, sizeof(result));
    return result;
}

std::string read_bytes(const fs::path& file)
{
    std::ifstream in(file, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

void write_bytes(const fs::path& file, const std::string& bytes)
{
    std::ofstream out(file, std::ios::binary | std::ios::trunc);
    out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    ASSERT_TRUE(out) << "cannot write " << file;
}

void expect_mentions(const std::string& message, const std::string& words)
{
    EXPECT_NE(message.find(words), std::string::npos) << "message: " << message << "\nexpected to mention: " << words;
}

std::vector<fs::path> entries(const fs::path& folder)
{
    std::vector<fs::path> files;
    for (const auto& entry : fs::directory_iterator(folder))
        files.push_back(entry.path());
    return files;
}

// samples
Level3Card sample_card()
{
    Level3Card card;
    card.name = "golden_card_nmos_class";
    card.polarity = Polarity::n;
    card.tox = 5e-9;
    card.tnom = 25;
    card.values = {0.6, 1.5e-4, 0.15, 0.08, 0.8, 1.5e-7, 0.45, 1.2e5, 0.4, 1e11, 5e-8, 4e-8};
    return card;
}

CardDevice sample_device(double width, double length)
{
    CardDevice device;
    device.label = "golden_card_nmos W=" + std::to_string(width) + " L=" + std::to_string(length);
    device.width = width;
    device.length = length;
    device.scale = 1e-6;
    device.body = {0, 0.54};
    device.threshold = {0.6, 0.71};
    device.gates = {{{0.7, 0.9, 1.1}, {false, true, false}}, {{0.81, 1.0, 1.2}, {false, true, false}}};
    device.drain = {0.05, 0.1, 1.8};
    device.current.resize(2);
    for (std::size_t s = 0; s < 2; ++s) {
        for (std::size_t j = 0; j < 3; ++j)
            device.current[s].push_back({1e-6 * (j + 1) * width / length, 2e-6 * (j + 1), 3.25e-6 / (s + 1)});
    }
    return device;
}

CardJob sample_job()
{
    CardJob job;
    job.kit = "golden_card";
    job.corner = "typical";
    job.device_class = "golden_card_nmos";
    job.kind = "class";
    job.temperature = 25;
    job.devices = {sample_device(10, 0.5), sample_device(2, 0.5), sample_device(10, 1)};
    job.held_out = 1;
    job.start.card = sample_card();
    job.start.notes = {"XJ starts at its lower bound"};
    job.figures.threshold = 0.6;
    job.figures.transconductance = 3e-4;
    job.figures.linear_drain_voltage = 0.05;
    job.figures.theta = 0.15;
    job.figures.dibl = 0.02;
    job.figures.width_slope = 1e-9;
    job.figures.roll_off_slope = -2e-9;
    job.figures.longest_width = 10e-6;
    job.figures.longest_length = 1e-6;
    job.figures.shortest_length = 0.5e-6;
    job.figures.least_width = 2e-6;
    job.figures.longest_body = {0, 0.54};
    job.figures.longest_threshold = {0.6, 0.71};
    job.folder = "/nonexistent/cards";
    return job;
}

double from_bits(std::uint64_t pattern)
{
    double result;
    std::memcpy(&result, &pattern, sizeof(result));
    return result;
}

// every field set, none to its default, with doubles that a short decimal text would not give back
CardResult sample_result()
{
    CardResult result;
    result.kit = "golden_card";
    result.corner = "typical";
    result.device_class = "golden_card_nmos";
    result.kind = "cell";
    result.temperature = -40.000000000000007;
    result.devices = "W=5 L=0.5";
    result.width = 5.0000000000000009;
    result.length = 0.1 + 0.2;
    result.card = sample_card();
    result.card.name = "golden_card_nmos_w5000n_l500n";
    result.card.polarity = Polarity::p;
    result.card.tox = 4.148e-9 * (1 + 1e-15);
    result.card.tnom = 1.0 / 3.0;
    result.notes = {"starts from the class card and keeps its DELTA and XJ", "", "tab\tnewline\nbackslash\\ end"};
    result.outcome.least_squares = {{0.61, 1.6e-4}, 0.12, 0.04, 25, true};
    result.outcome.refined = {{0.62, 1.7e-4, 2.0 / 3.0}, 0.11, 0.05, 83, false};
    result.outcome.evaluations = 1201;
    result.outcome.at_bound = {"vmax lower", "kappa upper"};
    result.least_squares = {0.123, 0.045, 17, 3528};
    result.check = {0.1234567890123456789, 0.0456, 18, 3529};
    result.fit_points = 2520;
    for (std::size_t k = 0; k < 4; ++k) {
        CardPoint point;
        point.geometry = k % 2;
        point.sweep = k / 2;
        point.drain_index = k + 3;
        point.body = 0.54 * k;
        point.gate = 0.7 + 0.1 * k;
        point.drain = 0.05 * (k + 1);
        point.threshold = 0.6 + 1e-17 * k;
        point.kit_current = 1e-6 / (k + 3);
        point.check = k % 3 == 0;
        result.points.push_back(point);
    }
    result.card_currents = {1.5e-6,
                            -0.0,
                            std::numeric_limits<double>::denorm_min(),
                            std::numeric_limits<double>::max(),
                            std::numeric_limits<double>::lowest(),
                            std::numeric_limits<double>::min(),
                            std::numeric_limits<double>::infinity(),
                            from_bits(0x3ff0000000000001)};
    result.labels = {"golden_card_nmos W=5 L=0.5", "golden_card_nmos W=10 L=0.5"};
    result.widths = {5, 10};
    result.lengths = {0.5, 0.5};
    result.scales = {1e-6, 1e-6};
    result.outcome.rejected = 4;
    result.every_point = {0.125, 0.0125, 3, 12};
    result.starts = 8;
    result.starts_reached = 3;
    result.floor_fitted = true;
    result.floor = {0.085, 0.012, 21, 6048};
    result.junction = "the cell netlist";
    return result;
}

void expect_same_bits(const std::vector<double>& expected, const std::vector<double>& actual, const std::string& name)
{
    ASSERT_EQ(actual.size(), expected.size()) << name;
    for (std::size_t k = 0; k < expected.size(); ++k)
        EXPECT_EQ(bits(actual[k]), bits(expected[k])) << name << "[" << k << "]";
}

void expect_same_stage(const FitStage& expected, const FitStage& actual, const std::string& name)
{
    expect_same_bits(expected.values, actual.values, name + ".values");
    EXPECT_EQ(bits(actual.worst), bits(expected.worst)) << name;
    EXPECT_EQ(bits(actual.rms), bits(expected.rms)) << name;
    EXPECT_EQ(actual.iterations, expected.iterations) << name;
    EXPECT_EQ(actual.stopped_at_limit, expected.stopped_at_limit) << name;
}

void expect_same_error(const CardError& expected, const CardError& actual, const std::string& name)
{
    EXPECT_EQ(bits(actual.worst), bits(expected.worst)) << name;
    EXPECT_EQ(bits(actual.median), bits(expected.median)) << name;
    EXPECT_EQ(actual.worst_point, expected.worst_point) << name;
    EXPECT_EQ(actual.count, expected.count) << name;
}

void expect_same_result(const CardResult& expected, const CardResult& actual)
{
    EXPECT_EQ(actual.kit, expected.kit);
    EXPECT_EQ(actual.corner, expected.corner);
    EXPECT_EQ(actual.device_class, expected.device_class);
    EXPECT_EQ(actual.kind, expected.kind);
    EXPECT_EQ(bits(actual.temperature), bits(expected.temperature));
    EXPECT_EQ(actual.devices, expected.devices);
    EXPECT_EQ(bits(actual.width), bits(expected.width));
    EXPECT_EQ(bits(actual.length), bits(expected.length));
    EXPECT_EQ(actual.card.name, expected.card.name);
    EXPECT_EQ(actual.card.polarity, expected.card.polarity);
    EXPECT_EQ(bits(actual.card.tox), bits(expected.card.tox));
    EXPECT_EQ(bits(actual.card.tnom), bits(expected.card.tnom));
    expect_same_bits(std::vector<double>(expected.card.values.begin(), expected.card.values.end()),
                     std::vector<double>(actual.card.values.begin(), actual.card.values.end()), "card.values");
    EXPECT_EQ(actual.notes, expected.notes);
    expect_same_stage(expected.outcome.least_squares, actual.outcome.least_squares, "outcome.least_squares");
    expect_same_stage(expected.outcome.refined, actual.outcome.refined, "outcome.refined");
    EXPECT_EQ(actual.outcome.evaluations, expected.outcome.evaluations);
    EXPECT_EQ(actual.outcome.rejected, expected.outcome.rejected);
    EXPECT_EQ(actual.outcome.at_bound, expected.outcome.at_bound);
    expect_same_error(expected.least_squares, actual.least_squares, "least_squares");
    expect_same_error(expected.check, actual.check, "check");
    expect_same_error(expected.every_point, actual.every_point, "every_point");
    EXPECT_EQ(actual.fit_points, expected.fit_points);
    ASSERT_EQ(actual.points.size(), expected.points.size());
    for (std::size_t k = 0; k < expected.points.size(); ++k) {
        const CardPoint& want = expected.points[k];
        const CardPoint& got = actual.points[k];
        EXPECT_EQ(got.geometry, want.geometry) << "point " << k;
        EXPECT_EQ(got.sweep, want.sweep) << "point " << k;
        EXPECT_EQ(got.drain_index, want.drain_index) << "point " << k;
        EXPECT_EQ(bits(got.body), bits(want.body)) << "point " << k;
        EXPECT_EQ(bits(got.gate), bits(want.gate)) << "point " << k;
        EXPECT_EQ(bits(got.drain), bits(want.drain)) << "point " << k;
        EXPECT_EQ(bits(got.threshold), bits(want.threshold)) << "point " << k;
        EXPECT_EQ(bits(got.kit_current), bits(want.kit_current)) << "point " << k;
        EXPECT_EQ(got.check, want.check) << "point " << k;
    }
    expect_same_bits(expected.card_currents, actual.card_currents, "card_currents");
    EXPECT_EQ(actual.labels, expected.labels);
    expect_same_bits(expected.widths, actual.widths, "widths");
    expect_same_bits(expected.lengths, actual.lengths, "lengths");
    expect_same_bits(expected.scales, actual.scales, "scales");
    EXPECT_EQ(actual.starts, expected.starts);
    EXPECT_EQ(actual.starts_reached, expected.starts_reached);
    EXPECT_EQ(actual.floor_fitted, expected.floor_fitted);
    expect_same_error(expected.floor, actual.floor, "floor");
    EXPECT_EQ(actual.junction, expected.junction);
}

// the message of the EntryDamage that parsing the text must throw
std::string damage_of(const std::string& text, const std::string& what)
{
    try {
        parse_card_result(text);
    } catch (const EntryDamage& damage) {
        return damage.what();
    }
    ADD_FAILURE() << what << " was parsed without an EntryDamage";
    return {};
}

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

std::string text_of(const std::vector<std::string>& lines)
{
    std::string text;
    for (const auto& line : lines)
        text += line + "\n";
    return text;
}

// round trip
TEST(CardResultText, RoundTripsEveryFieldBitForBit)
{
    const CardResult result = sample_result();
    const std::string text = card_result_text(result);
    const CardResult read = parse_card_result(text);
    expect_same_result(result, read);
    EXPECT_EQ(card_result_text(read), text);
}

TEST(CardResultText, RoundTripsEmptyLists)
{
    CardResult result;
    result.card.values = {};
    const CardResult read = parse_card_result(card_result_text(result));
    expect_same_result(result, read);
}

TEST(CardResultText, HasOneNamedFieldEachLine)
{
    const auto lines = lines_of(card_result_text(sample_result()));
    std::vector<std::string> names;
    for (const auto& line : lines) {
        ASSERT_NE(line.find(' '), std::string::npos) << line;
        names.push_back(line.substr(0, line.find(' ')));
    }
    EXPECT_EQ(names.front(), "kit");
    EXPECT_NE(std::find(names.begin(), names.end(), "card.tox"), names.end());
    EXPECT_NE(std::find(names.begin(), names.end(), "points.kit_current"), names.end());
    auto sorted = names;
    std::sort(sorted.begin(), sorted.end());
    EXPECT_EQ(std::adjacent_find(sorted.begin(), sorted.end()), sorted.end()) << "a field name stands twice";
}

// missing and garbled fields
TEST(CardResultText, EachMissingFieldIsNamed)
{
    const auto lines = lines_of(card_result_text(sample_result()));
    for (std::size_t k = 0; k < lines.size(); ++k) {
        auto cut = lines;
        cut.erase(cut.begin() + static_cast<std::ptrdiff_t>(k));
        const std::string name = lines[k].substr(0, lines[k].find(' '));
        expect_mentions(damage_of(text_of(cut), "the text without " + name), "without the field " + name);
    }
}

TEST(CardResultText, EachGarbledFieldIsNamed)
{
    const auto lines = lines_of(card_result_text(sample_result()));
    for (std::size_t k = 0; k < lines.size(); ++k) {
        auto garbled = lines;
        const std::string name = lines[k].substr(0, lines[k].find(' '));
        garbled[k] = name + " \\q";
        expect_mentions(damage_of(text_of(garbled), "a garbled " + name),
                        "whose field " + name + " holds '\\q', which does not parse");
    }
}

TEST(CardResultText, GarbledValuesOfEachTypeFail)
{
    const std::string text = card_result_text(sample_result());
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"temperature -40.00000000000001", "temperature -40.0x"},
        {"temperature -40.00000000000001", "temperature "},
        {"temperature -40.00000000000001", "temperature +40"},
        {"outcome.evaluations 1201", "outcome.evaluations 1201.5"},
        {"fit_points 2520", "fit_points -2520"},
        {"floor_fitted yes", "floor_fitted true"},
        {"card.polarity p", "card.polarity P"},
        {"widths 2\t5\t10", "widths 3\t5\t10"},
        {"widths 2\t5\t10", "widths 1\t5\t10"},
        {"widths 2\t5\t10", "widths 2 5 10"},
        {"scales 2\t1e-06\t1e-06", "scales 2\t1e-06\t"},
        {"kind cell", "kind cell\tclass"},
    };
    for (const auto& [whole, garbled] : cases) {
        ASSERT_NE(text.find(whole + "\n"), std::string::npos) << whole;
        std::string changed = text;
        changed.replace(changed.find(whole + "\n"), whole.size(), garbled);
        const std::string name = whole.substr(0, whole.find(' '));
        expect_mentions(damage_of(changed, garbled), "whose field " + name + " holds");
    }
}

TEST(CardResultText, CardValuesNeedTwelveParameters)
{
    auto lines = lines_of(card_result_text(sample_result()));
    for (auto& line : lines) {
        if (line.rfind("card.values ", 0) == 0)
            line = "card.values 11\t1\t1\t1\t1\t1\t1\t1\t1\t1\t1\t1";
    }
    expect_mentions(damage_of(text_of(lines), "eleven card values"), "whose field card.values holds '11");
}

TEST(CardResultText, ColumnOfOtherLengthIsNamed)
{
    const std::string text = card_result_text(sample_result());
    const std::string whole = "points.check 4\tyes\tno\tno\tyes";
    ASSERT_NE(text.find(whole), std::string::npos);
    std::string changed = text;
    changed.replace(changed.find(whole), whole.size(), "points.check 3\tyes\tno\tno");
    expect_mentions(damage_of(changed, "a short column"), "whose field points.check holds 3 values for 4 points");
}

TEST(CardResultText, RepeatedUnknownAndNamelessLinesFail)
{
    const std::string text = card_result_text(sample_result());
    expect_mentions(damage_of(text + "kit golden_card\n", "a repeated field"), "with the field kit twice");
    expect_mentions(damage_of(text + "colour blue\n", "an unknown field"), "with the unknown field colour");
    expect_mentions(damage_of(text + "nameless\n", "a line without a value"), "with the line 'nameless'");
    expect_mentions(damage_of(text + " value\n", "a line without a name"), "with the line ' value'");
    expect_mentions(damage_of(text.substr(0, text.size() - 1), "a text cut before its last line end"),
                    "whose last line has no line end");
    expect_mentions(damage_of("", "an empty text"), "without the field kit");
}

// the key
TEST(FitKey, IdenticalJobsShareOneKey)
{
    EXPECT_EQ(fit_key(sample_job(), liberty_supply, version), fit_key(sample_job(), liberty_supply, version));
    EXPECT_TRUE(is_sha256_hex(fit_key(sample_job(), liberty_supply, version)));
}

TEST(FitKey, FolderAndProgressDoNotChangeTheKey)
{
    CardJob moved = sample_job();
    moved.folder = "/elsewhere/run/cards";
    moved.progress = [](int, double) {};
    EXPECT_EQ(fit_key(moved, liberty_supply, version), fit_key(sample_job(), liberty_supply, version));
}

TEST(FitKey, EachFixedInputChangesTheKey)
{
    const std::string base = fit_key(sample_job(), liberty_supply, version);
    const std::vector<std::pair<std::string, std::function<void(CardJob&)>>> changes = {
        {"TOX", [](CardJob& job) { job.start.card.tox = 4.2e-9; }},
        {"TOX beyond the digits of the card text", [](CardJob& job) { job.start.card.tox *= 1 + 1e-13; }},
        {"W", [](CardJob& job) { job.devices[0].width = 10.5; }},
        {"L", [](CardJob& job) { job.devices[2].length = 1.5; }},
        {"scale", [](CardJob& job) { job.devices[0].scale = 1e-9; }},
        {"a kit current", [](CardJob& job) { job.devices[1].current[1][2][0] *= 1 + 1e-15; }},
        {"V_SB", [](CardJob& job) { job.devices[0].body[1] = 0.55; }},
        {"a V_GS", [](CardJob& job) { job.devices[0].gates[0].values[1] = 0.91; }},
        {"the fit and check split of a V_GS", [](CardJob& job) { job.devices[0].gates[0].check[0] = true; }},
        {"the held-out geometry", [](CardJob& job) { job.held_out = 2; }},
        {"a V_DS", [](CardJob& job) { job.devices[0].drain[1] = 0.15; }},
        {"a start value", [](CardJob& job) { job.start.card.values[VMAX] = 1.3e5; }},
        {"TNOM", [](CardJob& job) { job.start.card.tnom = 27; }},
        {"the polarity", [](CardJob& job) { job.start.card.polarity = Polarity::p; }},
        {"a bound through the shortest length", [](CardJob& job) { job.figures.shortest_length = 0.4e-6; }},
        {"a fixed parameter", [](CardJob& job) { job.fixed.push_back(DELTA); }},
        {"the evaluation count", [](CardJob& job) { job.limits.least_squares_iterations = 199; }},
        {"the refinement powers", [](CardJob& job) { job.limits.refinement_powers = {4, 8}; }},
        {"a given start", [](CardJob& job) { job.given_starts.push_back(job.start.card); }},
        {"the drawn starts", [](CardJob& job) { job.drawn_starts = 5; }},
        {"the seed", [](CardJob& job) { job.seed = 2; }},
        {"the short evaluation count", [](CardJob& job) { job.short_evaluations = 119; }},
        {"the full evaluation count", [](CardJob& job) { job.limits.evaluations = 999; }},
        {"the floor's fit set", [](CardJob& job) { job.every_point = true; }},
        {"the temperature", [](CardJob& job) { job.temperature = 27; }},
        {"the kind", [](CardJob& job) { job.kind = "cell"; }},
        {"a start note", [](CardJob& job) { job.start.notes.clear(); }},
        {"a device label", [](CardJob& job) { job.devices[0].label += " "; }},
    };
    for (const auto& [what, change] : changes) {
        CardJob job = sample_job();
        change(job);
        EXPECT_NE(fit_key(job, liberty_supply, version), base) << what << " does not change the key";
    }
    EXPECT_NE(fit_key(sample_job(), 1.2, version), base) << "the Liberty supply does not change the key";
    EXPECT_NE(fit_key(sample_job(), liberty_supply, "ngspice-44"), base) << "the version does not change the key";
}

// the cache
struct CountedFit {
    int calls = 0;
    CardResult result = sample_result();
    std::function<CardResult()> call()
    {
        return [this] {
            ++calls;
            return result;
        };
    }
};

TEST(CachedFit, FitsThatDifferOnlyInToxShareNoEntry)
{
    TestFolder scratch("fit_cache_tox");
    const Cache cache(scratch.path());
    CardJob thick = sample_job();
    CardJob thin = sample_job();
    thin.start.card.tox = 4.2e-9;
    CountedFit fit;
    bool from_cache = true;

    cached_fit(&cache, fit_key(thick, liberty_supply, version), fit.call(), from_cache);
    EXPECT_FALSE(from_cache);
    cached_fit(&cache, fit_key(thin, liberty_supply, version), fit.call(), from_cache);
    EXPECT_FALSE(from_cache) << "the fit with the thinner oxide was served the entry of the thicker one";
    EXPECT_EQ(fit.calls, 2);
    EXPECT_EQ(entries(scratch.path()).size(), 2u);
}

TEST(CachedFit, IdenticalJobsShareOneEntry)
{
    TestFolder scratch("fit_cache_same");
    const Cache cache(scratch.path());
    CountedFit fit;
    bool from_cache = true;

    const CardResult first = cached_fit(&cache, fit_key(sample_job(), liberty_supply, version), fit.call(), from_cache);
    EXPECT_FALSE(from_cache);
    const CardResult second = cached_fit(&cache, fit_key(sample_job(), liberty_supply, version), fit.call(), from_cache);
    EXPECT_TRUE(from_cache);
    EXPECT_EQ(fit.calls, 1);
    EXPECT_EQ(entries(scratch.path()).size(), 1u);
    expect_same_result(first, second);
    expect_same_result(sample_result(), second);
}

TEST(CachedFit, WithoutCacheEveryCallFits)
{
    CountedFit fit;
    bool from_cache = true;
    cached_fit(nullptr, fit_key(sample_job(), liberty_supply, version), fit.call(), from_cache);
    cached_fit(nullptr, fit_key(sample_job(), liberty_supply, version), fit.call(), from_cache);
    EXPECT_FALSE(from_cache);
    EXPECT_EQ(fit.calls, 2);
}

TEST(CachedFit, FailedFitIsNotStored)
{
    TestFolder scratch("fit_cache_failed");
    const Cache cache(scratch.path());
    bool from_cache = true;
    EXPECT_THROW(cached_fit(&cache, fit_key(sample_job(), liberty_supply, version),
                            []() -> CardResult { throw SimulationError("the card sweep did not converge"); },
                            from_cache),
                 SimulationError);
    EXPECT_TRUE(entries(scratch.path()).empty());
}

// a stored entry of the sample job, and its file
fs::path stored_entry(const Cache& cache, std::string& key)
{
    key = fit_key(sample_job(), liberty_supply, version);
    CountedFit fit;
    bool from_cache = true;
    cached_fit(&cache, key, fit.call(), from_cache);
    return cache.entry(key);
}

std::string fit_error(const Cache& cache, const std::string& key)
{
    CountedFit fit;
    bool from_cache = false;
    std::string message = input_error_of([&] { cached_fit(&cache, key, fit.call(), from_cache); }, "the damaged entry");
    EXPECT_EQ(fit.calls, 0) << "a damaged entry was fitted again in place of an error";
    return message;
}

std::string check_finding(const fs::path& folder, const fs::path& file)
{
    const auto check = check_cache(folder, {fit_entry_kind()});
    for (const auto& finding : check.findings) {
        if (finding.file == file && finding.kind == CacheFinding::Kind::damaged)
            return finding.cause;
    }
    ADD_FAILURE() << "cache check did not list " << file << " as damaged";
    return {};
}

TEST(CachedFit, WholeEntryPassesCacheCheck)
{
    TestFolder scratch("fit_cache_whole");
    const Cache cache(scratch.path());
    std::string key;
    stored_entry(cache, key);
    const auto check = check_cache(scratch.path(), {fit_entry_kind()});
    EXPECT_EQ(check.whole, 1u);
    EXPECT_TRUE(check.findings.empty());
}

TEST(CachedFit, CutEntryFailsNamingIt)
{
    TestFolder scratch("fit_cache_cut");
    const Cache cache(scratch.path());
    std::string key;
    const fs::path file = stored_entry(cache, key);
    const std::string bytes = read_bytes(file);
    write_bytes(file, bytes.substr(0, bytes.size() - 5));

    const std::string message = fit_error(cache, key);
    expect_mentions(message, "cache entry " + file.string() + " is truncated");
    expect_mentions(check_finding(scratch.path(), file), "is truncated");
}

TEST(CachedFit, ChangedByteFailsNamingIt)
{
    TestFolder scratch("fit_cache_byte");
    const Cache cache(scratch.path());
    std::string key;
    const fs::path file = stored_entry(cache, key);
    std::string bytes = read_bytes(file);
    const std::size_t at = bytes.find("\ncard.tox ") + 12;
    bytes[at] = bytes[at] == '1' ? '2' : '1';
    write_bytes(file, bytes);

    expect_mentions(fit_error(cache, key), "cache entry " + file.string() + " fails its payload hash");
    expect_mentions(check_finding(scratch.path(), file), "fails its payload hash");
}

// an entry with a whole header and payload hash around the given payload
void write_fit_entry(const Cache& cache, const std::string& key, const std::string& payload)
{
    cache.write(key, EntryKind{"uvt-kitcheck card fit entry", fit_cache_format, [](const std::string&) {}}, payload);
}

TEST(CachedFit, GarbledFieldFailsNamingEntryAndField)
{
    TestFolder scratch("fit_cache_garbled");
    const Cache cache(scratch.path());
    const std::string key = fit_key(sample_job(), liberty_supply, version);
    std::string text = card_result_text(sample_result());
    text.replace(text.find("\ncheck.worst "), 13, "\ncheck.worst x");
    write_fit_entry(cache, key, "sources " + std::string(card_source_hash) + "\n" + text);

    const std::string message = fit_error(cache, key);
    expect_mentions(message, "cache entry " + cache.entry(key).string() + " has a card result whose field check.worst");
    expect_mentions(message, "uvt-kitcheck cache check --cache " + scratch.path().string());
    expect_mentions(check_finding(scratch.path(), cache.entry(key)), "whose field check.worst holds");
}

TEST(CachedFit, MissingFieldFailsNamingEntryAndField)
{
    TestFolder scratch("fit_cache_missing");
    const Cache cache(scratch.path());
    const std::string key = fit_key(sample_job(), liberty_supply, version);
    std::string text = card_result_text(sample_result());
    const std::size_t start = text.find("\nfit_points ") + 1;
    text.erase(start, text.find('\n', start) + 1 - start);
    write_fit_entry(cache, key, "sources " + std::string(card_source_hash) + "\n" + text);

    expect_mentions(fit_error(cache, key), "has a card result without the field fit_points");
    expect_mentions(check_finding(scratch.path(), cache.entry(key)), "without the field fit_points");
}

TEST(CachedFit, PayloadWithoutSourcesLineFails)
{
    TestFolder scratch("fit_cache_sources");
    const Cache cache(scratch.path());
    const std::string key = fit_key(sample_job(), liberty_supply, version);
    write_fit_entry(cache, key, card_result_text(sample_result()));

    expect_mentions(fit_error(cache, key), "does not start with the line 'sources HASH'");
    expect_mentions(check_finding(scratch.path(), cache.entry(key)), "does not start with the line 'sources HASH'");
}

TEST(CachedFit, EntryOfOtherCardSourcesIsCheckedLineByLine)
{
    TestFolder scratch("fit_cache_other_build");
    const Cache cache(scratch.path());
    const std::string key = fit_key(sample_job(), liberty_supply, version);
    const std::string other = sha256_hex("card sources of another build");
    write_fit_entry(cache, key, "sources " + other + "\n" + card_result_text(sample_result()) + "colour blue\n");

    // a field unknown to this build is no damage in an entry of another build
    auto check = check_cache(scratch.path(), {fit_entry_kind()});
    EXPECT_EQ(check.whole, 1u);
    EXPECT_TRUE(check.findings.empty());

    // but its key names this build, so a run refuses it
    expect_mentions(fit_error(cache, key), "holds a fit of the card sources " + other);

    // and a line that is no field is damage in any build
    write_fit_entry(cache, key, "sources " + other + "\nnameless\n");
    expect_mentions(check_finding(scratch.path(), cache.entry(key)), "with the line 'nameless'");
}

TEST(CachedFit, CacheCheckNamesBothTitlesForUnknownTitle)
{
    TestFolder scratch("fit_cache_title");
    const std::string key = sha256_hex("unknown title");
    write_bytes(scratch.path() / (key + ".entry"), "uvt-kitcheck card entry\nformat 1\n");
    expect_mentions(check_finding(scratch.path(), scratch.path() / (key + ".entry")),
                    "does not start with one of the lines 'uvt-kitcheck cache entry', 'uvt-kitcheck card fit entry'");
}

TEST(CachedFit, SweepAndFitEntriesShareOneFolder)
{
    TestFolder scratch("fit_cache_shared");
    const Cache cache(scratch.path());
    const std::string sweep_key = sha256_hex("a sweep");
    cache.write(sweep_key, Vectors{{"i(vd)", {1e-6, 2e-6}}});
    std::string key;
    stored_entry(cache, key);

    const auto check = check_cache(scratch.path(), {fit_entry_kind()});
    EXPECT_EQ(check.whole, 2u);
    EXPECT_TRUE(check.findings.empty());
    EXPECT_THROW(cache.read(key), InputError) << "a fit entry was read as vectors";
}

}
}
