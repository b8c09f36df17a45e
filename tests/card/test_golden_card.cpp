#include "card/cards.h"
#include "card/level3.h"
#include "input_error.h"
#include "kit/kit.h"
#include "spice/session.h"
#include "run/worker.h"
#include "text.h"

#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <string>

#include <unistd.h>

namespace fs = std::filesystem;
using namespace uvt;

namespace {

// the card of tests/cases/golden_card/models.sp; GAMMA follows from its NSUB and TOX
constexpr double golden_tox = 5e-9;
constexpr double golden_nsub = 3e17;
const std::array<double, card_parameter_count> golden = {
    0.6, 150e-6, 0.15, 0.08, 0.8, 0.15e-6,
    std::sqrt(2 * electron_charge * silicon_permittivity * golden_nsub * 1e6) / (oxide_permittivity / golden_tox),
    1.2e5, 0.4, 5e11, 30e-9, 40e-9};

struct GoldenRun {
    WorkerResults results;
    fs::path folder;
    std::string failure;
};

// the worker on the golden-card kit, once per process
const GoldenRun& golden_run()
{
    static GoldenRun run = [] {
        GoldenRun made;
        try {
            Kit kit = load_kit(std::string(UVT_CASES) + "/golden_card/golden_card.toml");
            WorkerOptions options;
            options.corner = "typical";
            options.folder = fs::temp_directory_path() / ("uvt_golden_card_" + std::to_string(::getpid()));
            fs::remove_all(options.folder);
            made.folder = options.folder;
            made.results = run_worker(kit, options);
        } catch (const std::exception& error) {
            made.failure = error.what();
        }
        return made;
    }();
    return run;
}

const CardResult& class_card()
{
    const auto& run = golden_run();
    if (!run.failure.empty())
        throw std::runtime_error("the golden-card run failed: " + run.failure);
    if (run.results.cards.size() != 1 || run.results.card_jobs.size() != 1)
        throw std::runtime_error("the golden-card run fitted " + std::to_string(run.results.cards.size()) +
                                 " cards, not the one class card");
    return run.results.cards[0];
}

}

// Each start value is 20% away from the golden card, above and below in turn.
TEST(GoldenCard, RecoversTheSpecificationParametersFromTwentyPercentAway)
{
    class_card();
    CardJob job = golden_run().results.card_jobs[0];
    for (std::size_t k = 0; k < card_parameter_count; ++k)
        job.start.card.values[k] = golden[k] * (k % 2 == 0 ? 1.2 : 0.8);
    job.start.card.name = "golden_refit";
    job.folder = golden_run().folder / "refit";
    int calls = 0;
    int last = 0;
    job.progress = [&](int evaluations, double worst) {
        ++calls;
        EXPECT_EQ(evaluations, last + card_progress_evaluations);
        EXPECT_GT(worst, 0.0);
        last = evaluations;
    };
    auto refit = fit_card(Session::instance(), job, 1.8);
    EXPECT_EQ(calls, refit.outcome.evaluations / card_progress_evaluations);

    const auto& card = refit.card.values;
    EXPECT_NEAR(card[VTO], golden[VTO], 0.002) << "VTO in V";
    for (std::size_t k : {KP, THETA, ETA, DELTA, XJ})
        EXPECT_NEAR(card[k] / golden[k], 1.0, 0.02) << card_parameter_names[k] << " " << card[k] << " against "
                                                    << golden[k];
    EXPECT_LT(refit.check.worst, 0.01) << "check-set worst error of the refit";
}

TEST(GoldenCard, ClassCardFromTheDeviceFiguresFitsItsOwnModel)
{
    const auto& card = class_card();
    EXPECT_LT(card.check.worst, 0.01) << card_comment(card);
    EXPECT_GT(card.check.count, 100u);
    EXPECT_GT(card.fit_points, 100u);
}

