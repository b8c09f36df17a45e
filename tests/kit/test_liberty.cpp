#include "error.h"
#include "kit/kit.h"
#include "kit/liberty.h"
#include "input_error.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace uvt {
namespace {

const std::filesystem::path cases = std::filesystem::path(UVT_CASES) / "liberty";

// the kit under PDK_ROOT, which a bare ctest run may not set
std::filesystem::path sky130_libs()
{
    setenv("PDK_ROOT", "/opt/pdk", 0);
    return std::filesystem::path(std::getenv("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib";
}

std::string read_text(const std::filesystem::path& file)
{
    std::ifstream in(file);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// copy good.lib with one attribute replaced, so each unit spelling needs no file of its own
std::filesystem::path good_with(const std::string& from, const std::string& to, const std::string& name)
{
    auto text = read_text(cases / "good.lib");
    const auto at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    text.replace(at, from.size(), to);

    const auto file = std::filesystem::path(::testing::TempDir()) / name;
    std::ofstream(file) << text;
    return file;
}

std::string error_from(const std::filesystem::path& file)
{
    return input_error_of([&] { read_liberty_header(file); }, file.string());
}

void expect_error_at(const std::string& name, int line, const std::string& words)
{
    expect_message_at(error_from(cases / name), cases / name, line, words);
}

struct Corner {
    std::string name;
    double voltage;
    double temperature;
};

void PrintTo(const Corner& corner, std::ostream* out)
{
    *out << corner.name;
}

// sky130 corners
class Sky130Corner : public ::testing::TestWithParam<Corner> {};

TEST_P(Sky130Corner, ReadsHeader)
{
    const auto& corner = GetParam();
    const auto file = sky130_libs() / ("sky130_fd_sc_hd__" + corner.name + ".lib");
    ASSERT_TRUE(std::filesystem::exists(file)) << file << " is not installed";

    const auto header = read_liberty_header(file);

    EXPECT_EQ(header.path, file);
    EXPECT_EQ(header.library, "sky130_fd_sc_hd__" + corner.name);
    EXPECT_EQ(header.default_operating_conditions, corner.name);

    EXPECT_DOUBLE_EQ(header.nom_voltage, corner.voltage);
    EXPECT_DOUBLE_EQ(header.nom_temperature, corner.temperature);
    EXPECT_DOUBLE_EQ(header.nom_process, 1.0);
    EXPECT_DOUBLE_EQ(header.operating_conditions.voltage, corner.voltage);
    EXPECT_DOUBLE_EQ(header.operating_conditions.temperature, corner.temperature);
    EXPECT_DOUBLE_EQ(header.operating_conditions.process, 1.0);

    EXPECT_DOUBLE_EQ(header.input_threshold_pct.rise, 50.0);
    EXPECT_DOUBLE_EQ(header.input_threshold_pct.fall, 50.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_pct.rise, 50.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_pct.fall, 50.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct.rise, 20.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct.fall, 20.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct.rise, 80.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct.fall, 80.0);
    EXPECT_DOUBLE_EQ(header.slew_derate_from_library, 1.0);

    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header.voltage_unit, 1.0);
    EXPECT_DOUBLE_EQ(header.capacitive_load_unit, 1e-12);
}

INSTANTIATE_TEST_SUITE_P(Liberty, Sky130Corner,
                         ::testing::Values(Corner{"tt_025C_1v80", 1.8, 25.0},
                                           Corner{"ff_n40C_1v95", 1.95, -40.0},
                                           Corner{"ss_100C_1v60", 1.6, 100.0}),
                         [](const auto& info) { return info.param.name; });

// hand-written headers
TEST(Liberty, ReadsGoodHeader)
{
    const auto file = cases / "good.lib";
    const auto header = read_liberty_header(file);

    EXPECT_EQ(header.path, file);
    EXPECT_EQ(header.library, "kitcheck_tt_025C_1v80");
    EXPECT_EQ(header.default_operating_conditions, "tt_025C_1v80");

    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.8);
    EXPECT_DOUBLE_EQ(header.nom_temperature, 25.0);
    EXPECT_DOUBLE_EQ(header.nom_process, 1.0);
    EXPECT_DOUBLE_EQ(header.operating_conditions.voltage, 1.8);
    EXPECT_DOUBLE_EQ(header.operating_conditions.temperature, 25.0);
    EXPECT_DOUBLE_EQ(header.operating_conditions.process, 1.0);

    EXPECT_DOUBLE_EQ(header.input_threshold_pct.rise, 50.0);
    EXPECT_DOUBLE_EQ(header.input_threshold_pct.fall, 50.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_pct.rise, 50.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_pct.fall, 50.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct.rise, 20.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct.fall, 20.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct.rise, 80.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct.fall, 80.0);
    EXPECT_DOUBLE_EQ(header.slew_derate_from_library, 1.0);

    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header.voltage_unit, 1.0);
    EXPECT_DOUBLE_EQ(header.capacitive_load_unit, 1e-12);
}

TEST(Liberty, AcceptsPercentAtLimit)
{
    const auto header = read_liberty_header(cases / "percent_100.lib");
    EXPECT_DOUBLE_EQ(header.output_threshold_pct.fall, 100.0);
}

TEST(Liberty, ReadsUnitSpellings)
{
    const std::string time = "time_unit : \"1ns\" ;";
    EXPECT_DOUBLE_EQ(read_liberty_header(good_with(time, "time_unit : \"1ps\";", "ps.lib")).time_unit, 1e-12);
    EXPECT_DOUBLE_EQ(read_liberty_header(good_with(time, "time_unit : \"10ps\";", "10ps.lib")).time_unit, 1e-11);
    EXPECT_DOUBLE_EQ(read_liberty_header(good_with(time, "time_unit : \"100ps\";", "100ps.lib")).time_unit, 1e-10);
    EXPECT_DOUBLE_EQ(read_liberty_header(good_with(time, "time_unit : 1us;", "us.lib")).time_unit, 1e-6);

    const std::string voltage = "voltage_unit : \"1V\";";
    EXPECT_DOUBLE_EQ(read_liberty_header(good_with(voltage, "voltage_unit : \"1mV\";", "mv.lib")).voltage_unit, 1e-3);

    const std::string capacitance = "capacitive_load_unit(1.0000000000, \"pf\");";
    const auto one_ff = good_with(capacitance, "capacitive_load_unit(1, ff);", "ff.lib");
    const auto ten_ff = good_with(capacitance, "capacitive_load_unit (10, \"ff\") ;", "10ff.lib");
    EXPECT_DOUBLE_EQ(read_liberty_header(one_ff).capacitive_load_unit, 1e-15);
    EXPECT_DOUBLE_EQ(read_liberty_header(ten_ff).capacitive_load_unit, 1e-14);
}

// bad headers
TEST(Liberty, RejectsGarbledNumber)
{
    expect_error_at("bad_number.lib", 16, "nom_voltage");
}

TEST(Liberty, RejectsMissingNominalVoltage)
{
    expect_error_at("missing_nom_voltage.lib", 2, "nom_voltage is missing");
}

TEST(Liberty, RejectsTemperatureMismatch)
{
    expect_error_at("temperature_mismatch.lib", 10, "nom_temperature");
}

TEST(Liberty, RejectsPercentAbove100)
{
    expect_error_at("percent_120.lib", 23, "slew_upper_threshold_pct_rise");
}

TEST(Liberty, RejectsPercentJustPastLimit)
{
    expect_error_at("percent_100_5.lib", 17, "output_threshold_pct_fall");
}

TEST(Liberty, RejectsGarbledTimeUnit)
{
    expect_error_at("bad_time_unit.lib", 3, "time_unit");
}

TEST(Liberty, RejectsRepeatedAttribute)
{
    expect_error_at("repeated_attribute.lib", 17, "nom_temperature repeated");
}

TEST(Liberty, RejectsUnknownOperatingConditions)
{
    expect_error_at("unknown_conditions.lib", 6, "tt_027C_1v80");
}

TEST(Liberty, RejectsMissingFile)
{
    const auto file = cases / "no_such_file.lib";
    const auto message = error_from(file);
    EXPECT_NE(message.find(file.string()), std::string::npos) << "message: " << message;
}

// cell delay tables
std::string delay_error(const std::filesystem::path& file, const std::string& cell, double time_unit = 1e-9)
{
    return input_error_of([&] { read_liberty_file(file, {cell}, time_unit); }, "cell " + cell + " of " + file.string());
}

void expect_delay_error_at(const std::string& cell, int line, const std::string& words)
{
    expect_message_at(delay_error(cases / "delays.lib", cell), cases / "delays.lib", line, words);
}

TEST(CellDelay, AveragesCellRiseAndFallOfEveryTimingGroup)
{
    // the transition and power tables hold 5, 7 and 8 ns, which would show in the mean
    const auto file = cases / "delays.lib";
    const auto delay = read_liberty_file(file, {"kitcheck_nand2_1"}, read_liberty_header(file).time_unit).at(0);
    EXPECT_EQ(delay.cell, "kitcheck_nand2_1");
    EXPECT_EQ(delay.values, 9u);
    const double sum_ns = (0.010 + 0.030 + 0.050 + 0.110) + (0.020 + 0.040 + 0.060 + 0.140) + 0.300;
    EXPECT_NEAR(delay.mean, sum_ns / 9 * 1e-9, 1e-22);
}

TEST(CellDelay, ReadsQuotedCellNameAndScalesByTimeUnit)
{
    const auto file = cases / "delays.lib";
    const auto in_ns = read_liberty_file(file, {"kitcheck_buf_1"}, 1e-9).at(0);
    EXPECT_EQ(in_ns.values, 2u);
    EXPECT_NEAR(in_ns.mean, 1e-9, 1e-24);
    EXPECT_NEAR(read_liberty_file(file, {"kitcheck_buf_1"}, 1e-12).at(0).mean, 1e-12, 1e-27);
}

TEST(CellDelay, RefusesMissingCell)
{
    expect_delay_error_at("kitcheck_nor2_1", 2, "has no cell kitcheck_nor2_1");
}

TEST(CellDelay, RefusesCellWithoutDelayTables)
{
    expect_delay_error_at("kitcheck_tiehi_1", 101, "cell kitcheck_tiehi_1 has no cell_rise or cell_fall values");
}

TEST(CellDelay, RefusesGarbledValue)
{
    expect_delay_error_at("kitcheck_inv_1", 112, "'0.1l0'");
}

TEST(CellDelay, RefusesMissingFile)
{
    const auto file = cases / "no_such_file.lib";
    const auto message = delay_error(file, "kitcheck_inv_1");
    EXPECT_NE(message.find(file.string()), std::string::npos) << "message: " << message;
}

TEST(CellDelay, RefusesTimeUnitThatIsNotPositive)
{
    const auto message = delay_error(cases / "delays.lib", "kitcheck_buf_1", 0);
    EXPECT_NE(message.find("time unit"), std::string::npos) << "message: " << message;
}

// The shipped delays of both sky130 cells order the corners ff < tt < ss,
// the order the corner-ordering finding ranks the thresholds against.
TEST(CellDelay, OrdersSky130CornersFastTypicalSlow)
{
    setenv("PDK_ROOT", "/opt/pdk", 0);
    Kit kit;
    try {
        kit = load_kit("sky130");
    } catch (const InputError& error) {
        FAIL() << error.what();
    }
    ASSERT_EQ(kit.cells.size(), 2u);

    for (const auto& cell : kit.cells) {
        std::map<std::string, double> means;
        for (const auto& corner : kit.corners) {
            ASSERT_TRUE(std::filesystem::exists(corner.liberty)) << corner.liberty << " is not installed";
            const auto delay = read_liberty_file(corner.liberty, {cell.name}, corner.header.time_unit).at(0);
            EXPECT_EQ(delay.values, cell.name == "sky130_fd_sc_hd__inv_1" ? 98u : 294u) << cell.name << " " << corner.name;
            means[corner.name] = delay.mean;
        }
        EXPECT_LT(means.at("ff"), means.at("tt")) << cell.name;
        EXPECT_LT(means.at("tt"), means.at("ss")) << cell.name;

        // means of the shipped tables in ps
        const std::map<std::string, std::map<std::string, double>> shipped_ps = {
            {"sky130_fd_sc_hd__inv_1", {{"ff", 249.351}, {"tt", 292.499}, {"ss", 982.778}}},
            {"sky130_fd_sc_hd__nand3_2", {{"ff", 294.907}, {"tt", 339.218}, {"ss", 993.399}}},
        };
        for (const auto& [corner, picoseconds] : shipped_ps.at(cell.name))
            EXPECT_NEAR(means.at(corner) * 1e12, picoseconds, 0.1) << cell.name << " " << corner;
    }
}


// whole files
std::filesystem::path write_case(const std::string& text, const std::string& name)
{
    const auto file = std::filesystem::path(::testing::TempDir()) / name;
    std::ofstream(file) << text;
    return file;
}

// delays.lib to the end of a line and on into the next line by some characters, as a cut copy leaves it
std::filesystem::path delays_cut(int lines, std::size_t characters, const std::string& name)
{
    std::istringstream in(read_text(cases / "delays.lib"));
    std::string text, line;
    for (int k = 0; k < lines && std::getline(in, line); ++k)
        text += line + "\n";
    if (characters > 0 && std::getline(in, line))
        text += line.substr(0, characters);
    return write_case(text, name);
}

// delays.lib with lines put in after a line
std::filesystem::path delays_with(int after, const std::string& inserted, const std::string& name)
{
    std::istringstream in(read_text(cases / "delays.lib"));
    std::string text, line;
    for (int k = 1; std::getline(in, line); ++k) {
        text += line + "\n";
        if (k == after)
            text += inserted;
    }
    return write_case(text, name);
}

std::string whole_error(const std::filesystem::path& file, const std::vector<std::string>& cells = {},
                        double time_unit = 1e-9)
{
    return input_error_of([&] { read_liberty_file(file, cells, time_unit); }, file.string() + " whole");
}

TEST(LibertyFile, ReadsCellTablesInTheOrderAsked)
{
    const auto file = cases / "delays.lib";
    EXPECT_TRUE(read_liberty_file(file, {}, 1e-9).empty());

    const auto delays = read_liberty_file(file, {"kitcheck_nand2_1", "kitcheck_buf_1"}, 1e-9);
    ASSERT_EQ(delays.size(), 2u);
    EXPECT_EQ(delays[0].cell, "kitcheck_nand2_1");
    EXPECT_EQ(delays[0].values, 9u);
    const double sum_ns = (0.010 + 0.030 + 0.050 + 0.110) + (0.020 + 0.040 + 0.060 + 0.140) + 0.300;
    EXPECT_NEAR(delays[0].mean, sum_ns / 9 * 1e-9, 1e-22);
    EXPECT_EQ(delays[1].cell, "kitcheck_buf_1");
    EXPECT_EQ(delays[1].values, 2u);
    EXPECT_NEAR(delays[1].mean, 1e-9, 1e-24);

    const auto reversed = read_liberty_file(file, {"kitcheck_buf_1", "kitcheck_nand2_1"}, 1e-12);
    ASSERT_EQ(reversed.size(), 2u);
    EXPECT_EQ(reversed[0].cell, "kitcheck_buf_1");
    EXPECT_NEAR(reversed[0].mean, 1e-12, 1e-27);
    EXPECT_EQ(reversed[1].cell, "kitcheck_nand2_1");
}

TEST(LibertyFile, ReadsFileThatEndsWhereTheLibraryGroupCloses)
{
    // the closing brace without a line end
    EXPECT_NO_THROW(read_liberty_file(delays_cut(116, 1, "library_closed.lib"), {"kitcheck_nand2_1"}, 1e-9));

    const auto open = delays_cut(116, 0, "library_open.lib");
    expect_message_at(whole_error(open), open, 116,
                      "the file ends inside the library group kitcheck_delays opened on line 2");
}

TEST(LibertyFile, RefusesFileCutInsideCellGroup)
{
    const auto file = delays_cut(66, 0, "cut_in_cell.lib");
    const std::string words = "the file ends inside the pin group Y opened on line 65, in the cell group "
                              "kitcheck_nand2_1 opened on line 59, in the library group kitcheck_delays opened on line 2";

    // the header alone reads, as it did in the cut file that the run found late
    EXPECT_NO_THROW(read_liberty_header(file));
    expect_message_at(whole_error(file), file, 66, words);
    expect_message_at(whole_error(file, {"kitcheck_nand2_1"}), file, 66, words);
}

TEST(LibertyFile, RefusesOneBraceTooMany)
{
    // inside pin A, so the library group closes at the end of kitcheck_nand2_1
    const auto in_cell = delays_with(63, "        }\n", "brace_in_cell.lib");
    expect_message_at(whole_error(in_cell), in_cell, 101,
                      "the library group closes here, before the cell group kitcheck_tiehi_1 on line 102, so a '}' "
                      "on or before this line is one too many");

    const auto at_end = delays_with(117, "}\n", "brace_at_end.lib");
    expect_message_at(whole_error(at_end), at_end, 117, "before a '}' on line 118");
}

TEST(LibertyFile, RefusesStatementCutMidLine)
{
    const auto in_string = delays_cut(82, 31, "cut_in_string.lib");
    expect_message_at(whole_error(in_string, {"kitcheck_nand2_1"}), in_string, 83,
                      "the file ends inside a string begun on line 83");

    const auto in_parentheses = delays_cut(82, 27, "cut_in_parentheses.lib");
    expect_message_at(whole_error(in_parentheses), in_parentheses, 83,
                      "the file ends inside the values statement begun on line 83");

    // after the backslash that continues the values statement
    const auto continued = delays_cut(83, 0, "cut_after_backslash.lib");
    expect_message_at(whole_error(continued), continued, 83,
                      "the file ends inside the values statement begun on line 83");

    const auto in_comment = delays_cut(0, 10, "cut_in_comment.lib");
    expect_message_at(whole_error(in_comment), in_comment, 1, "the file ends inside a comment begun on line 1");
}

TEST(LibertyFile, RefusesCellGivenTwice)
{
    const auto file = delays_with(116, "    cell (kitcheck_buf_1) {\n    }\n", "cell_twice.lib");
    expect_message_at(whole_error(file, {"kitcheck_buf_1"}), file, 117,
                      "cell kitcheck_buf_1 is given again, first on line 48");
}

TEST(LibertyFile, RefusesMissingCellAfterOneFound)
{
    const auto file = cases / "delays.lib";
    expect_message_at(whole_error(file, {"kitcheck_buf_1", "kitcheck_nor2_1"}), file, 2,
                      "library kitcheck_delays has no cell kitcheck_nor2_1");
}

TEST(LibertyFile, RefusesMissingOrEmptyFileAndTimeUnitThatIsNotPositive)
{
    const auto missing = cases / "no_such_file.lib";
    const auto message = whole_error(missing);
    EXPECT_NE(message.find(missing.string()), std::string::npos) << "message: " << message;

    const auto empty = write_case("", "empty.lib");
    expect_message_at(whole_error(empty), empty, 1, "expected the library group first");

    const auto unit = whole_error(cases / "delays.lib", {"kitcheck_buf_1"}, 0);
    EXPECT_NE(unit.find("time unit"), std::string::npos) << "message: " << unit;
}

// Every corner file of both kits reads whole, with the tables of both kit cells.
TEST(LibertyFile, ReadsEveryCornerOfBothKitsWhole)
{
    setenv("PDK_ROOT", "/opt/pdk", 0);
    for (const std::string name : {"sky130", "ihp-sg13g2"}) {
        Kit kit;
        try {
            kit = load_kit(name);
        } catch (const InputError& error) {
            FAIL() << error.what();
        }
        std::vector<std::string> cells;
        for (const auto& cell : kit.cells)
            cells.push_back(cell.name);
        ASSERT_EQ(cells.size(), 2u) << name;
        ASSERT_EQ(kit.corners.size(), 3u) << name;

        for (const auto& corner : kit.corners) {
            std::vector<CellDelay> delays;
            try {
                delays = read_liberty_file(corner.liberty, cells, corner.header.time_unit);
            } catch (const InputError& error) {
                ADD_FAILURE() << error.what();
                continue;
            }
            ASSERT_EQ(delays.size(), cells.size());
            for (std::size_t k = 0; k < cells.size(); ++k) {
                EXPECT_EQ(delays[k].cell, cells[k]);
                EXPECT_GT(delays[k].values, 0u) << name << " " << corner.name << " " << cells[k];
                EXPECT_GT(delays[k].mean, 0) << name << " " << corner.name << " " << cells[k];
            }
        }
    }
}

}
}
