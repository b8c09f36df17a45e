#include "spice/cache.h"
#include "kit/kit.h"
#include "error.h"
#include "signals.h"
#include "text.h"

#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <charconv>
#include <cstdint>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <limits>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace fs = std::filesystem;

namespace uvt {

namespace {

static_assert(sizeof(double) == 8, "cache entries store doubles as 8 bytes");
static_assert(std::numeric_limits<double>::is_iec559, "cache entries store IEEE doubles");
static_assert(__BYTE_ORDER__ == __ORDER_LITTLE_ENDIAN__, "cache entries store doubles little-endian");

const std::string entry_title = "uvt-kitcheck cache entry";
const std::string entry_extension = ".entry";
constexpr std::size_t block_size = 1 << 16;

std::atomic<unsigned long> temporary_count{0};

bool parse_count(const std::string& text, std::uint64_t& count)
{
    if (text.empty() || text[0] < '0' || text[0] > '9')
        return false;
    const char* end = text.data() + text.size();
    auto parsed = std::from_chars(text.data(), end, count);
    return parsed.ec == std::errc() && parsed.ptr == end;
}

// file access
struct CloseFile {
    void operator()(std::FILE* file) const { std::fclose(file); }
};

using File = std::unique_ptr<std::FILE, CloseFile>;

// zero, or the errno of the open or the read that failed
int read_entry_file(const fs::path& file, std::string& bytes)
{
    File stream(std::fopen(file.c_str(), "rb"));
    if (!stream)
        return errno;
    char block[block_size];
    std::size_t count;
    while ((count = std::fread(block, 1, sizeof(block), stream.get())) > 0)
        bytes.append(block, count);
    if (!std::ferror(stream.get()))
        return 0;
    return errno != 0 ? errno : EIO;
}

std::string system_reason(int failure)
{
    return failure != 0 ? std::strerror(failure) : "the system gives no reason";
}

// entry layout
std::string serialize(const Vectors& vectors)
{
    std::string payload;
    for (const auto& [name, values] : vectors) {
        if (name.find('\n') != std::string::npos)
            throw std::invalid_argument("vector name '" + name + "' holds a newline and cannot be cached");
        payload += name + '\n' + std::to_string(values.size()) + '\n';
        payload.append(reinterpret_cast<const char*>(values.data()), values.size() * sizeof(double));
    }
    return payload;
}

// a garbled line may be binary, so only its start goes into a message
std::string shown(const std::string& line)
{
    return line.size() > 80 ? line.substr(0, 80) + "..." : line;
}

bool take_line(const std::string& bytes, std::size_t& position, std::string& line)
{
    std::size_t end = bytes.find('\n', position);
    if (end == std::string::npos)
        return false;
    line = bytes.substr(position, end - position);
    position = end + 1;
    return true;
}

Vectors parse_payload(const std::string& payload)
{
    const std::string unparsed = "has a payload that does not parse: ";
    Vectors vectors;
    std::size_t position = 0;
    while (position < payload.size()) {
        std::string name;
        std::string count_text;
        std::uint64_t count = 0;
        if (!take_line(payload, position, name))
            throw EntryDamage(unparsed + "no newline after the vector name at byte " + std::to_string(position));
        if (!take_line(payload, position, count_text))
            throw EntryDamage(unparsed + "no newline after the count of vector '" + name + "'");
        if (!parse_count(count_text, count))
            throw EntryDamage(unparsed + "vector '" + name + "' has the count '" + shown(count_text) + "'");
        if (count > (payload.size() - position) / sizeof(double))
            throw EntryDamage(unparsed + "the " + count_text + " values of vector '" + name +
                              "' run past the end of the payload");
        if (vectors.count(name))
            throw EntryDamage(unparsed + "vector '" + name + "' appears twice");

        std::vector<double> values(count);
        if (count > 0)
            std::memcpy(values.data(), payload.data() + position, count * sizeof(double));
        position += count * sizeof(double);
        vectors.emplace(name, std::move(values));
    }
    return vectors;
}

// the payload of an entry whose header and payload hash are whole
std::string entry_payload(const std::string& bytes, const std::string& key, const std::string& title, int expected)
{
    std::size_t position = 0;
    std::string line;

    // header
    if (!take_line(bytes, position, line))
        throw EntryDamage("is truncated inside its header");
    if (line != title)
        throw EntryDamage("does not start with the line '" + title + "'");

    if (!take_line(bytes, position, line))
        throw EntryDamage("is truncated inside its header");
    std::uint64_t format = 0;
    if (line.rfind("format ", 0) != 0 || !parse_count(line.substr(7), format))
        throw EntryDamage("has the format line '" + shown(line) + "', not 'format " + std::to_string(expected) + "'");
    if (format != static_cast<std::uint64_t>(expected))
        throw EntryDamage("is in cache format " + line.substr(7) + ", not " + std::to_string(expected));

    if (!take_line(bytes, position, line))
        throw EntryDamage("is truncated inside its header");
    if (line.rfind("key ", 0) != 0 || !is_sha256_hex(line.substr(4)))
        throw EntryDamage("has the garbled key line '" + shown(line) + "'");
    if (line.substr(4) != key)
        throw EntryDamage("holds the key " + line.substr(4) + ", which differs from its file name");

    if (!take_line(bytes, position, line))
        throw EntryDamage("is truncated inside its header, before the payload line");
    const std::string hash = line.size() > 72 ? line.substr(8, 64) : std::string();
    std::uint64_t size = 0;
    if (line.rfind("payload ", 0) != 0 || !is_sha256_hex(hash) || line[72] != ' ' || !parse_count(line.substr(73), size))
        throw EntryDamage("has the garbled payload line '" + shown(line) + "'");

    // payload
    const std::size_t present = bytes.size() - position;
    if (present < size)
        throw EntryDamage("is truncated: its payload has " + std::to_string(present) + " of " +
                          std::to_string(size) + " bytes");
    if (present > size)
        throw EntryDamage("has " + std::to_string(present - size) + " bytes more than the " +
                          std::to_string(size) + " payload bytes its header states");
    const std::string payload = bytes.substr(position);
    const std::string actual = sha256_hex(payload);
    if (actual != hash)
        throw EntryDamage("fails its payload hash: the header states " + hash + " and the payload hashes to " + actual);
    return payload;
}

// no value when there is no entry; InputError naming the entry when it is damaged
template <class Parse>
auto read_entry(const fs::path& folder, const fs::path& file, const std::string& key, const std::string& title,
                int format, const Parse& parse) -> std::optional<decltype(parse(std::string()))>
{
    std::string bytes;
    const int failure = read_entry_file(file, bytes);
    if (failure == ENOENT)
        return std::nullopt;
    if (failure != 0)
        throw InputError("cannot read the cache entry " + file.string() + ": " + system_reason(failure));

    try {
        return parse(entry_payload(bytes, key, title, format));
    } catch (const EntryDamage& damage) {
        throw InputError("cache entry " + file.string() + " " + damage.what() +
                         ". Deleting the entry makes the next run recompute it, and uvt-kitcheck cache check --cache " +
                         folder.string() + " lists every damaged entry of the folder.");
    }
}

void write_entry(const fs::path& file, const std::string& key, const std::string& title, int format,
                 const std::string& payload)
{
    const std::string header = title + "\nformat " + std::to_string(format) + "\nkey " + key + "\npayload " +
                               sha256_hex(payload) + " " + std::to_string(payload.size()) + "\n";

    // other workers may write the same key, so each writes its own file and renames it into place
    fs::path temporary = file;
    temporary += ".tmp." + std::to_string(::getpid()) + "." + std::to_string(temporary_count++);
    auto fail = [&](const std::string& step, const std::string& reason) {
        std::error_code ignored;
        fs::remove(temporary, ignored);
        return InputError("cannot write the cache entry " + file.string() + ": the " + step + " of " +
                          temporary.string() + " failed: " + reason);
    };

    TemporaryFileGuard guard(temporary);

    // the stream leaves errno as the system call that failed set it, so errno is cleared before each step
    errno = 0;
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    if (!out)
        throw fail("open", system_reason(errno));
    errno = 0;
    out.write(header.data(), static_cast<std::streamsize>(header.size()));
    out.write(payload.data(), static_cast<std::streamsize>(payload.size()));
    if (!out)
        throw fail("write", system_reason(errno));
    errno = 0;
    out.flush();
    if (!out)
        throw fail("flush", system_reason(errno));
    errno = 0;
    out.close();
    if (!out)
        throw fail("close", system_reason(errno));

    std::error_code error;
    fs::rename(temporary, file, error);
    if (error)
        throw fail("rename", error.message());
}

}

std::string context_key(const std::string& deck, const std::string& spiceinit,
                        const std::vector<fs::path>& model_folders, const std::string& version)
{
    KeyHash hash;
    hash.add("uvt-kitcheck cache format " + std::to_string(cache_format));
    hash.add(version);
    hash.add(deck);
    hash.add(spiceinit);

    for (const auto& folder : model_folders) {
        std::error_code error;
        if (!fs::is_directory(fs::status(folder, error)))
            throw InputError("model folder " + folder.string() + " does not exist or is not a folder");

        std::vector<std::pair<std::string, fs::path>> files;
        // a kit may reach part of its models through a linked folder
        fs::recursive_directory_iterator walk(folder, fs::directory_options::follow_directory_symlink, error);
        for (const fs::recursive_directory_iterator end; !error && walk != end; walk.increment(error)) {
            std::error_code ignored;
            if (walk->is_regular_file(ignored))
                files.emplace_back(walk->path().lexically_relative(folder).generic_string(), walk->path());
        }
        if (error)
            throw InputError("cannot list the model folder " + folder.string() + ": " + error.message());
        std::sort(files.begin(), files.end());

        // count the files so that a file moved to the next folder changes the key
        hash.add(std::to_string(files.size()));
        for (const auto& [relative, path] : files) {
            hash.add(relative);
            hash.add(file_sha256(path));
        }
    }
    return hash.hex();
}

namespace {

// the words of a SPICE line, with double or single quotes around one word dropped
std::vector<std::string> words(const std::string& line)
{
    std::vector<std::string> result;
    std::size_t position = 0;
    while (position < line.size()) {
        position = line.find_first_not_of(" \t\r", position);
        if (position == std::string::npos)
            break;
        if (line[position] == '"' || line[position] == '\'') {
            std::size_t close = line.find(line[position], position + 1);
            result.push_back(line.substr(position + 1, close == std::string::npos ? std::string::npos
                                                                                    : close - position - 1));
            position = close == std::string::npos ? line.size() : close + 1;
        } else {
            std::size_t end = line.find_first_of(" \t\r", position);
            result.push_back(line.substr(position, end == std::string::npos ? std::string::npos : end - position));
            position = end == std::string::npos ? line.size() : end;
        }
    }
    return result;
}

// files named by the lines of one text
std::vector<fs::path> named_files(const std::string& text, const fs::path& folder, bool spiceinit)
{
    std::vector<fs::path> files;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
        auto parts = words(line);
        if (parts.empty())
            continue;
        std::string first = lower(parts[0]);
        bool include = !spiceinit && (first == ".include" || first == ".inc") && parts.size() >= 2;
        bool library = !spiceinit && first == ".lib" && parts.size() >= 3;
        bool osdi = spiceinit && first == "osdi" && parts.size() >= 2;
        if (!include && !library && !osdi)
            continue;
        // ngspice expands the environment in a .spiceinit line, as ihp-sg13g2's osdi lines need
        fs::path file = spiceinit ? expand_variables(parts[1]) : parts[1];
        files.push_back(file.is_relative() ? folder / file : file);
    }
    return files;
}

bool lies_under(const fs::path& file, const fs::path& folder)
{
    auto relative = file.lexically_relative(folder);
    return !relative.empty() && *relative.begin() != "..";
}

}

