#pragma once

#include "card/check_set.h"
#include "card/level3.h"
#include "extract/capacitance.h"
#include "levenberg_marquardt.h"
#include "spice/session.h"

#include <cstddef>
#include <cstdint>
#include <filesystem>
#include <functional>
#include <limits>
#include <string>
#include <vector>

namespace uvt {

// the worst check-set error of a cell card that is written to the card library
constexpr double card_error_bound = 0.05;

// V_GS values of the card grid at each V_SB
constexpr int card_gate_count = 8;

// A cell card is written when both its recorded error and the error measured
// again from its file are below the bound.
bool card_written(double recorded_worst, double remeasured_worst);

// kit currents of one device on its card grid, voltages as magnitudes
struct CardDevice {
    std::string label;
    double width = 0;
    double length = 0;
    double scale = 1e-6;
    std::vector<double> body;
    std::vector<double> threshold;
    std::vector<GateValues> gates;
    std::vector<double> drain;

    // [V_SB][V_GS][V_DS]
    std::vector<std::vector<std::vector<double>>> current;

    // kit capacitances of the instance whose junction the card carries, then
    // of one of the same size with its areas doubled where the netlist gives them
    std::vector<KitCapacitance> capacitance;

    // where that junction comes from
    std::string junction;
};

// the class's own figures at the corner that the start point comes from
struct CardFigures {
    double threshold = 0;
    double transconductance = 0;
    double linear_drain_voltage = 0;
    double theta = 0;
    double dibl = 0;
    double width_slope = 0;
    double roll_off_slope = 0;
    double longest_width = 0;
    double longest_length = 0;
    double shortest_length = 0;
    double least_width = 0;
    std::vector<double> longest_body;
    std::vector<double> longest_threshold;
};

struct CardStart {
    Level3Card card;
    std::vector<std::string> notes;
};

// start point from the class figures, lengths in m
CardStart start_card(const CardFigures& figures, const std::string& name, Polarity polarity, double tox,
                     double temperature);

// the least NSUB of a card in cm^-3, which sets the lower bound of GAMMA
constexpr double card_least_doping = 1e15;

// fit bounds of every parameter; LD and WD stay below 40% of the shortest length and least width
std::vector<FitParameter> card_parameters(const Level3Card& start, const CardFigures& figures);

// several starts
constexpr int card_drawn_starts = 6;
constexpr std::uint32_t card_start_seed = 1;
constexpr std::size_t card_continued_starts = 2;
constexpr int card_short_evaluations = 120;
constexpr int card_full_evaluations = 1000;

// a start that ends within this much of the kept card's fit-set worst error reached it
constexpr double card_start_reach = 0.001;

// Starts drawn inside the bounds from the seed, uniform in the fitted space,
// so log-uniform for the logarithmic parameters; a fixed parameter keeps its start.
std::vector<std::vector<double>> drawn_starts(const std::vector<FitParameter>& parameters, int count,
                                              std::uint32_t seed);

inline FitLimits full_count_limits()
{
    FitLimits limits;
    limits.evaluations = card_full_evaluations;
    return limits;
}

// a field added here also goes into job_fields of card/fit_cache.cpp, which keys the cached fit
struct CardJob {
    std::string kit;
    std::string corner;
    std::string device_class;
    std::string kind;
    double temperature = 0;
    std::vector<CardDevice> devices;
    std::size_t held_out = std::numeric_limits<std::size_t>::max();

    // the start from the device's own figures, then the given starts such as the class card
    CardStart start;
    std::vector<Level3Card> given_starts;
    int drawn_starts = card_drawn_starts;
    std::uint32_t seed = card_start_seed;
    int short_evaluations = card_short_evaluations;

    // the model-form floor fits the check set too
    bool every_point = false;

    CardFigures figures;
    std::vector<std::size_t> fixed;
    FitLimits limits = full_count_limits();
    std::filesystem::path folder;

