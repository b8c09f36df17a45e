#pragma once

#include "digest.h"

#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace uvt {

// raised when the layout of the stored vectors changes, so that old entries no longer match
constexpr int cache_format = 1;

using Vectors = std::map<std::string, std::vector<double>>;

// What every result of one worker shares: the format number, the ngspice
// version, the deck, the .spiceinit and every file under the model folders.
std::string context_key(const std::string& deck, const std::string& spiceinit,
                        const std::vector<std::filesystem::path>& model_folders, const std::string& version);

// The key of one result: the context, every command sent before the
// analysis in order, the analysis line and the vectors read back.
std::string result_key(const std::string& context, const std::vector<std::string>& commands,
                       const std::string& analysis, std::size_t length, const std::vector<std::string>& vectors);

// Every file that the models text reaches through .include, .inc and
// .lib FILE SECTION lines, followed into the files it names, and every file
// of an osdi line of the .spiceinit. Relative paths are taken from the
// folder of the file that names them, and from start for the models text.
// All sections of a library are followed, so the list may hold more than
// one corner needs. A named file that does not exist is left out.
std::vector<std::filesystem::path> reached_model_files(const std::string& models, const std::string& spiceinit,
                                                       const std::filesystem::path& start);

// InputError naming the first reached file that lies under no model folder,
// because the cache key would not follow a change to it
void check_model_coverage(const std::vector<std::filesystem::path>& reached,
                          const std::vector<std::filesystem::path>& model_folders, const std::string& kit_file);

// what is wrong with an entry, worded to follow its path
class EntryDamage : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// An entry that holds text other than vectors, such as a card fit: its
// title line, its format number and the check of its payload, which throws
// EntryDamage. The header and the payload hash are those of a vectors entry.
struct EntryKind {
    std::string title;
    int format = 1;
    std::function<void(const std::string& payload)> check;
};

class Cache {
public:
    explicit Cache(std::filesystem::path folder);

    // no value when there is no entry; InputError naming the entry when it is damaged
    std::optional<Vectors> read(const std::string& key) const;

    // written to a temporary file in the folder and renamed into place
    void write(const std::string& key, const Vectors& vectors) const;

    // the same for an entry of another kind, whose payload has passed the kind's check
    std::optional<std::string> read(const std::string& key, const EntryKind& kind) const;
    void write(const std::string& key, const EntryKind& kind, const std::string& payload) const;

    std::filesystem::path entry(const std::string& key) const;
    const std::filesystem::path& folder() const { return folder_; }

private:
    std::filesystem::path folder_;
};

// a file of a cache folder that is not a whole entry, with its cause worded to follow its path
struct CacheFinding {
    enum class Kind { damaged, unreadable, temporary, other };
    Kind kind = Kind::other;
    std::filesystem::path file;
    std::string cause;
};

struct CacheCheck {
    std::size_t whole = 0;
    std::vector<CacheFinding> findings;
};

// Reads every file of the folder, in the order of their names, and takes an
// entry whose title line is that of one of the kinds as an entry of that
// kind. InputError only when the folder itself cannot be listed.
CacheCheck check_cache(const std::filesystem::path& folder, const std::vector<EntryKind>& kinds = {});

}
