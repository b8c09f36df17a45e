#include "card/cards.h"
#include "card/check_set.h"
#include "card/level3.h"
#include "extract/two_current.h"
#include "input_error.h"
#include "csv.h"
#include "record.h"
#include "test_folder.h"
#include "text.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstddef>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace uvt {
namespace {

constexpr double tight = 1e-6;
constexpr double round_trip = 1e-12;
constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();

void expect_mentions(const std::string& message, const std::string& words)
{
    EXPECT_NE(message.find(words), std::string::npos) << "message: " << message << "\nexpected to mention: " << words;
}

void expect_relative(double actual, double expected, double tolerance, const std::string& what)
{
    EXPECT_NEAR(actual / expected, 1.0, tolerance) << what << ": " << actual << " against " << expected;
}

// the level-3 start by hand, with the constants as ngspice takes them
constexpr double tox = 4.148e-9;
constexpr double gamma_true = 0.62;
constexpr double hand_cox = 3.453133e-11 / tox;
constexpr double hand_silicon_permittivity = 1.03594e-10;
constexpr double hand_charge = 1.6021766208e-19;
constexpr double hand_pi = 3.14159265358979323846;

double hand_surface_potential(double gamma)
{
    return 2 * 0.025852 * std::log(substrate_doping(gamma, tox) / 1.45e10);
}

// A p-channel class whose start lies inside every bound. GAMMA 0.62 is away
// from the first guess of 0.5, so that the PHI iteration has work to do.
CardFigures figures()
{
    CardFigures result;
    result.threshold = 0.45;
    result.transconductance = 2.4e-6;
    result.linear_drain_voltage = 0.05;
    result.theta = 0.12;
    result.dibl = 0.08;
    result.width_slope = 20e-9;
    result.roll_off_slope = -25e-9;
    result.longest_width = 1e-6;
    result.longest_length = 4e-6;
    result.shortest_length = 0.15e-6;
    result.least_width = 0.42e-6;
    const double phi = hand_surface_potential(gamma_true);
    result.longest_body = {0, 0.5, 1.0};
    for (double body : result.longest_body)
        result.longest_threshold.push_back(result.threshold + gamma_true * (std::sqrt(phi + body) - std::sqrt(phi)));
    return result;
}

CardStart start(const CardFigures& class_figures)
{
    return start_card(class_figures, "pfet_class", Polarity::p, tox, -40);
}

// written card
TEST(CardWritten, BelowTheBoundIsWritten)
{
    EXPECT_TRUE(card_written(0.0499, 0.0499));
}

TEST(CardWritten, RecordedPastTheBoundIsNotWritten)
{
    EXPECT_FALSE(card_written(0.0501, 0.0501));
}

TEST(CardWritten, EitherErrorPastTheBoundStopsIt)
{
    EXPECT_FALSE(card_written(0.0499, 0.0501));
    EXPECT_FALSE(card_written(0.0501, 0.0499));
}

TEST(CardWritten, ExactlyAtTheBoundIsNotWritten)
{
    EXPECT_FALSE(card_written(0.05, 0.0499));
    EXPECT_FALSE(card_written(0.0499, 0.05));
}

// cards.csv reads an empty remeasured field as -1, and an error is never
// below 0, so a negative or NaN error is a measurement that did not happen
TEST(CardWritten, UnmeasuredErrorFails)
{
    EXPECT_THROW(card_written(0.0499, -1), InputError);
    EXPECT_THROW(card_written(-1, 0.0499), InputError);
    EXPECT_THROW(card_written(0.0499, not_a_number), InputError);
}

// start card
TEST(CardStart, HandCalculation)
{
    const auto class_figures = figures();
    const auto result = start(class_figures);
    const auto& v = result.card.values;
    EXPECT_TRUE(result.notes.empty()) << join(result.notes, "; ");

    EXPECT_EQ(result.card.name, "pfet_class");
    EXPECT_EQ(result.card.polarity, Polarity::p);
    EXPECT_EQ(result.card.tox, tox);
    EXPECT_EQ(result.card.tnom, -40);

    // typical values
    const double ld = 0.05 * 0.15e-6;
    const double wd = 0.05 * 0.42e-6;
    expect_relative(v[LD], ld, tight, "LD");
    expect_relative(v[WD], wd, tight, "WD");
    EXPECT_EQ(v[VMAX], 1e5);
    EXPECT_EQ(v[KAPPA], 0.2);
    EXPECT_EQ(v[NFS], 1e11);

    // figures taken as they are
    EXPECT_EQ(v[VTO], 0.45);
    EXPECT_EQ(v[THETA], 0.12);

    // linear gm of the longest device
    expect_relative(v[KP], 2.4e-6 * (4e-6 - 2 * ld) / ((1e-6 - 2 * wd) * 0.05), tight, "KP");

    // body effect
    expect_relative(v[GAMMA], gamma_true, 1e-3, "GAMMA");

    // DIBL of the shortest device
    const double shortest = 0.15e-6 - 2 * ld;
    expect_relative(v[ETA], 0.08 * hand_cox * shortest * shortest * shortest / 8.15e-22, tight, "ETA");

    // narrow width, with PHI from the card's own NSUB
    const double doping = substrate_doping(v[GAMMA], tox);
    const double phi = 2 * 0.025852 * std::log(doping / 1.45e10);
    expect_relative(v[DELTA], 2 * hand_cox * 20e-9 / (hand_pi * hand_silicon_permittivity * phi), tight, "DELTA");

    // roll-off as GAMMA sqrt(PHI) (junction XJ + depletion W_P) / L
    const double depletion = std::sqrt(2 * hand_silicon_permittivity * phi / (hand_charge * doping * 1e6));
    const double xj =
        (25e-9 / (v[GAMMA] * std::sqrt(phi)) - level3_depletion_factor * depletion) / level3_junction_factor;
    expect_relative(v[XJ], xj, tight, "XJ");
}

TEST(CardStart, ReverseRollOffStartsXjAtItsBound)
{
    auto class_figures = figures();
    class_figures.roll_off_slope = 12.5e-9;
    const auto result = start(class_figures);
    EXPECT_EQ(result.card.values[XJ], 1e-9);
    ASSERT_EQ(result.notes.size(), 1u);
    expect_mentions(result.notes[0], "roll-off");
    expect_mentions(result.notes[0], "XJ starts at its lower bound");
}

TEST(CardStart, NegativeWidthSlopeStartsDeltaAtItsBound)
{
    for (double slope : {-5e-9, 0.0}) {
        auto class_figures = figures();
        class_figures.width_slope = slope;
        const auto result = start(class_figures);
        EXPECT_EQ(result.card.values[DELTA], 1e-4) << slope;
        ASSERT_EQ(result.notes.size(), 1u) << slope;
        expect_mentions(result.notes[0], "width term");
        expect_mentions(result.notes[0], "DELTA starts at its lower bound");
    }
}

// the sky130 devices give a negative theta, which level 3 takes as long as 1 + THETA (V_GS - V_TH) stays positive
TEST(CardStart, NegativeThetaWithinItsBoundIsKept)
{
    for (double theta : {-0.1, 0.0}) {
        auto class_figures = figures();
        class_figures.theta = theta;
        const auto result = start(class_figures);
        EXPECT_EQ(result.card.values[THETA], theta);
        EXPECT_TRUE(result.notes.empty()) << theta;
    }
}

TEST(CardStart, ThetaBelowItsBoundStartsAtTheBound)
{
    auto class_figures = figures();
    const double lower = card_parameters(start(class_figures).card, class_figures)[THETA].lower;
    EXPECT_DOUBLE_EQ(lower, -0.3);
    for (double theta : {lower - 0.01, lower - 1.0}) {
        class_figures.theta = theta;
        const auto result = start(class_figures);
        EXPECT_EQ(result.card.values[THETA], lower) << theta;
        ASSERT_EQ(result.notes.size(), 1u) << theta;
        expect_mentions(result.notes[0], "theta starts at its bound");
    }
    class_figures.theta = lower + 0.01;
    EXPECT_EQ(start(class_figures).card.values[THETA], lower + 0.01);
}

TEST(CardStart, BodyFiguresNeedTwoMatchingBiases)
{
    auto single = figures();
    single.longest_body = {0};
    single.longest_threshold = {0.45};
    EXPECT_THROW(start(single), ExtractionError);

    auto mismatched = figures();
    mismatched.longest_threshold.pop_back();
    EXPECT_THROW(start(mismatched), ExtractionError);

    auto extra = figures();
    extra.longest_threshold.push_back(0.8);
    EXPECT_THROW(start(extra), ExtractionError);
}

// fit parameters
TEST(CardStart, ParameterBounds)
{
    const auto class_figures = figures();
    auto card = start(class_figures).card;
    auto parameters = card_parameters(card, class_figures);
    ASSERT_EQ(parameters.size(), card_parameter_count);

    EXPECT_DOUBLE_EQ(parameters[LD].upper, 0.4 * 0.15e-6);
    EXPECT_DOUBLE_EQ(parameters[WD].upper, 0.4 * 0.42e-6);
    for (std::size_t k = 0; k < card_parameter_count; ++k) {
        EXPECT_EQ(parameters[k].name, card_parameter_names[k]);
        EXPECT_EQ(parameters[k].logarithmic, k != VTO && k != THETA) << parameters[k].name;
        EXPECT_EQ(parameters[k].start, card.values[k]) << parameters[k].name;
        EXPECT_LT(parameters[k].lower, parameters[k].upper) << parameters[k].name;
    }

    // a start past the bound starts the fit on it
    card.values[LD] = 0.5 * 0.15e-6;
    card.values[WD] = 1e-12;
    parameters = card_parameters(card, class_figures);
    EXPECT_DOUBLE_EQ(parameters[LD].start, 0.4 * 0.15e-6);
    EXPECT_EQ(parameters[WD].start, parameters[WD].lower);
}

// the GAMMA bound gives NSUB = 1e15 cm^-3 on either oxide, and a thicker oxide needs a larger GAMMA for it
TEST(CardStart, GammaBoundGivesTheLeastDoping)
{
    const auto class_figures = figures();
    auto card = start(class_figures).card;
    for (double tox : {2.2404e-9, 4.148e-9}) {
        card.tox = tox;
        const double lower = card_parameters(card, class_figures)[GAMMA].lower;
        EXPECT_NEAR(substrate_doping(lower, tox) / card_least_doping, 1.0, 1e-12) << tox;
        EXPECT_LT(substrate_doping(lower * 0.99, tox), card_least_doping) << tox;
    }
    card.tox = 2.2404e-9;
    const double thin = card_parameters(card, class_figures)[GAMMA].lower;
    card.tox = 4.148e-9;
    EXPECT_GT(card_parameters(card, class_figures)[GAMMA].lower, thin);
}

// bias points
constexpr double liberty = 1.62;
constexpr double sweep_end = 1.8;

CardDevice device(const std::string& label, double width)
{
    CardDevice result;
    result.label = label;
    result.width = width;
    result.length = 0.15;
    result.body = {0, 0.9};
    result.threshold = {0.5, 0.7};
    for (double threshold : result.threshold)
        result.gates.push_back(gate_values(threshold, sweep_end, liberty, 5));
    result.drain = drain_values(sweep_end, liberty);
    result.current.resize(result.body.size());
    for (std::size_t s = 0; s < result.body.size(); ++s) {
        for (std::size_t j = 0; j < result.gates[s].values.size(); ++j) {
            result.current[s].emplace_back();
            for (std::size_t d = 0; d < result.drain.size(); ++d)
                result.current[s][j].push_back(width * 1e-6 * (1 + s + 0.1 * j + 0.001 * d));
        }
    }
    return result;
}

std::vector<CardDevice> two_devices()
{
    return {device("W=0.42 L=0.15", 0.42), device("W=1 L=0.15", 1.0)};
}

TEST(CardPoints, GridByHand)
{
    // threshold plus 0.1 V to 1.8 V in five values, 1.62 V inserted
    const auto devices = two_devices();
    for (const auto& one : devices) {
        ASSERT_EQ(one.gates[0].values.size(), 6u);
        EXPECT_NEAR(one.gates[0].values[1], 0.9, 1e-12);
        EXPECT_NEAR(one.gates[1].values[1], 1.05, 1e-12);
        for (const auto& gates : one.gates) {
            EXPECT_EQ(gates.values[4], liberty);
            EXPECT_EQ(gates.check, (std::vector<bool>{true, false, true, false, true, true}));
        }
        ASSERT_EQ(one.drain.size(), 37u);
    }
}

TEST(CardPoints, OrderAndCount)
{
    const auto devices = two_devices();
    const auto points = card_points(devices, liberty, 1);
    ASSERT_EQ(points.size(), 2u * 2u * 6u * 37u);

    std::size_t index = 0;
    for (std::size_t g = 0; g < devices.size(); ++g) {
        const auto& one = devices[g];
        for (std::size_t s = 0; s < one.body.size(); ++s) {
            for (std::size_t j = 0; j < one.gates[s].values.size(); ++j) {
                for (std::size_t d = 0; d < one.drain.size(); ++d, ++index) {
                    const auto& point = points[index];
                    EXPECT_EQ(point.geometry, g) << index;
                    EXPECT_EQ(point.sweep, s) << index;
                    EXPECT_EQ(point.drain_index, d) << index;
                    EXPECT_EQ(point.body, one.body[s]) << index;
                    EXPECT_EQ(point.threshold, one.threshold[s]) << index;
                    EXPECT_EQ(point.gate, one.gates[s].values[j]) << index;
                    EXPECT_EQ(point.drain, one.drain[d]) << index;
                    EXPECT_EQ(point.kit_current, one.current[s][j][d]) << index;
                }
            }
        }
    }
}

TEST(CardPoints, CheckSet)
{
    const auto devices = two_devices();
    for (std::size_t held : {0u, 1u}) {
        const std::size_t other = 1 - held;
        const auto points = card_points(devices, liberty, held);
        std::size_t other_checks = 0;
        for (std::size_t k = 0; k < points.size(); ++k) {
            const auto& point = points[k];
            if (point.geometry == held) {
                EXPECT_TRUE(point.check) << "held device, point " << k;
                continue;
            }
            ASSERT_EQ(point.geometry, other);
            const auto& gates = devices[other].gates[point.sweep];
            bool check_gate = false;
            for (std::size_t j = 0; j < gates.values.size(); ++j)
                check_gate = check_gate || (gates.values[j] == point.gate && gates.check[j]);
            EXPECT_EQ(point.check, check_gate || point.drain == liberty)
                << "V_GS " << point.gate << ", V_DS " << point.drain << ", held " << held;
            other_checks += point.check;
        }

        // four check gates on every drain value and two more gates at 1.62 V, at each V_SB
        EXPECT_EQ(other_checks, 2u * (4u * 37u + 2u)) << held;
    }
}

TEST(CardPoints, NoHeldDeviceFollowsTheGateAndDrainRule)
{
    const auto points = card_points(two_devices(), liberty, std::numeric_limits<std::size_t>::max());
    std::size_t checks = 0;
    for (const auto& point : points)
        checks += point.check;
    EXPECT_EQ(checks, 2u * 2u * (4u * 37u + 2u));
}

TEST(CardPoints, MismatchedCurrentsNameTheDevice)
{
    auto bodies = two_devices();
    bodies[1].current.pop_back();
    expect_mentions(input_error_of([&] { card_points(bodies, liberty, 0); }, "one V_SB short"), "W=1 L=0.15");

    auto gates = two_devices();
    gates[1].current[1].pop_back();
    expect_mentions(input_error_of([&] { card_points(gates, liberty, 0); }, "one V_GS short"), "W=1 L=0.15");

    auto drains = two_devices();
    drains[0].current[1][2].pop_back();
    expect_mentions(input_error_of([&] { card_points(drains, liberty, 1); }, "one V_DS short"), "W=0.42 L=0.15");

    auto thresholds = two_devices();
    thresholds[0].threshold.pop_back();
    expect_mentions(input_error_of([&] { card_points(thresholds, liberty, 1); }, "one V_TH short"), "W=0.42 L=0.15");
}

// card table
std::vector<CardRow> table_rows()
{
    CardRow class_row;
    class_row.kit = "sky130";
    class_row.corner = "ss";
    class_row.device_class = "pfet_01v8";
    class_row.polarity = Polarity::p;
    class_row.kind = "class";
    class_row.model = "pfet_01v8_class";
    class_row.file = "sky130_ss_pfet_01v8_class.lib";
    class_row.temperature = -40;
    class_row.devices = "6 geometries, W=1 L=0.15 held for the check set";
    class_row.fit_points = 1234;
    class_row.check_points = 987;
    class_row.least_squares_worst = 0.07123456;
    class_row.least_squares_median = 0.01234567;
    class_row.worst = 0.08765432;
    class_row.median = 0.02345678;
    class_row.worst_gate = 1.234567;
    class_row.worst_drain = 0.8765432;
    class_row.worst_body = 0.45;
    class_row.worst_device = "W=0.42 L=0.15";
    class_row.worst_kit_current = 1.234567e-5;
    class_row.worst_card_current = 1.345678e-5;
    class_row.iterations = 37;
    class_row.evaluations = 512;
    class_row.stopped_at_limit = true;
    class_row.at_bound = "xj; delta";
    class_row.notes = "the roll-off of 12.5 mV um is reverse, so XJ starts at its lower bound; theta starts at its bound";
    class_row.remeasured = -1;
    class_row.written = "reported";
    class_row.starts = 7;
    class_row.starts_reached = 2;

    CardRow cell_row;
    cell_row.kit = "sky130";
    cell_row.corner = "ss";
    cell_row.device_class = "pfet_01v8";
    cell_row.polarity = Polarity::p;
    cell_row.kind = "cell";
    cell_row.model = "pfet_01v8_w042_l015";
    cell_row.file = "sky130_ss_pfet_01v8_w042_l015.lib";
    cell_row.temperature = 27.5;
    cell_row.width = 0.42;
    cell_row.length = 0.15;
    cell_row.devices = "W=0.42 L=0.15";
    cell_row.fit_points = 222;
    cell_row.check_points = 148;
    cell_row.least_squares_worst = 0.03123456;
    cell_row.least_squares_median = 0.004567891;
    cell_row.worst = 0.04987654;
    cell_row.median = 0.005678912;
    cell_row.worst_gate = 1.62;
    cell_row.worst_drain = 0.05;
    cell_row.worst_body = 0;
    cell_row.worst_device = "W=0.42 L=0.15";
    cell_row.worst_kit_current = 3.456789e-7;
    cell_row.worst_card_current = 3.567891e-7;
    cell_row.iterations = 12;
    cell_row.evaluations = 140;
    cell_row.stopped_at_limit = false;
    cell_row.remeasured = 0.04876543;
    cell_row.written = "yes";
    cell_row.starts = 8;
    cell_row.starts_reached = 3;
    cell_row.floor_worst = 0.02765432;
    cell_row.floor_median = 0.003456789;
    cell_row.junction = "netlist";
    return {class_row, cell_row};
}

void expect_close(double actual, double expected, const std::string& what)
{
    EXPECT_NEAR(actual, expected, round_trip * std::fabs(expected)) << what;
}

std::vector<std::string> lines_of(const fs::path& file)
{
    std::ifstream in(file);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

// rewrites the fields of one line, counted from 1, and records the file as edited
void edit_line(const fs::path& file, std::size_t line, const std::function<void(std::vector<std::string>&)>& edit)
{
    auto lines = lines_of(file);
    ASSERT_LE(line, lines.size()) << file;
    auto fields = split_csv(lines[line - 1]);
    edit(fields);
    std::string text;
    for (std::size_t k = 0; k < fields.size(); ++k)
        text += (k ? "," : "") + quote_csv(fields[k]);
    lines[line - 1] = text;
    write_recorded_file(file, [&](std::ostream& out) {
        for (const auto& each : lines)
            out << each << "\n";
    });
}

fs::path edited_table(const TestFolder& folder, const std::string& name, std::size_t line,
                      const std::function<void(std::vector<std::string>&)>& edit)
{
    const auto file = folder / name;
    write_card_rows(file, table_rows());
    edit_line(file, line, edit);
    return file;
}

TEST(CardTable, RoundTrip)
{
    const TestFolder folder("cards_round_trip");
    const auto file = folder / "cards.csv";
    const auto rows = table_rows();
    write_card_rows(file, rows);
    const auto read = read_card_table(file);
    ASSERT_EQ(read.size(), rows.size());
    for (std::size_t k = 0; k < rows.size(); ++k) {
        const auto& a = read[k];
        const auto& b = rows[k];
        const std::string row = "row " + std::to_string(k) + " ";
        EXPECT_EQ(a.kit, b.kit) << row;
        EXPECT_EQ(a.corner, b.corner) << row;
        EXPECT_EQ(a.device_class, b.device_class) << row;
        EXPECT_EQ(a.polarity, b.polarity) << row;
        EXPECT_EQ(a.kind, b.kind) << row;
        EXPECT_EQ(a.model, b.model) << row;
        EXPECT_EQ(a.file, b.file) << row;
        expect_close(a.temperature, b.temperature, row + "temperature");
        expect_close(a.width, b.width, row + "width");
        expect_close(a.length, b.length, row + "length");
        EXPECT_EQ(a.devices, b.devices) << row;
        EXPECT_EQ(a.fit_points, b.fit_points) << row;
        EXPECT_EQ(a.check_points, b.check_points) << row;
        expect_close(a.least_squares_worst, b.least_squares_worst, row + "least_squares_worst");
        expect_close(a.least_squares_median, b.least_squares_median, row + "least_squares_median");
        expect_close(a.worst, b.worst, row + "worst");
        expect_close(a.median, b.median, row + "median");
        expect_close(a.worst_gate, b.worst_gate, row + "worst_gate");
        expect_close(a.worst_drain, b.worst_drain, row + "worst_drain");
        expect_close(a.worst_body, b.worst_body, row + "worst_body");
        EXPECT_EQ(a.worst_device, b.worst_device) << row;
        expect_close(a.worst_kit_current, b.worst_kit_current, row + "worst_kit_current");
        expect_close(a.worst_card_current, b.worst_card_current, row + "worst_card_current");
        EXPECT_EQ(a.iterations, b.iterations) << row;
        EXPECT_EQ(a.evaluations, b.evaluations) << row;
        EXPECT_EQ(a.stopped_at_limit, b.stopped_at_limit) << row;
        EXPECT_EQ(a.at_bound, b.at_bound) << row;
        EXPECT_EQ(a.notes, b.notes) << row;
        expect_close(a.remeasured, b.remeasured, row + "remeasured");
        EXPECT_EQ(a.written, b.written) << row;
        EXPECT_EQ(a.starts, b.starts) << row;
        EXPECT_EQ(a.starts_reached, b.starts_reached) << row;
        expect_close(a.floor_worst, b.floor_worst, row + "floor_worst");
        expect_close(a.floor_median, b.floor_median, row + "floor_median");
        EXPECT_EQ(a.junction, b.junction) << row;
    }
}

TEST(CardTable, MoreStartsReachedThanRunNamesLine)
{
    const TestFolder folder("cards_starts");
    const auto file = edited_table(folder, "cards.csv", 3, [](auto& fields) { fields[31] = "9"; });
    expect_message_at(input_error_of([&] { read_card_table(file); }, "9 of 8 starts"), file, 3,
                      "9 starts reached the kept card of 8");
}

TEST(CardTable, FloorWithoutMedianNamesLine)
{
    const TestFolder folder("cards_floor");
    const auto file = edited_table(folder, "cards.csv", 3, [](auto& fields) { fields[33] = ""; });
    expect_message_at(input_error_of([&] { read_card_table(file); }, "a floor without its median"), file, 3,
                      "the floor has one of its worst and median errors only");
}

// the class row n and the cell row p, so that each value is read back in its own row
TEST(CardTable, PolarityColumnHoldsNOrP)
{
    const TestFolder folder("cards_polarity");
    const auto file = folder / "cards.csv";
    auto rows = table_rows();
    rows[0].polarity = Polarity::n;
    write_card_rows(file, rows);
    const auto lines = lines_of(file);
    ASSERT_EQ(lines.size(), 3u);
    EXPECT_EQ(split_csv(lines[0])[3], "polarity");
    EXPECT_EQ(split_csv(lines[1])[3], "n");
    EXPECT_EQ(split_csv(lines[2])[3], "p");
    const auto read = read_card_table(file);
    ASSERT_EQ(read.size(), 2u);
    EXPECT_EQ(read[0].polarity, Polarity::n);
    EXPECT_EQ(read[1].polarity, Polarity::p);
}

// a table written before the polarity column
TEST(CardTable, WithoutPolarityColumnNamesLine)
{
    const TestFolder folder("cards_without_polarity");
    const auto file = folder / "cards.csv";
    write_card_rows(file, table_rows());
    for (std::size_t line = 1; line <= 3; ++line)
        edit_line(file, line, [](auto& fields) { fields.erase(fields.begin() + 3); });
    expect_message_at(input_error_of([&] { read_card_table(file); }, "a table without the polarity column"), file,
                      1, "the header has 34 columns, not 35");
}

TEST(CardTable, RowWithoutPolarityNamesLine)
{
    const TestFolder folder("cards_row_without_polarity");
    const auto file = edited_table(folder, "cards.csv", 3, [](auto& fields) { fields.erase(fields.begin() + 3); });
    expect_message_at(input_error_of([&] { read_card_table(file); }, "a row without its polarity"), file, 3,
                      "34 fields, not 35");
}

TEST(CardTable, GarbledPolarityNamesLine)
{
    for (const std::string garbled : {"pmos", "N", ""}) {
        const TestFolder folder("cards_garbled_polarity");
        const auto file = edited_table(folder, "cards.csv", 2, [&](auto& fields) { fields[3] = garbled; });
        expect_message_at(input_error_of([&] { read_card_table(file); }, "polarity '" + garbled + "'"), file, 2,
                          "column polarity holds '" + garbled + "', not one of n, p");
    }
}

TEST(CardTable, WrongHeaderNamesLine)
{
    const TestFolder folder("cards_header");
    const auto file = edited_table(folder, "cards.csv", 1, [](auto& fields) { fields[15] = "worst"; });
    expect_message_at(input_error_of([&] { read_card_table(file); }, "a wrong header"), file, 1,
                      "'worst', not 'worst_pct'");
}

TEST(CardTable, MissingFieldNamesLine)
{
    const TestFolder folder("cards_field");
    const auto file = edited_table(folder, "cards.csv", 3, [](auto& fields) { fields.pop_back(); });
    expect_message_at(input_error_of([&] { read_card_table(file); }, "a short row"), file, 3, "34 fields, not 35");
}

TEST(CardTable, NonNumericWorstNamesLine)
{
    const TestFolder folder("cards_worst");
    const auto file = edited_table(folder, "cards.csv", 2, [](auto& fields) { fields[15] = "high"; });
    expect_message_at(input_error_of([&] { read_card_table(file); }, "a non-numeric worst_pct"), file, 2,
                      "column worst_pct holds 'high'");
}

TEST(CardTable, UnknownKindNamesLine)
{
    const TestFolder folder("cards_kind");
    const auto file = edited_table(folder, "cards.csv", 3, [](auto& fields) { fields[4] = "bin"; });
    expect_message_at(input_error_of([&] { read_card_table(file); }, "kind bin"), file, 3,
                      "kind 'bin' is neither class nor cell");
}

// a stopped_at_limit other than yes or no is a garbled row, not a fit that ended on its own
TEST(CardTable, GarbledStoppedAtLimitNamesLine)
{
    const TestFolder folder("cards_stopped");
    const auto file = edited_table(folder, "cards.csv", 2, [](auto& fields) { fields[25] = "maybe"; });
    expect_message_at(input_error_of([&] { read_card_table(file); }, "stopped_at_limit maybe"), file, 2,
                      "stopped_at_limit");
}

TEST(CardTable, MissingFileFails)
{
    const TestFolder folder("no_cards");
    const auto file = folder / "cards.csv";
    expect_mentions(input_error_of([&] { read_card_table(file); }, "a missing card table"), file.string());
}

// card check points
std::vector<CardCheck> check_rows()
{
    CardCheck first;
    first.kit = "sky130";
    first.corner = "ss";
    first.model = "pfet_01v8_w042_l015";
    first.temperature = 27.5;
    first.width = 0.42;
    first.length = 0.15;
    first.scale = 1e-6;
    first.body = 0.4500000001;
    first.gate = 1.234567891;
    first.drain = 1.62;
    first.kit_current = 1.234567891e-5;
    first.card_current = 1.198765432e-5;

    CardCheck second = first;
    second.model = "pfet_01v8_class";
    second.temperature = -40;
    second.width = 7;
    second.length = 0.5;
    second.body = 0;
    second.gate = 0.987654321;
    second.drain = 0.05;
    second.kit_current = 9.876543219e-8;
    second.card_current = 1.012345678e-7;
    return {first, second};
}

TEST(CardChecks, RoundTrip)
{
    const TestFolder folder("card_checks_round_trip");
    const auto file = folder / "card_checks.csv";
    const auto checks = check_rows();
    write_card_check_rows(file, checks);
    const auto read = read_card_checks(file);
    ASSERT_EQ(read.size(), checks.size());
    for (std::size_t k = 0; k < checks.size(); ++k) {
        const auto& a = read[k];
        const auto& b = checks[k];
        const std::string row = "row " + std::to_string(k) + " ";
        EXPECT_EQ(a.kit, b.kit) << row;
        EXPECT_EQ(a.corner, b.corner) << row;
        EXPECT_EQ(a.model, b.model) << row;
        expect_close(a.temperature, b.temperature, row + "temperature");
        expect_close(a.width, b.width, row + "width");
        expect_close(a.length, b.length, row + "length");
        expect_close(a.scale, b.scale, row + "scale");
        expect_close(a.body, b.body, row + "body");
        expect_close(a.gate, b.gate, row + "gate");
        expect_close(a.drain, b.drain, row + "drain");
        expect_close(a.kit_current, b.kit_current, row + "kit_current");
        expect_close(a.card_current, b.card_current, row + "card_current");
    }
}

TEST(CardChecks, KitCurrentNotPositiveNamesLine)
{
    for (double current : {0.0, -1e-6}) {
        auto checks = check_rows();
        checks[1].kit_current = current;
        const TestFolder folder("card_checks_current");
        const auto file = folder / "card_checks.csv";
        write_card_check_rows(file, checks);
        expect_message_at(input_error_of([&] { read_card_checks(file); }, "a kit current not positive"), file, 3,
                          "is not positive");
    }
}

TEST(CardChecks, NonNumericGateNamesLine)
{
    const TestFolder folder("card_checks_gate");
    const auto file = folder / "card_checks.csv";
    write_card_check_rows(file, check_rows());
    edit_line(file, 2, [](auto& fields) { fields[8] = "1.2V"; });
    expect_message_at(input_error_of([&] { read_card_checks(file); }, "a non-numeric gate_v"), file, 2,
                      "column gate_v holds '1.2V'");
}

TEST(CardChecks, MissingFileFails)
{
    const TestFolder folder("no_card_checks");
    const auto file = folder / "card_checks.csv";
    expect_mentions(input_error_of([&] { read_card_checks(file); }, "missing card check points"), file.string());
}

}
}