std::vector<fs::path> reached_model_files(const std::string& models, const std::string& spiceinit,
                                          const fs::path& start)
{
    std::vector<fs::path> reached;
    std::set<fs::path> seen;
    std::vector<fs::path> pending = named_files(models, start, false);
    for (const auto& file : named_files(spiceinit, start, true))
        pending.push_back(file);

    while (!pending.empty()) {
        fs::path file = pending.back();
        pending.pop_back();
        std::error_code error;
        fs::path real = fs::canonical(file, error);
        if (error || !seen.insert(real).second)
            continue;
        reached.push_back(real);
        if (lower(real.extension().string()) == ".osdi")
            continue;
        std::ifstream in(real, std::ios::binary);
        if (!in)
            throw InputError("cannot read the model file " + real.string());
        std::ostringstream text;
        text << in.rdbuf();
        for (const auto& next : named_files(text.str(), real.parent_path(), false))
            pending.push_back(next);
    }
    std::sort(reached.begin(), reached.end());
    return reached;
}

void check_model_coverage(const std::vector<fs::path>& reached, const std::vector<fs::path>& model_folders,
                          const std::string& kit_file)
{
    std::vector<fs::path> folders;
    for (const auto& folder : model_folders) {
        std::error_code error;
        fs::path real = fs::canonical(folder, error);
        folders.push_back(error ? folder : real);
    }
    for (const auto& file : reached) {
        bool covered = std::any_of(folders.begin(), folders.end(),
                                   [&](const fs::path& folder) { return lies_under(file, folder); });
        if (!covered)
            throw InputError("the models reach " + file.string() +
                             ", which lies under no model folder, so the cache key would not follow a change to it; "
                             "add its folder to model_folders in " + kit_file + " or run with --no-cache");
    }
}