// The floor is the kit current at V_TH + 0.1 V and V_DS = 50 mV of the same
// device and V_SB; below it the kit current falls towards 1e-32 A at V_DS = 0.
TEST(GoldenCard, NoCheckPointBelowTheFloorCurrent)
{
    const auto& card = class_card();
    std::map<std::pair<std::size_t, std::size_t>, double> floor;
    for (const auto& point : card.points) {
        if (std::fabs(point.gate - point.threshold - card_gate_overdrive) < 1e-9 &&
            std::fabs(point.drain - card_least_drain_voltage) < 1e-9)
            floor[{point.geometry, point.sweep}] = point.kit_current;
    }
    ASSERT_EQ(floor.size(), 7u * 3u);

    std::size_t checked = 0;
    for (const auto& point : card.points) {
        if (!point.check || point.drain < card_least_drain_voltage - 1e-9 ||
            point.gate < point.threshold + card_gate_overdrive - 1e-9)
            continue;
        ++checked;
        EXPECT_GE(point.kit_current, floor.at({point.geometry, point.sweep}))
            << card.labels[point.geometry] << " V_GS " << point.gate << " V_DS " << point.drain << " V_SB "
            << point.body;
    }
    EXPECT_EQ(checked, card.check.count);
}

TEST(GoldenCard, EndPointAtTheLibertySupplyIsChecked)
{
    const auto& card = class_card();
    std::size_t ends = 0;
    for (const auto& point : card.points) {
        if (std::fabs(point.gate - 1.8) < 1e-9 && std::fabs(point.drain - 1.8) < 1e-9) {
            ++ends;
            EXPECT_TRUE(point.check) << card.labels[point.geometry] << " V_SB " << point.body;
        }
    }
    EXPECT_EQ(ends, 7u * 3u);
}

