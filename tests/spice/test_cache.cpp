#include "error.h"
#include "spice/cache.h"
#include "test_folder.h"

#include <gtest/gtest.h>

#include <sys/resource.h>
#include <sys/wait.h>
#include <cerrno>
#include <cmath>
#include <csignal>
#include <cstdint>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace uvt {
namespace {

namespace fs = std::filesystem;

const std::string deck = "* nfet bench\nm1 d g 0 0 nfet_01v8 w=1 l=0.15\n.end\n";
const std::string spiceinit = "set ngbehavior=hsa\n";
const std::string version = "ngspice-45";
const std::string analysis = "dc vgs 0 1.8 0.005";
const std::string context = sha256_hex("context");
const std::vector<std::string> names = {"i(vd)", "v(g)"};

// removed with everything in it when the test ends
void write_bytes(const fs::path& file, const std::string& bytes)
{
    std::ofstream out(file, std::ios::binary | std::ios::trunc);
    out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    ASSERT_TRUE(out) << "cannot write " << file;
}

std::string read_bytes(const fs::path& file)
{
    std::ifstream in(file, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

std::string key_of(const std::string& text)
{
    return sha256_hex(text);
}

std::string key_with(const std::vector<std::string>& commands)
{
    return result_key(context, commands, analysis, 361, names);
}

std::uint64_t bits(double value)
{
    std::uint64_t result;
    std::memcpy(&result, &value, sizeof(result));
    return result;
}

double from_bits(std::uint64_t pattern)
{
    double result;
    std::memcpy(&result, &pattern, sizeof(result));
    return result;
}

void expect_same_bits(const Vectors& expected, const Vectors& actual)
{
    ASSERT_EQ(expected.size(), actual.size());
    for (const auto& [name, values] : expected) {
        ASSERT_EQ(actual.count(name), 1u) << name;
        const auto& read = actual.at(name);
        ASSERT_EQ(read.size(), values.size()) << name;
        for (std::size_t k = 0; k < values.size(); ++k)
            EXPECT_EQ(bits(read[k]), bits(values[k])) << name << "[" << k << "]";
    }
}

Vectors sample_vectors()
{
    Vectors vectors;
    vectors["i(vd)"] = {1.5e-6, std::numeric_limits<double>::quiet_NaN(), -0.0, 0.0,
                        std::numeric_limits<double>::infinity(), std::numeric_limits<double>::denorm_min(),
                        from_bits(0xfff8000000000123)};
    vectors["empty"] = {};
    for (int k = 0; k < 1000; ++k)
        vectors["v(g)"].push_back(0.005 * k - 0.1 / (k + 1));
    return vectors;
}

std::string read_error(const Cache& cache, const std::string& key)
{
    try {
        cache.read(key);
    } catch (const InputError& error) {
        return error.what();
    }
    ADD_FAILURE() << "entry " << key << " was read without an InputError";
    return {};
}

void expect_mentions(const std::string& message, const std::string& words)
{
    EXPECT_NE(message.find(words), std::string::npos) << "message: " << message << "\nexpected to mention: " << words;
}

// an entry written by hand, for payloads that write() never produces
std::string entry_text(const std::string& key, const std::string& payload)
{
    return "uvt-kitcheck cache entry\nformat 1\nkey " + key + "\npayload " + sha256_hex(payload) + " " +
           std::to_string(payload.size()) + "\n" + payload;
}

// hashes
TEST(CacheKey, Sha256MatchesPublishedVectors)
{
    EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
}

TEST(CacheKey, FileSha256MatchesStringHash)
{
    TestFolder scratch("cache_file_hash");
    std::string text;
    for (int k = 0; k < 20000; ++k)
        text += ".param p" + std::to_string(k) + " = " + std::to_string(k * 0.001) + "\n";
    write_bytes(scratch.path() / "models.lib", text);

    EXPECT_GT(text.size(), std::size_t(1) << 17);
    EXPECT_EQ(file_sha256(scratch.path() / "models.lib"), sha256_hex(text));
}

TEST(CacheKey, HexIsTakenOnce)
{
    KeyHash hash;
    hash.add("piece");
    EXPECT_EQ(hash.hex().size(), 64u);
    EXPECT_THROW(hash.hex(), std::logic_error);
    EXPECT_THROW(hash.add("late"), std::logic_error);
}

// result keys
TEST(CacheKey, IdenticalInputsGiveIdenticalKeys)
{
    const std::vector<std::string> commands = {"option temp=25", "alter ibias3 dc = 1e-06"};
    EXPECT_EQ(key_with(commands), key_with(commands));
    EXPECT_EQ(key_with(commands).size(), 64u);
}

TEST(CacheKey, OneDifferentCommandGivesDifferentKey)
{
    EXPECT_NE(key_with({"option temp=25", "alter ibias3 dc = 1e-06"}),
              key_with({"option temp=125", "alter ibias3 dc = 1e-06"}));
    EXPECT_NE(key_with({"option temp=25", "alter ibias3 dc = 1e-06"}),
              key_with({"option temp=25", "alter ibias3 dc = 4e-06"}));
}

TEST(CacheKey, CommandOrderChangesKey)
{
    EXPECT_NE(key_with({"option temp=25", "alter ibias3 dc = 1e-06"}),
              key_with({"alter ibias3 dc = 1e-06", "option temp=25"}));
}

TEST(CacheKey, PieceBoundaryChangesKey)
{
    EXPECT_NE(key_with({"ab", "c"}), key_with({"a", "bc"}));

    KeyHash first;
    first.add("ab");
    first.add("c");
    KeyHash second;
    second.add("a");
    second.add("bc");
    EXPECT_NE(first.hex(), second.hex());
}

TEST(CacheKey, AnalysisLengthAndVectorsChangeKey)
{
    const std::vector<std::string> commands = {"option temp=25"};
    const auto base = result_key(context, commands, analysis, 361, names);
    EXPECT_NE(base, result_key(sha256_hex("other context"), commands, analysis, 361, names));
    EXPECT_NE(base, result_key(context, commands, "dc vgs 0 1.8 0.01", 361, names));
    EXPECT_NE(base, result_key(context, commands, analysis, 181, names));
    EXPECT_NE(base, result_key(context, commands, analysis, 361, {"i(vd)"}));
}

// context keys
TEST(CacheKey, ContextFollowsOneModelByte)
{
    TestFolder scratch("cache_context_byte");
    const auto models = scratch.path() / "models";
    fs::create_directories(models / "corners");
    write_bytes(models / "all.lib", ".lib tt\n.include corners/tt.spice\n.endl tt\n");
    write_bytes(models / "corners" / "tt.spice", ".param vth0_shift = 0.000\n");

    const auto before = context_key(deck, spiceinit, {models}, version);
    EXPECT_EQ(before, context_key(deck, spiceinit, {models}, version));

    write_bytes(models / "corners" / "tt.spice", ".param vth0_shift = 0.001\n");
    const auto after = context_key(deck, spiceinit, {models}, version);
    EXPECT_NE(before, after);

    write_bytes(models / "corners" / "tt.spice", ".param vth0_shift = 0.000\n");
    EXPECT_EQ(before, context_key(deck, spiceinit, {models}, version));
}

TEST(CacheKey, ContextFollowsVersionDeckAndSpiceinit)
{
    TestFolder scratch("cache_context_version");
    write_bytes(scratch.path() / "all.lib", ".lib tt\n.endl tt\n");

    const auto base = context_key(deck, spiceinit, {scratch.path()}, version);
    EXPECT_NE(base, context_key(deck, spiceinit, {scratch.path()}, "ngspice-44"));
    EXPECT_NE(base, context_key(deck + "* changed\n", spiceinit, {scratch.path()}, version));
    EXPECT_NE(base, context_key(deck, "", {scratch.path()}, version));
}

TEST(CacheKey, ContextFollowsFileMovedBetweenFolders)
{
    TestFolder scratch("cache_context_move");
    const auto first = scratch.path() / "first";
    const auto second = scratch.path() / "second";
    fs::create_directories(first);
    fs::create_directories(second);
    write_bytes(first / "tt.spice", ".param a = 1\n");
    const auto before = context_key(deck, spiceinit, {first, second}, version);

    fs::rename(first / "tt.spice", second / "tt.spice");
    EXPECT_NE(before, context_key(deck, spiceinit, {first, second}, version));
}

TEST(CacheKey, ContextFollowsFileName)
{
    TestFolder scratch("cache_context_name");
    write_bytes(scratch.path() / "ff.spice", ".param a = 1\n");
    const auto before = context_key(deck, spiceinit, {scratch.path()}, version);

    fs::rename(scratch.path() / "ff.spice", scratch.path() / "ss.spice");
    EXPECT_NE(before, context_key(deck, spiceinit, {scratch.path()}, version));
}

TEST(CacheKey, LinkedModelFolderIsFollowed)
{
    TestFolder scratch("cache_context_link");
    const auto models = scratch.path() / "models";
    fs::create_directories(models);
    write_bytes(models / "tt.spice", ".param a = 1\n");
    fs::create_directory_symlink(models, scratch.path() / "linked");

    const auto direct = context_key(deck, spiceinit, {models}, version);
    EXPECT_EQ(context_key(deck, spiceinit, {scratch.path() / "linked"}, version), direct);

    fs::create_directories(scratch.path() / "empty");
    EXPECT_NE(context_key(deck, spiceinit, {scratch.path() / "empty"}, version), direct);
}

TEST(CacheKey, LinkedFolderInsideModelFolderIsFollowed)
{
    TestFolder scratch("cache_context_inner_link");
    const auto outside = scratch.path() / "outside";
    const auto models = scratch.path() / "models";
    fs::create_directories(outside);
    fs::create_directories(models);
    write_bytes(outside / "corners.spice", ".param a = 1\n");
    fs::create_directory_symlink(outside, models / "corners");
    const auto before = context_key(deck, spiceinit, {models}, version);

    write_bytes(outside / "corners.spice", ".param a = 2\n");
    EXPECT_NE(before, context_key(deck, spiceinit, {models}, version));
}

TEST(CacheKey, MissingModelFolderIsNamed)
{
    TestFolder scratch("cache_context_missing");
    const auto missing = scratch.path() / "no_such_models";
    try {
        context_key(deck, spiceinit, {scratch.path(), missing}, version);
        ADD_FAILURE() << "context_key accepted the missing folder " << missing;
    } catch (const InputError& error) {
        expect_mentions(error.what(), missing.string());
    }
}

// model coverage
TEST(ModelCoverage, FollowsIncludesLibrariesAndOsdi)
{
    TestFolder scratch("cache_reach");
    const auto root = fs::canonical(scratch.path());
    fs::create_directories(root / "library");
    fs::create_directories(root / "included");
    fs::create_directories(root / "compiled");
    write_bytes(root / "library" / "all.spice",
                "* corners\n.lib tt\n.include ../included/a.spice\n.endl tt\n.lib ff\n.INC \"../included/b.spice\"\n.endl\n");
    write_bytes(root / "included" / "a.spice", ".include a.spice\n.include missing.spice\n.model n nmos level=1\n");
    write_bytes(root / "included" / "b.spice", "* empty\n");
    write_bytes(root / "compiled" / "psp.osdi", "binary");

    const auto reached = reached_model_files(".lib \"library/all.spice\" tt\n", "osdi compiled/psp.osdi\n", root);
    const std::vector<fs::path> expected = {root / "compiled" / "psp.osdi", root / "included" / "a.spice",
                                            root / "included" / "b.spice", root / "library" / "all.spice"};
    EXPECT_EQ(reached, expected);
}

TEST(ModelCoverage, FileOutsideEveryFolderIsNamed)
{
    TestFolder scratch("cache_coverage");
    const auto root = fs::canonical(scratch.path());
    fs::create_directories(root / "models");
    fs::create_directories(root / "models_extra");
    write_bytes(root / "models" / "tt.spice", ".include ../models_extra/tt_more.spice\n");
    write_bytes(root / "models_extra" / "tt_more.spice", "* more\n");
    const auto reached = reached_model_files(".include models/tt.spice\n", "", root);

    EXPECT_NO_THROW(check_model_coverage(reached, {root / "models", root / "models_extra"}, "kit.toml"));

    // a folder whose name only begins like the folder of the file does not hold it
    try {
        check_model_coverage(reached, {root / "models"}, "kit.toml");
        ADD_FAILURE() << "a file outside the model folders passed";
    } catch (const InputError& error) {
        expect_mentions(error.what(), (root / "models_extra" / "tt_more.spice").string());
        expect_mentions(error.what(), "kit.toml");
    }
}

// round trip
TEST(CacheEntry, RoundTripsEveryBit)
{
    TestFolder scratch("cache_round_trip");
    const Cache cache(scratch.path());
    const auto key = key_of("round trip");
    const auto vectors = sample_vectors();
    cache.write(key, vectors);

    EXPECT_EQ(cache.entry(key), scratch.path() / (key + ".entry"));
    const auto read = cache.read(key);
    ASSERT_TRUE(read.has_value());
    expect_same_bits(vectors, *read);
    EXPECT_TRUE(std::isnan(read->at("i(vd)")[1]));
    EXPECT_TRUE(std::signbit(read->at("i(vd)")[2]));
}

TEST(CacheEntry, CreatesFolder)
{
    TestFolder scratch("cache_creates");
    const auto folder = scratch.path() / "deep" / "cache";
    const Cache cache(folder);
    EXPECT_TRUE(fs::is_directory(folder));
    EXPECT_EQ(cache.folder(), folder);
}

TEST(CacheEntry, UncreatableFolderIsNamed)
{
    TestFolder scratch("cache_uncreatable");
    write_bytes(scratch.path() / "plain", "not a folder\n");
    const auto folder = scratch.path() / "plain" / "cache";
    try {
        Cache cache(folder);
        ADD_FAILURE() << "a cache folder was made under a plain file";
    } catch (const InputError& error) {
        expect_mentions(error.what(), folder.string());
    }
}

TEST(CacheEntry, MissingEntryGivesNoValue)
{
    TestFolder scratch("cache_missing");
    const Cache cache(scratch.path());
    EXPECT_FALSE(cache.read(key_of("never written")).has_value());
}

TEST(CacheEntry, InvalidKeyIsRejected)
{
    TestFolder scratch("cache_invalid_key");
    const Cache cache(scratch.path());
    const auto key = key_of("valid");
    std::string upper = key;
    upper[0] = 'A';
    for (const auto& bad : {std::string(), key.substr(1), key + "0", upper, "../" + key.substr(3)}) {
        EXPECT_THROW(cache.entry(bad), std::invalid_argument) << bad;
        EXPECT_THROW(cache.read(bad), std::invalid_argument) << bad;
        EXPECT_THROW(cache.write(bad, sample_vectors()), std::invalid_argument) << bad;
    }
}

TEST(CacheEntry, NewlineInVectorNameIsRejected)
{
    TestFolder scratch("cache_newline_name");
    const Cache cache(scratch.path());
    EXPECT_THROW(cache.write(key_of("newline"), {{"v(g)\nv(d)", {1.0}}}), std::invalid_argument);
}

// write failures
TEST(CacheEntry, WriteBeyondFileSizeLimitGivesSystemReason)
{
    TestFolder scratch("cache_file_size_limit");
    const Cache cache(scratch.path());
    const auto key = key_of("file size limit");
    int pipe_ends[2];
    ASSERT_EQ(::pipe(pipe_ends), 0);

    // the limit is set in a child, so that this process keeps writing whole files
    const pid_t child = ::fork();
    ASSERT_GE(child, 0) << "fork failed";
    if (child == 0) {
        ::close(pipe_ends[0]);
        std::signal(SIGXFSZ, SIG_IGN);
        rlimit limit{};
        ::getrlimit(RLIMIT_FSIZE, &limit);
        limit.rlim_cur = 1000;
        if (::setrlimit(RLIMIT_FSIZE, &limit) != 0)
            ::_exit(3);
        try {
            cache.write(key, sample_vectors());
        } catch (const InputError& error) {
            const std::string message = error.what();
            const bool sent = ::write(pipe_ends[1], message.data(), message.size()) ==
                              static_cast<ssize_t>(message.size());
            ::_exit(sent ? 0 : 4);
        }
        ::_exit(1);
    }
    ::close(pipe_ends[1]);
    std::string message;
    char block[256];
    for (ssize_t count; (count = ::read(pipe_ends[0], block, sizeof(block))) > 0;)
        message.append(block, static_cast<std::size_t>(count));
    ::close(pipe_ends[0]);
    int status = 0;
    ASSERT_EQ(::waitpid(child, &status, 0), child);

    ASSERT_TRUE(WIFEXITED(status));
    ASSERT_NE(WEXITSTATUS(status), 1) << "the entry was written past the file size limit";
    ASSERT_EQ(WEXITSTATUS(status), 0) << "the child could not set the limit or send the message";
    expect_mentions(message, "cannot write the cache entry " + cache.entry(key).string());
    expect_mentions(message, "the write of " + cache.entry(key).string() + ".tmp.");
    expect_mentions(message, std::strerror(EFBIG));
    EXPECT_TRUE(fs::is_empty(scratch.path())) << "the temporary file was left";
}

// damaged entries
TEST(CacheEntry, TruncatedPayloadIsNamed)
{
    TestFolder scratch("cache_truncated_payload");
    const Cache cache(scratch.path());
    const auto key = key_of("truncated payload");
    cache.write(key, sample_vectors());
    fs::resize_file(cache.entry(key), fs::file_size(cache.entry(key)) - 3);

    const auto message = read_error(cache, key);
    expect_mentions(message, cache.entry(key).string());
    expect_mentions(message, "truncated");
    expect_mentions(message, "Deleting the entry");
    expect_mentions(message,
                    "uvt-kitcheck cache check --cache " + scratch.path().string() + " lists every damaged entry");
}

TEST(CacheEntry, TruncatedHeaderIsNamed)
{
    TestFolder scratch("cache_truncated_header");
    const Cache cache(scratch.path());
    const auto key = key_of("truncated header");
    cache.write(key, sample_vectors());

    for (std::uintmax_t size : {60, 30, 10, 0}) {
        fs::resize_file(cache.entry(key), size);
        const auto message = read_error(cache, key);
        expect_mentions(message, cache.entry(key).string());
        expect_mentions(message, "truncated");
    }
}

TEST(CacheEntry, ChangedPayloadByteFailsHash)
{
    TestFolder scratch("cache_changed_byte");
    const Cache cache(scratch.path());
    const auto key = key_of("changed byte");
    cache.write(key, sample_vectors());
    auto bytes = read_bytes(cache.entry(key));
    bytes[bytes.size() - 100] ^= 0x01;
    write_bytes(cache.entry(key), bytes);

    const auto message = read_error(cache, key);
    expect_mentions(message, cache.entry(key).string());
    expect_mentions(message, "payload hash");
}

TEST(CacheEntry, CopiedEntryIsNamed)
{
    TestFolder scratch("cache_copied");
    const Cache cache(scratch.path());
    const auto original = key_of("original");
    const auto other = key_of("other");
    cache.write(original, sample_vectors());
    fs::copy_file(cache.entry(original), cache.entry(other));

    const auto message = read_error(cache, other);
    expect_mentions(message, cache.entry(other).string());
    expect_mentions(message, "holds the key " + original + ", which differs from its file name");
}

TEST(CacheEntry, ChangedKeyByteNamesNoCause)
{
    TestFolder scratch("cache_changed_key_byte");
    const Cache cache(scratch.path());
    const auto key = key_of("changed key byte");
    cache.write(key, sample_vectors());

    // a digit with its lowest bit flipped is still a digit, so the key line stays well formed
    auto bytes = read_bytes(cache.entry(key));
    const std::size_t digit = bytes.find_first_of("0123456789", bytes.find("key ") + 4);
    bytes[digit] ^= 0x01;
    write_bytes(cache.entry(key), bytes);

    const auto message = read_error(cache, key);
    expect_mentions(message, cache.entry(key).string());
    expect_mentions(message, "which differs from its file name");
    EXPECT_EQ(message.find("copied"), std::string::npos) << message;
    EXPECT_EQ(message.find("renamed"), std::string::npos) << message;
}

TEST(CacheEntry, ExtraBytesAreNamed)
{
    TestFolder scratch("cache_extra");
    const Cache cache(scratch.path());
    const auto key = key_of("extra bytes");
    cache.write(key, sample_vectors());
    write_bytes(cache.entry(key), read_bytes(cache.entry(key)) + "x");

    const auto message = read_error(cache, key);
    expect_mentions(message, cache.entry(key).string());
    expect_mentions(message, "1 bytes more");
}

TEST(CacheEntry, WrongHeaderLinesAreNamed)
{
    TestFolder scratch("cache_header_lines");
    const Cache cache(scratch.path());
    const auto key = key_of("header lines");
    cache.write(key, sample_vectors());
    const auto good = read_bytes(cache.entry(key));

    struct Change {
        std::string from;
        std::string to;
        std::string words;
    };
    const Change changes[] = {
        {"uvt-kitcheck cache entry\n", "uvt-kitcheck cache\n", "does not start with"},
        {"format 1\n", "format 2\n", "cache format 2, not 1"},
        {"format 1\n", "format one\n", "format line"},
        {"key " + key, "key " + key.substr(0, 60), "garbled key line"},
        {"\npayload ", "\npay ", "garbled payload line"},
    };
    for (const auto& change : changes) {
        auto bytes = good;
        bytes.replace(bytes.find(change.from), change.from.size(), change.to);
        write_bytes(cache.entry(key), bytes);

        const auto message = read_error(cache, key);
        expect_mentions(message, cache.entry(key).string());
        expect_mentions(message, change.words);
    }
}

TEST(CacheEntry, UnparsablePayloadIsNamed)
{
    TestFolder scratch("cache_unparsable");
    const Cache cache(scratch.path());
    const auto key = key_of("unparsable");

    struct Bad {
        std::string payload;
        std::string words;
    };
    const Bad payloads[] = {
        {"v(g)\n2\n" + std::string(8, '\0'), "run past the end"},
        {"v(g)", "no newline after the vector name"},
        {"v(g)\n2", "no newline after the count"},
        {"v(g)\n-1\n", "has the count '-1'"},
        {"v(g)\n0\nv(g)\n0\n", "appears twice"},
    };
    for (const auto& bad : payloads) {
        write_bytes(cache.entry(key), entry_text(key, bad.payload));
        const auto message = read_error(cache, key);
        expect_mentions(message, cache.entry(key).string());
        expect_mentions(message, bad.words);
    }
}

TEST(CacheEntry, HandWrittenEntryMatchesWrite)
{
    TestFolder scratch("cache_hand_written");
    const Cache cache(scratch.path());
    const auto key = key_of("hand written");
    const Vectors vectors = {{"v(g)", {1.0, -2.5}}};
    cache.write(key, vectors);

    std::string payload = "v(g)\n2\n";
    payload += std::string("\x00\x00\x00\x00\x00\x00\xf0\x3f", 8);
    payload += std::string("\x00\x00\x00\x00\x00\x00\x04\xc0", 8);
    EXPECT_EQ(read_bytes(cache.entry(key)), entry_text(key, payload));
}

// whole folder
const CacheFinding* finding_of(const CacheCheck& check, const fs::path& file)
{
    for (const auto& finding : check.findings) {
        if (finding.file == file)
            return &finding;
    }
    ADD_FAILURE() << "check_cache did not list " << file;
    return nullptr;
}

void expect_finding(const CacheCheck& check, const fs::path& file, CacheFinding::Kind kind, const std::string& words)
{
    const auto* finding = finding_of(check, file);
    if (!finding)
        return;
    EXPECT_EQ(static_cast<int>(finding->kind), static_cast<int>(kind)) << file;
    expect_mentions(finding->cause, words);
}

TEST(CacheCheck, WholeFolderHasNoFindings)
{
    TestFolder scratch("cache_check_whole");
    const Cache cache(scratch.path());
    for (const auto& text : {"one", "two", "three"})
        cache.write(key_of(text), sample_vectors());

    const auto check = check_cache(scratch.path());
    EXPECT_EQ(check.whole, 3u);
    EXPECT_TRUE(check.findings.empty());
}

TEST(CacheCheck, ListsEveryBadFileWithItsCause)
{
    TestFolder scratch("cache_check_every");
    const Cache cache(scratch.path());
    for (const auto& text : {"whole one", "whole two", "truncated", "payload byte", "key byte", "folder"})
        cache.write(key_of(text), sample_vectors());

    fs::resize_file(cache.entry(key_of("truncated")), fs::file_size(cache.entry(key_of("truncated"))) - 5);

    auto bytes = read_bytes(cache.entry(key_of("payload byte")));
    bytes[bytes.size() - 100] ^= 0x01;
    write_bytes(cache.entry(key_of("payload byte")), bytes);

    bytes = read_bytes(cache.entry(key_of("key byte")));
    bytes[bytes.find_first_of("0123456789", bytes.find("key ") + 4)] ^= 0x01;
    write_bytes(cache.entry(key_of("key byte")), bytes);

    // an entry name that cannot be read as a file
    fs::remove(cache.entry(key_of("folder")));
    fs::create_directory(cache.entry(key_of("folder")));

    const auto temporary = scratch.path() / (key_of("killed") + ".entry.tmp.19039.4");
    write_bytes(temporary, "uvt-kitcheck cache entry\nfor");
    write_bytes(scratch.path() / "notes.txt", "notes\n");
    write_bytes(scratch.path() / "short.entry", "uvt-kitcheck cache entry\n");

    const auto check = check_cache(scratch.path());
    EXPECT_EQ(check.whole, 2u);
    EXPECT_EQ(check.findings.size(), 7u);
    expect_finding(check, cache.entry(key_of("truncated")), CacheFinding::Kind::damaged,
                   "is truncated: its payload has");
    expect_finding(check, cache.entry(key_of("payload byte")), CacheFinding::Kind::damaged, "fails its payload hash");
    expect_finding(check, cache.entry(key_of("key byte")), CacheFinding::Kind::damaged,
                   "which differs from its file name");
    expect_finding(check, cache.entry(key_of("folder")), CacheFinding::Kind::unreadable,
                   "cannot be read: " + std::string(std::strerror(EISDIR)));
    expect_finding(check, temporary, CacheFinding::Kind::temporary, "comes from process 19039");
    expect_finding(check, scratch.path() / "notes.txt", CacheFinding::Kind::other,
                   "neither a cache entry nor a temporary file");
    expect_finding(check, scratch.path() / "short.entry", CacheFinding::Kind::other,
                   "not named by a 64-character cache key");

    for (std::size_t k = 1; k < check.findings.size(); ++k)
        EXPECT_LT(check.findings[k - 1].file, check.findings[k].file);
}

TEST(CacheCheck, TemporaryNameNeedsKeyAndNumbers)
{
    TestFolder scratch("cache_check_temporary_names");
    const auto key = key_of("temporary");
    for (const auto& name : {key + ".entry.tmp.12.0", key + ".entry.tmp.12", key + ".entry.tmp.12.x",
                             key.substr(1) + ".entry.tmp.12.0"})
        write_bytes(scratch.path() / name, "");

    const auto check = check_cache(scratch.path());
    EXPECT_EQ(check.whole, 0u);
    expect_finding(check, scratch.path() / (key + ".entry.tmp.12.0"), CacheFinding::Kind::temporary, "process 12");
    expect_finding(check, scratch.path() / (key + ".entry.tmp.12"), CacheFinding::Kind::other, "neither");
    expect_finding(check, scratch.path() / (key + ".entry.tmp.12.x"), CacheFinding::Kind::other, "neither");
    expect_finding(check, scratch.path() / (key.substr(1) + ".entry.tmp.12.0"), CacheFinding::Kind::other, "neither");
}

TEST(CacheCheck, NamesMissingFolder)
{
    TestFolder scratch("cache_check_missing");
    const auto missing = scratch.path() / "no_such_cache";
    try {
        check_cache(missing);
        ADD_FAILURE() << "check_cache accepted the missing folder " << missing;
    } catch (const InputError& error) {
        expect_mentions(error.what(), missing.string());
    }
}

// concurrent writers
int write_many(const Cache& cache, const std::string& key, const Vectors& vectors, int times)
{
    try {
        for (int k = 0; k < times; ++k) {
            cache.write(key, vectors);
            if (!cache.read(key))
                return 2;
        }
    } catch (const std::exception&) {
        return 1;
    }
    return 0;
}

TEST(CacheEntry, ConcurrentWritersLeaveOneEntry)
{
    TestFolder scratch("cache_concurrent");
    const Cache cache(scratch.path());
    const auto key = key_of("concurrent");
    auto parent_vectors = sample_vectors();
    auto child_vectors = sample_vectors();
    child_vectors["v(g)"][0] = 42.0;

    const pid_t child = ::fork();
    ASSERT_GE(child, 0) << "fork failed";
    if (child == 0)
        ::_exit(write_many(cache, key, child_vectors, 200));
    const int parent_status = write_many(cache, key, parent_vectors, 200);
    int child_status = 0;
    ASSERT_EQ(::waitpid(child, &child_status, 0), child);

    EXPECT_EQ(parent_status, 0);
    ASSERT_TRUE(WIFEXITED(child_status));
    EXPECT_EQ(WEXITSTATUS(child_status), 0);

    const auto read = cache.read(key);
    ASSERT_TRUE(read.has_value());
    expect_same_bits(read->at("v(g)")[0] == 42.0 ? child_vectors : parent_vectors, *read);

    std::vector<std::string> left;
    for (const auto& file : fs::directory_iterator(scratch.path()))
        left.push_back(file.path().filename().string());
    EXPECT_EQ(left, std::vector<std::string>{key + ".entry"});
}

}
}