std::string result_key(const std::string& context, const std::vector<std::string>& commands,
                       const std::string& analysis, std::size_t length, const std::vector<std::string>& vectors)
{
    KeyHash hash;
    hash.add(context);
    hash.add(std::to_string(commands.size()));
    for (const auto& command : commands)
        hash.add(command);
    hash.add(analysis);
    hash.add(std::to_string(length));
    hash.add(std::to_string(vectors.size()));
    for (const auto& vector : vectors)
        hash.add(vector);
    return hash.hex();
}

Cache::Cache(fs::path folder) : folder_(std::move(folder))
{
    std::error_code error;
    fs::create_directories(folder_, error);
    if (error || !fs::is_directory(folder_))
        throw InputError("cannot create the cache folder " + folder_.string() +
                         (error ? ": " + error.message() : std::string()));
}

fs::path Cache::entry(const std::string& key) const
{
    if (!is_sha256_hex(key))
        throw std::invalid_argument("cache key '" + key + "' is not 64 lower-case hex characters");
    return folder_ / (key + entry_extension);
}

std::optional<Vectors> Cache::read(const std::string& key) const
{
    return read_entry(folder_, entry(key), key, entry_title, cache_format,
                      [](const std::string& payload) { return parse_payload(payload); });
}

void Cache::write(const std::string& key, const Vectors& vectors) const
{
    write_entry(entry(key), key, entry_title, cache_format, serialize(vectors));
}

