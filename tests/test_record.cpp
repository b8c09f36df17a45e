#include "digest.h"
#include "error.h"
#include "input_error.h"
#include "record.h"
#include "test_folder.h"
#include "text.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>

namespace uvt {
namespace {

namespace fs = std::filesystem;

const std::string table = "kit,class,value\nsky130,nfet_01v8,0.45\nsky130,pfet_01v8,0.52\nsky130,nfet_01v8_lvt,0.31\n";

void write_text(const fs::path& file, const std::string& text)
{
    std::ofstream out(file, std::ios::binary | std::ios::trunc);
    out << text;
    ASSERT_TRUE(out) << "cannot write " << file;
}

void write_table(const fs::path& file, const std::string& text)
{
    write_recorded_file(file, [&](std::ostream& out) { out << text; });
}

std::string check_error(const fs::path& file)
{
    return input_error_of([&] { read_recorded_file(file, "the file"); }, file.string());
}

void expect_mentions(const std::string& message, const std::string& words)
{
    EXPECT_NE(message.find(words), std::string::npos) << "message: " << message << "\nexpected to mention: " << words;
}

// a checksum file with one line for results.csv, and the results file it should match
std::string garbled_record_error(const TestFolder& folder, const std::string& line)
{
    write_text(folder / "results.csv", table);
    write_text(folder / checksum_file_name, "file,rows,sha256\n" + line + "\n");
    return check_error(folder / "results.csv");
}

// rows
TEST(FileRecord, CountsRowsAfterTheHeader)
{
    EXPECT_EQ(csv_rows(""), 0u);
    EXPECT_EQ(csv_rows("kit,class\n"), 0u);
    EXPECT_EQ(csv_rows("kit,class\nsky130,nfet_01v8\n"), 1u);
    EXPECT_EQ(csv_rows(table), 3u);
}

TEST(FileRecord, CountsLastLineWithoutItsLineEnd)
{
    EXPECT_EQ(csv_rows("kit,class"), 0u);
    EXPECT_EQ(csv_rows("kit,class\nsky130,nfet"), 1u);
    EXPECT_EQ(csv_rows(table.substr(0, table.size() - 1)), 3u);
}

// writing
TEST(FileRecord, WriterRecordsRowsAndHashBeside)
{
    const TestFolder folder("record_writer");
    write_table(folder / "results.csv", table);
    EXPECT_EQ(read_text(folder / "results.csv"), table);

    const auto records = read_records(folder / checksum_file_name);
    ASSERT_EQ(records.size(), 1u);
    EXPECT_EQ(records[0].file, "results.csv");
    EXPECT_EQ(records[0].rows, 3u);
    EXPECT_EQ(records[0].sha256, sha256_hex(table));
    EXPECT_EQ(read_text(folder / checksum_file_name), "file,rows,sha256\nresults.csv,3," + sha256_hex(table) + "\n");
    EXPECT_NO_THROW(read_recorded_file(folder / "results.csv", "the file"));
    EXPECT_FALSE(fs::exists(folder / "checksums.csv.partial"));
}

TEST(FileRecord, RewrittenFileReplacesItsLineAndKeepsTheOthers)
{
    const TestFolder folder("record_rewrite");
    write_table(folder / "results.csv", table);
    write_table(folder / "ladder.csv", "kit\n");
    const std::string shorter = "kit,class,value\nsky130,nfet_01v8,0.45\n";
    write_table(folder / "results.csv", shorter);

    const auto records = read_records(folder / checksum_file_name);
    ASSERT_EQ(records.size(), 2u);
    EXPECT_EQ(records[0].file, "results.csv");
    EXPECT_EQ(records[0].rows, 1u);
    EXPECT_EQ(records[0].sha256, sha256_hex(shorter));
    EXPECT_EQ(records[1].file, "ladder.csv");
    EXPECT_EQ(records[1].rows, 0u);
    EXPECT_NO_THROW(read_recorded_file(folder / "results.csv", "the file"));
    EXPECT_NO_THROW(read_recorded_file(folder / "ladder.csv", "the file"));
}

TEST(FileRecord, WriterRefusesGarbledChecksumFile)
{
    const TestFolder folder("record_writer_garbled");
    write_text(folder / checksum_file_name, "file,rows,sha256\nresults.csv,three,abc\n");
    const auto message = input_error_of([&] { write_table(folder / "ladder.csv", table); }, "a garbled checksum file");
    expect_message_at(message, folder / checksum_file_name, 2, "column rows holds 'three', not a count");
    EXPECT_FALSE(fs::exists(folder / "ladder.csv"));
}

// rows and hash just past the record
TEST(FileRecord, OneRowMoreFails)
{
    const TestFolder folder("record_row_more");
    write_table(folder / "results.csv", table);
    write_text(folder / "results.csv", table + "sky130,pfet_01v8_hvt,0.61\n");
    const auto message = check_error(folder / "results.csv");
    EXPECT_EQ(message.rfind((folder / "results.csv").string() + " does not match its record in " +
                                (folder / checksum_file_name).string() + ": it has 4 rows",
                            0),
              0u)
        << message;
    expect_mentions(message, "and the record gives 3 rows and SHA-256 " + sha256_hex(table));
}

TEST(FileRecord, OneRowFewerFails)
{
    const TestFolder folder("record_row_fewer");
    write_table(folder / "results.csv", table);
    const std::string cut = "kit,class,value\nsky130,nfet_01v8,0.45\nsky130,pfet_01v8,0.52\n";
    write_text(folder / "results.csv", cut);
    const auto message = check_error(folder / "results.csv");
    expect_mentions(message, (folder / "results.csv").string() + " does not match its record");
    expect_mentions(message, "it has 2 rows and SHA-256 " + sha256_hex(cut) + ", and the record gives 3 rows");
}

TEST(FileRecord, ChangedByteWithSameRowsFails)
{
    const TestFolder folder("record_byte");
    write_table(folder / "results.csv", table);
    std::string changed = table;
    changed[changed.find("0.52")] = '1';
    write_text(folder / "results.csv", changed);
    const auto message = check_error(folder / "results.csv");
    expect_mentions(message, "it has 3 rows and SHA-256 " + sha256_hex(changed) + ", and the record gives 3 rows and SHA-256 " +
                                 sha256_hex(table));
}

TEST(FileRecord, LastLineWithoutItsLineEndFails)
{
    const TestFolder folder("record_line_end");
    write_table(folder / "results.csv", table);
    write_text(folder / "results.csv", table.substr(0, table.size() - 1));
    expect_mentions(check_error(folder / "results.csv"), "it has 3 rows and SHA-256 " +
                                                             sha256_hex(table.substr(0, table.size() - 1)));
}

// missing and garbled records
TEST(FileRecord, MissingChecksumFileFails)
{
    const TestFolder folder("record_missing");
    write_text(folder / "results.csv", table);
    EXPECT_EQ(check_error(folder / "results.csv"),
              (folder / "results.csv").string() + " has no record of its rows and SHA-256: " +
                  (folder / checksum_file_name).string() + " does not exist");
}

TEST(FileRecord, FileMissingFromChecksumFileFails)
{
    const TestFolder folder("record_other_file");
    write_table(folder / "ladder.csv", table);
    write_text(folder / "results.csv", table);
    EXPECT_EQ(check_error(folder / "results.csv"), (folder / "results.csv").string() +
                                                       " has no record of its rows and SHA-256 in " +
                                                       (folder / checksum_file_name).string());
}

TEST(FileRecord, EmptyChecksumFileFails)
{
    const TestFolder folder("record_empty");
    write_text(folder / "results.csv", table);
    write_text(folder / checksum_file_name, "");
    expect_mentions(check_error(folder / "results.csv"), "the checksum file is empty");
}

TEST(FileRecord, WrongChecksumHeaderFails)
{
    const TestFolder folder("record_header");
    write_text(folder / "results.csv", table);
    write_text(folder / checksum_file_name, "file,lines,sha256\n");
    expect_message_at(check_error(folder / "results.csv"), folder / checksum_file_name, 1, "'lines', not 'rows'");
}

TEST(FileRecord, GarbledLinesFailNamingTheLine)
{
    const std::string hash = sha256_hex(table);
    const std::pair<std::string, std::string> cases[] = {
        {"results.csv,3", "2 fields, not 3"},
        {"results.csv,3," + hash + ",extra", "4 fields, not 3"},
        {",3," + hash, "column file holds '', not the name of a file in this folder"},
        {"run/results.csv,3," + hash, "column file holds 'run/results.csv'"},
        {"results.csv,,"+ hash, "column rows holds '', not a count"},
        {"results.csv,-3," + hash, "column rows holds '-3', not a count"},
        {"results.csv,3.0," + hash, "column rows holds '3.0', not a count"},
        {"results.csv,99999999999999999999999," + hash, "column rows holds '99999999999999999999999', not a count"},
        {"results.csv,3," + hash.substr(1), "column sha256 holds '" + hash.substr(1) + "', not 64"},
        {"results.csv,3," + hash + "0", "column sha256 holds '" + hash + "0', not 64"},
        {"results.csv,3,G" + hash.substr(1), "not 64 lower-case hexadecimal digits"},
    };
    for (const auto& [line, words] : cases) {
        const TestFolder folder("record_garbled");
        const auto message = garbled_record_error(folder, line);
        expect_message_at(message, folder / checksum_file_name, 2, words);
        expect_mentions(message, "so " + (folder / "results.csv").string() + " cannot be checked");
    }
}

TEST(FileRecord, FileRecordedTwiceFails)
{
    const TestFolder folder("record_twice");
    const std::string line = "results.csv,3," + sha256_hex(table);
    write_text(folder / "results.csv", table);
    write_text(folder / checksum_file_name, "file,rows,sha256\n" + line + "\n" + line + "\n");
    expect_message_at(check_error(folder / "results.csv"), folder / checksum_file_name, 3,
                      "results.csv is recorded a second time");
}

// the line that garbled_record_error writes matches when it is whole
TEST(FileRecord, WholeLineOfTheGarbledCasesMatches)
{
    const TestFolder folder("record_whole");
    write_text(folder / "results.csv", table);
    write_text(folder / checksum_file_name, "file,rows,sha256\nresults.csv,3," + sha256_hex(table) + "\n");
    EXPECT_NO_THROW(read_recorded_file(folder / "results.csv", "the file"));
}

}
}