    // called every card_progress_evaluations evaluations with the count and the worst fit-set error so far
    std::function<void(int evaluations, double worst)> progress;
};

constexpr int card_progress_evaluations = 250;

// a field added here also goes into card_result_fields of card/fit_cache.cpp, which stores the cached fit
struct CardResult {
    std::string kit;
    std::string corner;
    std::string device_class;
    std::string kind;
    double temperature = 0;
    std::string devices;
    double width = 0;
    double length = 0;
    Level3Card card;
    std::vector<std::string> notes;
    FitOutcome outcome;
    CardError least_squares;
    CardError check;

    // every point in the error region, fit and check set together
    CardError every_point;
    std::size_t fit_points = 0;
    std::vector<CardPoint> points;
    std::vector<double> card_currents;
    std::vector<std::string> labels;
    std::vector<double> widths;
    std::vector<double> lengths;
    std::vector<double> scales;

    // starts run, and those whose fit-set worst came within card_start_reach of the kept card's
    int starts = 0;
    int starts_reached = 0;

    // model-form floor, a fit on the fit and check set together that is never written
    bool floor_fitted = false;
    CardError floor;

    // where the junction areas and perimeters of the capacitance terms come from
    std::string junction;
};

// bias points in order, the check set flagged
std::vector<CardPoint> card_points(const std::vector<CardDevice>& devices, double liberty_supply,
                                   std::size_t held_out);

// every drain value of the devices, rising, each once
std::vector<double> card_drain_values(const std::vector<CardDevice>& devices);

// fitted in its own circuit, which stays loaded
CardResult fit_card(Session& session, const CardJob& job, double liberty_supply);

// card files and tables
std::string card_comment(const CardResult& result);
std::string card_file_name(const CardResult& result);
void write_card_table(const std::filesystem::path& file, const std::vector<CardResult>& results);
void write_card_checks(const std::filesystem::path& file, const std::vector<CardResult>& results);

// one row of cards.csv
struct CardRow {
    std::string kit;
    std::string corner;
    std::string device_class;
    Polarity polarity = Polarity::n;
    std::string kind;
    std::string model;
    std::string file;
    double temperature = 0;
    double width = 0;
    double length = 0;
    std::string devices;
    std::size_t fit_points = 0;
    std::size_t check_points = 0;
    double least_squares_worst = 0;
    double least_squares_median = 0;
    double worst = 0;
    double median = 0;
    double worst_gate = 0;
    double worst_drain = 0;
    double worst_body = 0;
    std::string worst_device;
    double worst_kit_current = 0;
    double worst_card_current = 0;
    int iterations = 0;
    int evaluations = 0;
    bool stopped_at_limit = false;
    std::string at_bound;
    std::string notes;
    double remeasured = -1;
    std::string written;
    int starts = 0;
    int starts_reached = 0;
    double floor_worst = -1;
    double floor_median = -1;
    std::string junction;
};

std::vector<CardRow> read_card_table(const std::filesystem::path& file);
void write_card_rows(const std::filesystem::path& file, const std::vector<CardRow>& rows);

// one check point of cards.csv's cards, with the kit and card currents
struct CardCheck {
    std::string kit;
    std::string corner;
    std::string model;
    double temperature = 0;
    double width = 0;
    double length = 0;
    double scale = 0;
    double body = 0;
    double gate = 0;
    double drain = 0;
    double kit_current = 0;
    double card_current = 0;
};

std::vector<CardCheck> read_card_checks(const std::filesystem::path& file);
void write_card_check_rows(const std::filesystem::path& file, const std::vector<CardCheck>& checks);

// Measures each card file of the rows again in this session, with the
// polarity of its row, at the check points and against the kit currents of
// card_checks.csv, and returns the worst relative error of each row.
std::vector<double> remeasure_cards(Session& session, const std::filesystem::path& folder,
                                    const std::vector<CardRow>& rows, const std::vector<CardCheck>& checks);

}
