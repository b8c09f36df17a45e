#pragma once

#include "spice/cache.h"
#include "spice/kit_circuit.h"
#include "spice/session.h"

#include <filesystem>
#include <functional>
#include <optional>
#include <string>
#include <vector>

namespace uvt {

// an analysis as a stage sends it, and the vectors that it reads
struct AnalysisRequest {
    AnalysisCommands commands;
    std::size_t points = 0;
    std::vector<std::string> names;
};

// one progress line of a stage
using ProgressLine = std::function<void(const std::string& text)>;

// Analyses through the cache, when there is one. The circuit is loaded at
// the first analysis that the cache cannot serve, because the model load
// takes most of a worker's time and a warm run needs none.
class Analyses {
public:
    Analyses(Session& session, std::optional<Cache> cache, std::string context, ProgressLine progress,
             std::function<void()> load, std::filesystem::path deck);

    // A model parameter as showmod answers it for one instance, through the
    // cache like an analysis. An answer that is not a number is an error.
    double model_parameter(const std::string& instance, const std::string& parameter, const std::string& owner,
                           bool& from_cache);

    Vectors run(const std::string& title, const AnalysisCommands& commands, std::size_t length,
                const std::vector<std::string>& names);
    Vectors run(const std::string& title, const AnalysisRequest& request)
    {
        return run(title, request.commands, request.points, request.names);
    }

    void note(const std::string& text) const { progress_(text); }

    // null when the worker runs without a cache
    const Cache* cache() const { return cache_ ? &*cache_ : nullptr; }

    // the same session, cache and progress for another circuit, with the context of its own cache keys
    Analyses for_circuit(std::string context, std::function<void()> load, std::filesystem::path deck) const
    {
        return Analyses(session_, cache_, std::move(context), progress_, std::move(load), std::move(deck));
    }

private:
    void ensure_loaded();

    Session& session_;
    std::optional<Cache> cache_;
    std::string context_;
    ProgressLine progress_;
    std::function<void()> load_;
    std::filesystem::path deck_;
    bool loaded_ = false;
};

}