std::optional<std::string> Cache::read(const std::string& key, const EntryKind& kind) const
{
    return read_entry(folder_, entry(key), key, kind.title, kind.format, [&](const std::string& payload) {
        kind.check(payload);
        return payload;
    });
}

void Cache::write(const std::string& key, const EntryKind& kind, const std::string& payload) const
{
    write_entry(entry(key), key, kind.title, kind.format, payload);
}

namespace {

// KEY.entry.tmp.PID.COUNTER, giving PID
bool temporary_name(const std::string& name, std::string& process)
{
    const std::string middle = entry_extension + ".tmp.";
    if (name.size() <= 64 + middle.size() || !is_sha256_hex(name.substr(0, 64)) ||
        name.compare(64, middle.size(), middle) != 0)
        return false;
    const std::string rest = name.substr(64 + middle.size());
    const std::size_t dot = rest.find('.');
    std::uint64_t number = 0;
    if (dot == std::string::npos || !parse_count(rest.substr(0, dot), number) ||
        !parse_count(rest.substr(dot + 1), number))
        return false;
    process = rest.substr(0, dot);
    return true;
}

// the kind whose title line starts the entry, the vectors when none does
void check_entry(const std::string& bytes, const std::string& key, const std::vector<EntryKind>& kinds)
{
    const std::size_t end = bytes.find('\n');
    const std::string title = end == std::string::npos ? std::string() : bytes.substr(0, end);
    for (const auto& kind : kinds) {
        if (!title.empty() && title == kind.title) {
            kind.check(entry_payload(bytes, key, kind.title, kind.format));
            return;
        }
    }
    if (!kinds.empty() && end != std::string::npos && title != entry_title) {
        std::vector<std::string> titles = {"'" + entry_title + "'"};
        for (const auto& kind : kinds)
            titles.push_back("'" + kind.title + "'");
        throw EntryDamage("does not start with one of the lines " + join(titles, ", "));
    }
    parse_payload(entry_payload(bytes, key, entry_title, cache_format));
}

// no value for a whole entry
std::optional<CacheFinding> examine_entry(const fs::path& file, const std::string& key,
                                          const std::vector<EntryKind>& kinds)
{
    std::string bytes;
    const int failure = read_entry_file(file, bytes);
    if (failure != 0)
        return CacheFinding{CacheFinding::Kind::unreadable, file, "cannot be read: " + system_reason(failure)};

    try {
        check_entry(bytes, key, kinds);
    } catch (const EntryDamage& damage) {
        return CacheFinding{CacheFinding::Kind::damaged, file, damage.what()};
    }
    return std::nullopt;
}

}