// The worst check point of the written card, run by ngspice -b from the card
// file as written, gives the card current of the error table.
TEST(GoldenCard, SecondSimulationOfTheWrittenCard)
{
    const auto& card = class_card();
    fs::path folder = golden_run().folder;
    auto rows = read_card_table(folder / "cards.csv");
    ASSERT_EQ(rows.size(), 1u);
    const auto& row = rows[0];
    fs::path file = folder / "cards" / row.file;
    ASSERT_TRUE(fs::is_regular_file(file)) << file;

    const auto& worst = card.points[card.check.worst_point];
    fs::path deck = folder / "second_simulation.sp";
    std::ofstream(deck) << "* second simulation of " << row.model << "\n"
                        << ".include " << file.string() << "\n"
                        << ".temp " << row.temperature << "\n"
                        << "Vd d 0 " << worst.drain << "\nVg g 0 " << worst.gate << "\nVb b 0 " << -worst.body << "\n"
                        << "M1 d g 0 b " << row.model << " w=" << card.widths[worst.geometry] * 1e-6
                        << " l=" << card.lengths[worst.geometry] * 1e-6 << "\n"
                        << ".control\nop\nprint -i(vd)\n.endc\n.end\n";
    std::string command = "cd '" + folder.string() + "' && HOME='" + folder.string() + "' ngspice -b '" +
                          deck.string() + "' 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    ASSERT_NE(pipe, nullptr);
    std::string output;
    char buffer[512];
    while (fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    ASSERT_EQ(pclose(pipe), 0) << output;

    auto at = output.find("-i(vd) = ");
    ASSERT_NE(at, std::string::npos) << output;
    double current = std::stod(output.substr(at + 9));
    EXPECT_NEAR(current / row.worst_card_current, 1.0, 1e-3)
        << "ngspice -b gives " << current << " A, the error table " << row.worst_card_current << " A";
    EXPECT_NEAR(current / card.card_currents[card.check.worst_point], 1.0, 1e-3);
}

TEST(GoldenCard, CardFileMeasuredAgainGivesTheRecordedError)
{
    class_card();
    fs::path folder = golden_run().folder;
    auto rows = read_card_table(folder / "cards.csv");
    auto checks = read_card_checks(folder / "card_checks.csv");
    auto again = remeasure_cards(Session::instance(), folder / "cards", rows, checks);
    ASSERT_EQ(again.size(), 1u);
    EXPECT_NEAR(again[0] * 100, rows[0].worst * 100, 0.01) << "percentage points";
}

// A dropped parameter is refused before any card is measured. NSUB in m^-3
// and a rounded KP each move the error measured again by more than 0.1 point.
TEST(GoldenCard, CardWrittenWrongIsCaughtWhenMeasuredAgain)
{
    class_card();
    fs::path folder = golden_run().folder;
    auto rows = read_card_table(folder / "cards.csv");
    auto checks = read_card_checks(folder / "card_checks.csv");
    const std::string text = read_text(folder / "cards" / rows[0].file);

    auto replace_line = [&](const std::string& start, const std::string& with) {
        auto at = text.find("\n" + start);
        EXPECT_NE(at, std::string::npos) << start;
        auto end = text.find('\n', at + 1);
        return text.substr(0, at + 1) + with + text.substr(end + (with.empty() ? 1 : 0));
    };
    auto nsub_line = [&]() {
        auto at = text.find("\n+ nsub=");
        double value = std::stod(text.substr(at + 8));
        return "+ nsub=" + std::to_string(value * 1e6);
    };
    {
        fs::path place = folder / "wrong" / "theta_dropped";
        fs::create_directories(place);
        std::ofstream(place / rows[0].file) << replace_line("+ theta=", "");
        const auto message = input_error_of([&] { remeasure_cards(Session::instance(), place, rows, checks); },
                                            "a card without theta");
        EXPECT_EQ(message.rfind((place / rows[0].file).string() + ":", 0), 0u) << message;
        EXPECT_NE(message.find("the card lacks theta where the line '+ eta="), std::string::npos) << message;
    }

    const std::map<std::string, std::string> wrong = {
        {"nsub_per_cubic_metre", replace_line("+ nsub=", nsub_line())},
        {"kp_rounded", replace_line("+ kp=", "+ kp=1e-4")},
    };
    for (const auto& [name, changed] : wrong) {
        fs::path place = folder / "wrong" / name;
        fs::create_directories(place);
        std::ofstream(place / rows[0].file) << changed;
        auto again = remeasure_cards(Session::instance(), place, rows, checks);
        EXPECT_GT(std::fabs(again[0] - rows[0].worst) * 100, 0.1) << name;
    }
}

// From VTO at its upper bound of 3 V the device carries no current below the
// 1.8 V sweep end, every relative error is -1 and no parameter has a slope, so
// the device start alone stays there. The same device start with a given start
// 20% away, as a cell card gets its class card, keeps the golden card.
TEST(GoldenCard, StartsRecoverTheCardFromAPoorMinimum)
{
    class_card();
    CardJob job = golden_run().results.card_jobs[0];
    for (std::size_t k = 0; k < card_parameter_count; ++k)
        job.start.card.values[k] = golden[k] * (k % 2 == 0 ? 1.2 : 0.8);
    Level3Card near = job.start.card;
    job.start.card.values[VTO] = 3;
    job.start.card.name = "golden_poor";
    job.folder = golden_run().folder / "poor";
    job.progress = {};

    CardJob single = job;
    single.drawn_starts = 0;
    single.given_starts.clear();
    auto alone = fit_card(Session::instance(), single, 1.8);
    EXPECT_EQ(alone.starts, 1);
    EXPECT_GT(alone.check.worst, 0.9) << card_comment(alone);

    job.given_starts = {near};
    auto several = fit_card(Session::instance(), job, 1.8);
    EXPECT_EQ(several.starts, 8);
    EXPECT_GE(several.starts_reached, 1);
    EXPECT_LT(several.check.worst, 0.01) << card_comment(several);
    EXPECT_NEAR(several.card.values[VMAX] / golden[VMAX], 1.0, 0.02);
    EXPECT_LE(several.outcome.evaluations, 6 * job.short_evaluations + 2 * job.limits.evaluations);
}

