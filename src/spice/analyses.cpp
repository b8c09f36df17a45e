#include "spice/analyses.h"
#include "error.h"
#include "text.h"

#include <cmath>
#include <cstdlib>
#include <sstream>

namespace uvt {

Analyses::Analyses(Session& session, std::optional<Cache> cache, std::string context, ProgressLine progress,
                   std::function<void()> load, std::filesystem::path deck)
    : session_(session), cache_(std::move(cache)), context_(std::move(context)), progress_(std::move(progress)),
      load_(std::move(load)), deck_(std::move(deck))
{
}

double Analyses::model_parameter(const std::string& instance, const std::string& parameter, const std::string& owner,
                                 bool& from_cache)
{
    std::string line = "showmod " + instance + " : " + parameter;
    std::string key;
    from_cache = false;
    if (cache_) {
        key = result_key(context_, {}, line, 1, {parameter});
        if (auto stored = cache_->read(key)) {
            from_cache = true;
            return stored->at(parameter).at(0);
        }
    }
    ensure_loaded();
    session_.command(line);
    std::string answer;
    for (const auto& raw : session_.last_output()) {
        std::istringstream words(raw.rfind("stdout ", 0) == 0 ? raw.substr(7) : raw);
        std::string name, value;
        words >> name >> value;
        if (lower(name) == lower(parameter))
            answer = value;
    }
    char* end = nullptr;
    double value = std::strtod(answer.c_str(), &end);
    if (answer.empty() || *end || !std::isfinite(value) || !(value > 0))
        throw InputError("ngspice answers '" + answer + "' for " + parameter + " of " + instance +
                         ", which is not an oxide thickness; the kit file names oxide_thickness = \"" +
                         parameter + "\" for class " + owner);
    if (cache_)
        cache_->write(key, {{parameter, {value}}});
    return value;
}

Vectors Analyses::run(const std::string& title, const AnalysisCommands& commands, std::size_t length,
                      const std::vector<std::string>& names)
{
    std::string key;
    if (cache_) {
        key = result_key(context_, commands.state, commands.analysis, length, names);
        if (auto stored = cache_->read(key)) {
            progress_(title + ", from the cache");
            return *stored;
        }
    }
    ensure_loaded();
    progress_(title);
    for (const auto& line : commands.state)
        session_.command(line);
    auto vectors = session_.analysis(commands.analysis, length, names);
    if (cache_)
        cache_->write(key, vectors);
    return vectors;
}

void Analyses::ensure_loaded()
{
    if (!loaded_) {
        load_();
        loaded_ = true;
    }
    if (session_.current_deck() != deck_)
        throw SimulationError("the kit circuit " + deck_.string() + " is no longer the session's circuit");
}

}