CacheCheck check_cache(const fs::path& folder, const std::vector<EntryKind>& kinds)
{
    std::error_code error;
    if (!fs::is_directory(fs::status(folder, error)))
        throw InputError("cache folder " + folder.string() + " does not exist or is not a folder");

    std::vector<fs::path> files;
    fs::directory_iterator walk(folder, error);
    for (const fs::directory_iterator end; !error && walk != end; walk.increment(error))
        files.push_back(walk->path());
    if (error)
        throw InputError("cannot list the cache folder " + folder.string() + ": " + error.message());
    std::sort(files.begin(), files.end());

    CacheCheck check;
    for (const auto& file : files) {
        const std::string name = file.filename().string();
        std::string process;
        if (temporary_name(name, process)) {
            check.findings.push_back({CacheFinding::Kind::temporary, file,
                                      "comes from process " + process + " and is not renamed into place"});
            continue;
        }
        if (file.extension() != entry_extension) {
            check.findings.push_back(
                {CacheFinding::Kind::other, file, "is neither a cache entry nor a temporary file"});
            continue;
        }
        if (!is_sha256_hex(file.stem().string())) {
            check.findings.push_back({CacheFinding::Kind::other, file,
                                      "ends in .entry but is not named by a 64-character cache key"});
            continue;
        }

        if (auto finding = examine_entry(file, file.stem().string(), kinds))
            check.findings.push_back(*finding);
        else
            ++check.whole;
    }
    return check;
}

}
